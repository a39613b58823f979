"""The DFE unit's layout script: floorplan, matched pairs and channel tracks."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import dfe_unit  # noqa: E402


def device(name, d, g, s, w=4.0, nf=4, model="sky130_fd_pr__nfet_03v3_nvt"):
    dev = dfe_unit.Device(name, model, [d, g, s, "vss"])
    dev.w, dev.l, dev.nf = w, 0.5, nf
    return dev


def test_every_device_of_the_unit_is_placed_once():
    _, devices = dfe_unit.unit_devices()
    plan = dfe_unit.build_strips(devices)
    placed = [name for nrow, prow in plan for strip in nrow + prow for name in strip.devices]
    assert sorted(placed) == sorted(devices)


def test_common_centroid_pair_has_equal_drain_columns():
    a, b = device("A", "outn", "dg", "tail"), device("B", "outp", "vth", "tail")
    strip = dfe_unit.pair(a, b, "AABBBBAA")
    assert strip.gates == ["dg", "dg", "vth", "vth", "vth", "vth", "dg", "dg"]
    assert strip.columns == ["tail", "outn", "tail", "outp", "tail", "outp", "tail", "outn", "tail"]
    assert strip.columns.count("outn") == strip.columns.count("outp")


def test_pair_refuses_unmatched_devices_and_bad_orders():
    a, b = device("A", "outn", "dg", "tail"), device("B", "outp", "vth", "tail", w=2.0)
    with pytest.raises(SystemExit):
        dfe_unit.pair(a, b, "AABBBBAA")
    b = device("B", "outp", "vth", "tail")
    with pytest.raises(SystemExit):
        dfe_unit.pair(a, b, "AAABBBBA")
    with pytest.raises(SystemExit):
        dfe_unit.pair(a, b, "ABABABAB")


def test_stub_from_below_takes_the_lower_track_where_it_meets_one_from_above():
    below = [(1.0, 0.0, "a"), (5.0, 0.0, "b")]
    above = [(1.1, 9.0, "b"), (5.1, 9.0, "c")]
    where, span, count, jumpers, pieces = dfe_unit.assign_tracks(below, above, {})
    assert where["a"] < where["b"] < where["c"]
    assert not pieces


def test_crossed_constraints_split_one_net_with_a_jumper():
    below = [(1.0, 0.0, "a"), (5.0, 0.0, "b")]
    above = [(1.1, 9.0, "b"), (5.1, 9.0, "a")]
    where, span, count, jumpers, pieces = dfe_unit.assign_tracks(below, above, {})
    assert len(pieces) == 1
    net = next(iter(pieces))
    low, high = pieces[net]
    assert where[low] < where[high]
    assert net in jumpers
