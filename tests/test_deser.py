import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossed  # noqa: E402

NETLIST = ROOT / "spice" / "deser.spice"
PRINTED = ROOT / "tests" / "cases" / "deser_ss_print.txt"
PORTS = ("d0 d1 d2 d3 ck0 ck90 ck180 ck270 " + " ".join(f"word{i}" for i in range(8))
         + " clk_word clk100 vdd vss").split()


def subcircuits(text):
    found, name = {}, None
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": [w for w in words[2:] if "=" not in w], "lines": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "+":
            found[name]["ports"] += [w for w in words[1:] if "=" not in w]
        elif name and words[0][0] in "xX":
            found[name]["lines"].append(words)
    return found


def mos_count(cells, name):
    total = 0
    for words in cells[name]["lines"]:
        model = [w for w in words[1:] if "=" not in w][-1]
        total += 1 if model.startswith("sky130_fd_pr__") else mos_count(cells, model)
    return total


def test_deser_keeps_its_ports():
    cells = subcircuits(NETLIST.read_text())
    assert cells["deser"]["ports"] == PORTS


def test_deser_is_lean_and_every_device_has_junctions():
    text = NETLIST.read_text()
    cells = subcircuits(text)
    assert mos_count(cells, "deser_dff") == 8
    assert mos_count(cells, "deser") <= 200
    for line in text.splitlines():
        if "sky130_fd_pr__" in line:
            assert all(re.search(rf"\b{key}=", line) for key in ("ad", "as", "pd", "ps")), line


def test_deser_figures_include_the_dynamic_hold():
    figures = crossed.figures_of(PRINTED.read_text())
    checks = crossed.BLOCKS["deser"][2]
    assert {name for name, *_ in checks} <= set(figures)
    assert figures["dynamic_hold_ns"] == pytest.approx(2.5)
    rows = crossed.judge(checks, figures, None)
    assert [row[3] for row in rows] == ["pass"] * len(checks)


@pytest.mark.parametrize("name, value", [
    ("dynamic_droop_mv", 200.0),
    ("dynamic_retention_ns", 10.0),
    ("nibble_setup_slack_ps", -1.0),
])
def test_deser_checks_fail_out_of_budget(name, value):
    figures = crossed.figures_of(PRINTED.read_text())
    figures[name] = value
    verdicts = {row[0]: row[3] for row in crossed.judge(crossed.BLOCKS["deser"][2], figures, None)}
    assert verdicts[name] == "fail"


def test_deser_dynamic_hold_missing_fails():
    figures = crossed.figures_of(PRINTED.read_text())
    del figures["dynamic_retention_ns"]
    verdicts = {row[0]: row[3] for row in crossed.judge(crossed.BLOCKS["deser"][2], figures, None)}
    assert verdicts["dynamic_retention_ns"] == "fail: not measured"
