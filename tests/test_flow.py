"""Report reading of flow/run.py."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# loaded by path, since flow/ is no package and "run" is a common module name
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def case(name):
    return (CASES / name).read_text()


def test_figures_of_a_corner():
    text = case("flow_report_slow.log")
    assert run.slack(text, "setup_slack_ns", "case") == pytest.approx(0.4125)
    assert run.slack(text, "hold_slack_ns", "case") == pytest.approx(0.275)
    assert run.slack(text, "word_setup_slack_ns", "case") == pytest.approx(1.25)
    assert run.slack(text, "word_hold_slack_ns", "case") == pytest.approx(0.3125)
    found = run.figures(text, ["unrouted_nets", "cells", "core_area_um2"], "case")
    assert found == {"unrouted_nets": 1, "cells": 7412, "core_area_um2": 160000.0}


def test_net_violations_not_pins():
    assert run.antennas(case("flow_report_slow.log"), "case") == 2


def test_negative_slack_keeps_its_sign():
    text = "setup_slack_ns = -0.2310\nhold_slack_ns = 0.0500\n"
    assert run.slack(text, "setup_slack_ns", "case") == pytest.approx(-0.231)
    assert run.slack(text, "hold_slack_ns", "case") == pytest.approx(0.05)


def test_missing_slack_fails():
    with pytest.raises(run.FlowError, match="no hold_slack_ns"):
        run.slack(case("flow_report_no_hold.log"), "hold_slack_ns", "case")


def test_unconstrained_slack_fails():
    text = case("flow_report_unconstrained.log")
    with pytest.raises(run.FlowError, match="no path was timed"):
        run.slack(text, "setup_slack_ns", "case")
    with pytest.raises(run.FlowError, match="not a number"):
        run.slack(text, "hold_slack_ns", "case")


def test_figure_printed_twice_fails():
    with pytest.raises(run.FlowError, match="twice"):
        run.figures("cells = 10\ncells = 12\n", ["cells"], "case")


def test_missing_antenna_summary_fails():
    with pytest.raises(run.FlowError, match="antenna"):
        run.antennas(case("flow_report_no_hold.log").replace("net violations", "nets"), "case")


def test_route_drc_counts_each_violation():
    assert run.route_drc(case("flow_route_drc.rpt"), "case") == 3
    assert run.route_drc("", "case") == 0


def test_garbled_route_drc_fails():
    with pytest.raises(run.FlowError, match="no violation could be read"):
        run.route_drc(case("flow_route_drc_garbled.rpt"), "case")


def test_router_total_is_the_last_count():
    assert run.router_total(case("flow_route.log"), "case") == 3
    assert run.router_total(case("flow_route_rising.log"), "case") == 5


def test_router_log_without_count_fails():
    with pytest.raises(run.FlowError, match="no violation count"):
        run.router_total("[INFO DRT-0198] Complete detail routing.\n", "case")


def test_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="missing"):
        run.read(tmp_path / "5_route_drc.rpt")


def test_script_without_flow_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "PDK_ROOT": "/nowhere"}
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), "--dir",
                           str(tmp_path / "flow")], capture_output=True, text=True,
                          env=environment)
    assert done.returncode != 0
    assert "FLOW_HOME" in done.stderr
    assert "slack" not in done.stdout


def test_threads_from_the_machine_at_most_four(monkeypatch):
    monkeypatch.delenv("NUM_CORES", raising=False)
    monkeypatch.setattr(run.os, "sched_getaffinity", lambda pid: {0, 1})
    assert run.cores() == 2
    monkeypatch.setattr(run.os, "sched_getaffinity", lambda pid: set(range(8)))
    assert run.cores() == 4
    monkeypatch.setenv("NUM_CORES", "3")
    assert run.cores() == 3
    monkeypatch.setenv("NUM_CORES", "16")
    assert run.cores() == 4


def test_garbled_thread_count_fails(monkeypatch):
    for setting in ("two", "0", ""):
        monkeypatch.setenv("NUM_CORES", setting)
        with pytest.raises(run.FlowError, match="NUM_CORES"):
            run.cores()
