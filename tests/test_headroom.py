"""Summer headroom bench: the pair's devices, the trim codes at +-40 mV and the deck's output."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import headroom  # noqa: E402
import setup  # noqa: E402

FLAT = ROOT / "tests" / "cases" / "dfe_unit_flat.spice"


def leaves(folder):
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / "spice" / f"{name}.spice").read_text()
                              for name in ("bias", *setup.UNIT_BLOCKS)))
    return path


# the pair's devices

def test_pair_in_the_schematic(tmp_path):
    devices = headroom.pair_devices(setup.UnitNets(leaves(tmp_path)))
    model = "msky130_fd_pr__nfet_03v3_nvt"
    assert devices == [(f"@m.xu.xsum.xm1.{model}", "d"), (f"@m.xu.xsum.xm2.{model}", "vth")]


def test_pair_in_the_extracted_unit():
    devices = headroom.pair_devices(setup.UnitNets(FLAT))
    assert [side for _, side in devices] == ["d", "vth"]
    assert devices[1][0] == "@m.xu.x9.msky130_fd_pr__nfet_03v3_nvt"


def test_pair_missing_fails(tmp_path):
    text = FLAT.read_text().replace("sky130_fd_pr__nfet_03v3_nvt", "sky130_fd_pr__nfet_01v8")
    path = tmp_path / "flat.spice"
    path.write_text(text)
    with pytest.raises(setup.BenchError):
        headroom.pair_devices(setup.UnitNets(path))


# codes that reach +-40 mV

def linear_offsets(step):
    return {code: step * (headroom.MIDDLE - code) for code in headroom.CODES}


def test_reach_codes_nearest_the_middle():
    # 2.5 mV a code: 16 codes give exactly 40 mV
    ends = headroom.reach_codes(linear_offsets(0.0025))
    assert ends == {-1: 48, 1: 16}


def test_reach_codes_take_the_end_when_short():
    # 1 mV a code reaches 32 mV below and 31 mV above
    assert headroom.reach_codes(linear_offsets(0.001)) == {-1: 63, 1: 0}


def test_reach_codes_refuse_a_fold():
    offsets = linear_offsets(0.0025)
    offsets[60] = offsets[40]
    with pytest.raises(setup.BenchError):
        headroom.reach_codes(offsets)


# the deck's margins and sweeps

DEVICES = [("@m.a", "d"), ("@m.b", "vth")]


def test_margins_read_per_side():
    lines = []
    for code in headroom.CODES:
        lines += [f"margin {code} 0 {0.1 + code * 1e-3:.6g}", f"margin {code} 1 -2.5e-02"]
    margins = headroom.read_margins("\n".join(lines), DEVICES)
    assert margins[10]["d"] == pytest.approx(0.11)
    assert margins[63]["vth"] == pytest.approx(-0.025)


def test_margins_missing_code_fails():
    lines = [f"margin {code} {index} 0.1" for code in headroom.CODES[:-1] for index in (0, 1)]
    with pytest.raises(setup.BenchError):
        headroom.read_margins("\n".join(lines), DEVICES)


def test_margins_garbled_value_fails():
    lines = [f"margin {code} {index} 0.1" for code in headroom.CODES for index in (0, 1)]
    lines[7] = "margin 3 1 0.1e"
    with pytest.raises(setup.BenchError):
        headroom.read_margins("\n".join(lines), DEVICES)


def write_sweeps(folder, level, gain, offsets):
    x = np.arange(level - 0.1, level + 0.1 + 1e-9, 0.001)
    for code in headroom.CODES:
        y = gain * (x - level - offsets[code])
        with open(folder / f"sweep_{code}.txt", "w") as handle:
            handle.write(" v-sweep diff\n")
            for a, b in zip(x, y):
                handle.write(f" {a:.6e} {b:.6e}\n")


def test_transfer_known_answer(tmp_path):
    offsets = linear_offsets(0.002)
    write_sweeps(tmp_path, 1.2, 1.8, offsets)
    offset, gain = headroom.transfer(tmp_path, 1.2)
    assert offset[0] == pytest.approx(0.064, abs=1e-6)
    assert gain[63] == pytest.approx(1.8, rel=1e-6)


def test_transfer_garbled_sweep_fails(tmp_path):
    write_sweeps(tmp_path, 1.2, 1.8, linear_offsets(0.002))
    (tmp_path / "sweep_17.txt").write_text(" v-sweep diff\n 1.1 0.2\n 1.101 nan\n 1.102\n")
    with pytest.raises(setup.BenchError):
        headroom.transfer(tmp_path, 1.2)


def test_an_unreached_trim_side_is_named():
    reached = {"trim_reach_minus_mv": -40.97, "trim_reach_plus_mv": 40.19,
               "trim_code_minus40": 49, "trim_code_plus40": 16}
    assert headroom.reach_notes(reached) == []
    short = {"trim_reach_minus_mv": 28.57, "trim_reach_plus_mv": 70.65,
             "trim_code_minus40": 63, "trim_code_plus40": 32}
    notes = headroom.reach_notes(short)
    assert len(notes) == 1 and "-40 mV" in notes[0] and "code 63" in notes[0]
