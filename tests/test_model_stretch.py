import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ModelError, stretch, train_target  # noqa: E402
from model import slice as slice_model  # noqa: E402

CASES = ROOT / "tests" / "cases"
EXAMPLE = slice_model.load(CASES / "slice_example.json")
SWAPPED = slice_model.load(CASES / "slice_swapped.json")


@pytest.mark.parametrize("case, difference", [(EXAMPLE, -70.0), (SWAPPED, 70.0)])
def test_cursor_asymmetry_of_the_hand_slices(case, difference):
    # p_PU[1] and p_PD[1] are 70 and 140 mV by construction, in either order, on 8.775 mV steps
    figures = stretch.cursor_asymmetry(case)
    assert figures["difference_mv"] == pytest.approx(difference, abs=1.0)
    assert figures["difference_steps"] == pytest.approx(difference / 8.775, abs=0.15)
    assert figures["ladder_step_mv"] == pytest.approx(8.775)


def test_slowing_one_edge_lengthens_the_other_pulse():
    # the pull-down pulse (a 0 in 1s) ends on a rising edge, so a slower rise raises p_PD[1]
    # and lowers p_PU[1], and a slower fall does the opposite
    before = stretch.cursor_asymmetry(EXAMPLE)
    rise = stretch.slowed(EXAMPLE, 50)
    fall = stretch.slowed(EXAMPLE, -50)
    assert rise.edges.fall.tolist() == EXAMPLE.edges.fall.tolist()
    assert fall.edges.rise.tolist() == EXAMPLE.edges.rise.tolist()
    assert stretch.cursor_asymmetry(rise)["difference_mv"] < before["difference_mv"] - 10
    assert stretch.cursor_asymmetry(fall)["difference_mv"] > before["difference_mv"] + 10
    assert abs(rise.phase - EXAMPLE.phase) < EXAMPLE.ui / 2


def test_a_pole_that_closes_the_eye_fails():
    with pytest.raises(ModelError):
        stretch.slowed(EXAMPLE, 3000)


@pytest.mark.parametrize("corner, trained, exact", [("tt", 41, 41), ("ff", 41, 40)])
def test_exact_anchor_beside_the_trained_one(corner, trained, exact):
    # at ff the exact long-run levels move V_mid 2.3 mV down, across a code boundary
    case = slice_model.load(CASES / f"slice_{corner}.json")
    assert train_target.optimum(case)["vref"] == trained
    assert stretch.exact_anchor(case) == exact


def test_vref_sweep_keeps_to_the_range():
    data = json.loads((CASES / "slice_example.json").read_text())
    case = copy.deepcopy(data)
    case["edges"]["fall"] = case["edges"]["rise"]
    case["edges"]["vol"] += 0.003
    case["edges"]["voh"] += 0.003
    symmetric = slice_model.load(case)
    gains = stretch.vref_sweep(symmetric, span=1)
    assert sorted(gains) == [-1, 0, 1]
    assert gains[0] == pytest.approx(0.0, abs=0.5)
    assert gains[-1] > 5.0 and gains[1] > 5.0
