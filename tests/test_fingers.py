import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import fingers  # noqa: E402
from setup import BenchError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers_extracted.spice"


def devices(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        parsed = fingers.device(line)
        if parsed:
            found[parsed[0]] = parsed
    return found


def test_two_fingers_drawn_both_ways_become_one_device(tmp_path):
    target = tmp_path / "merged.spice"
    counts = fingers.merge_netlist(CASE, target)
    assert counts == {"cell": (5, 4)}
    merged = devices(target)
    assert set(merged) == {"X1", "X3", "X5", "X6"}
    _, drain, gate, source, body, model, parameters = merged["X1"]
    assert (drain, gate, source, body) == ("a", "g", "b", "vss")
    assert parameters["m"] == "2"
    # each finger's a side is 0.87 um2 and 6.58 um, its b side 0.435 um2 and 3.29 um
    assert float(parameters["ad"]) == pytest.approx(0.87)
    assert float(parameters["as"]) == pytest.approx(0.435)
    assert float(parameters["pd"]) == pytest.approx(6.58)
    assert float(parameters["ps"]) == pytest.approx(3.29)
    assert "m" not in merged["X3"][6]
    text = target.read_text()
    assert "X4 a b vss sky130_fd_pr__res_high_po w=1 l=3.4" in text
    assert "C1 a vss 1.5f" in text


def test_members_with_m_keep_their_total_area():
    lines = ["X1 d g s b sky130_fd_pr__pfet_01v8 ad=1 as=2 pd=3 ps=4 w=2 l=0.15 m=3",
             "X2 s g d b sky130_fd_pr__pfet_01v8 ad=5 as=6 pd=7 ps=8 w=2 l=0.15"]
    merged, before, after = fingers.merge_block(lines)
    assert (before, after) == (2, 1)
    parameters = fingers.device(merged[0])[6]
    assert parameters["m"] == "4"
    # total drain area 3 x 1 + 6, source area 3 x 2 + 5
    assert float(parameters["ad"]) * 4 == pytest.approx(9)
    assert float(parameters["as"]) * 4 == pytest.approx(11)


def test_garbled_device_and_open_subcircuit_fail(tmp_path):
    with pytest.raises(BenchError):
        fingers.device("X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=")
    with pytest.raises(BenchError):
        fingers.device("X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 stray")
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt cell a b\nX1 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 "
                      "ad=1 as=1 pd=1 ps=1\n")
    with pytest.raises(BenchError):
        fingers.merge_netlist(broken, tmp_path / "out.spice")


def test_devices_sized_by_expressions_are_left_alone():
    lines = ["xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as=1 pd=1 ps=1",
             "xmp y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as=1 pd=1 ps=1"]
    merged, before, after = fingers.merge_block(lines)
    assert merged == lines and (before, after) == (0, 0)


def test_merge_only_without_mismatch():
    assert fingers.without_mismatch("* tt\n.param MC_MM_SWITCH=0\n")
    assert not fingers.without_mismatch("* tt\n.param MC_MM_SWITCH=1\n")
    assert not fingers.without_mismatch("* no switch here\n")
