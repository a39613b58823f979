import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import measure  # noqa: E402
import word_budget  # noqa: E402

CASES = ROOT / "tests" / "cases"


# word8's budget in an SDC

def test_budget_counted_from_the_port():
    budget = word_budget.load(CASES / "sdc_word_port.sdc")
    assert budget == {"min": 0.2, "max": 2.0, "from": "port"}


def test_budget_counted_from_the_registers():
    budget = word_budget.load(CASES / "sdc_word_registers.sdc")
    assert budget == {"min": 0.3, "max": 2.0, "from": "registers"}


def test_project_constraint_counts_word8_from_the_port():
    budget = word_budget.load()
    assert budget["from"] == "port"
    assert 0 <= budget["min"] < budget["max"]


@pytest.mark.parametrize("text", [
    "set_input_delay -clock clk_word -max 2.0 [get_ports {word8[*]}]\n",
    "set_input_delay -clock clk_word -min 0.2 [get_ports {word8[*]}]\n"
    "set_input_delay -clock clk_word -min 0.3 [get_ports {word8[*]}]\n"
    "set_input_delay -clock clk_word -max 2.0 [get_ports {word8[*]}]\n",
    "set_input_delay -clock clk -min 0.2 [get_ports {word8[*]}]\n"
    "set_input_delay -clock clk -max 2.0 [get_ports {word8[*]}]\n",
    "set_input_delay -clock clk_word -min fast [get_ports {word8[*]}]\n"
    "set_input_delay -clock clk_word -max 2.0 [get_ports {word8[*]}]\n",
    "set_input_delay -clock clk_word -min 0.2 -add_delay [get_ports {word8[*]}]\n"
    "set_input_delay -clock clk_word -max 2.0 [get_ports {word8[*]}]\n",
    "set w [at_mean_arrival clk_word]\n"
    "set_input_delay {*}$w -min 0.2 [get_ports {word8[*]}]\n"
    "set_input_delay -clock clk_word -max 2.0 [get_ports {word8[*]}]\n",
])
def test_unread_or_incomplete_budget_fails(text):
    with pytest.raises(word_budget.BudgetError):
        word_budget.read(text)


def test_missing_constraint_fails(tmp_path):
    with pytest.raises(word_budget.BudgetError):
        word_budget.load(tmp_path / "none.sdc")


def test_margins_from_the_port_are_exact():
    budget = {"min": 0.2, "max": 2.0, "from": "port"}
    margins = word_budget.margins(budget, 0.277, 0.508)
    assert margins["hold"] == pytest.approx(0.077)
    assert margins["setup"] == pytest.approx(1.492)


def test_margins_from_the_registers_are_bounds():
    budget = {"min": 0.3, "max": 2.0, "from": "registers"}
    # a tree of any latency only moves the budget later: a short hold is decided, a long one not
    assert word_budget.margins(budget, 0.277, 0.4)["hold"] == pytest.approx(-0.023)
    assert word_budget.margins(budget, 0.368, 0.4)["hold"] is None
    assert word_budget.margins(budget, 0.368, 0.4)["setup"] == pytest.approx(1.6)
    assert word_budget.margins(budget, 0.368, 2.1)["setup"] is None


# word port changes in the lane

def test_word_changes_against_the_edge_before():
    time = np.linspace(0, 20e-9, 20001)
    edges = [2e-9, 7e-9, 12e-9, 17e-9]
    # one port switches 0.3 ns after two edges, the other 0.45 ns after one
    first = np.where((time > 2.3e-9) & (time < 12.3e-9), 1.8, 0.0)
    second = np.where(time > 7.45e-9, 1.8, 0.0)
    early, late, count = lane.word_changes(time, [first, second], edges, 0.9)
    assert early == pytest.approx(0.3e-9, abs=2e-12)
    assert late == pytest.approx(0.45e-9, abs=2e-12)
    assert count == 3


def test_word_changes_before_the_first_edge_are_left_out():
    time = np.linspace(0, 10e-9, 10001)
    wave = np.where(time > 1e-9, 1.8, 0.0) - np.where(time > 5.4e-9, 1.8, 0.0)
    early, late, count = lane.word_changes(time, [wave], [3e-9, 8e-9], 0.9)
    assert count == 1
    assert early == pytest.approx(2.4e-9, abs=2e-12)


def test_word_changes_need_edges_and_changes():
    time = np.linspace(0, 10e-9, 101)
    still = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        lane.word_changes(time, [still], [3e-9], 0.9)
    with pytest.raises(measure.MeasureError):
        lane.word_changes(time, [still], [3e-9, 8e-9], 0.9)
