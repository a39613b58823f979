import itertools
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import pda, train_target  # noqa: E402
from model import prbs  # noqa: E402
from model import slice as slice_model  # noqa: E402

CASES = ROOT / "tests" / "cases"
LANE = json.loads((CASES / "model_lane_tt_edges.json").read_text())
EDGES = pda.EdgeResponses(LANE["step"], LANE["rise"], LANE["fall"], LANE["vol"], LANE["voh"])


def lane_slice():
    """The hand-made slice's summer, trim, tables and ladder around the lane's own edges."""
    data = json.loads((CASES / "slice_example.json").read_text())
    data["edges"] = {key: LANE[key] for key in ("step", "rise", "fall", "vol", "voh")}
    data["phase"] = LANE["phase"]
    return slice_model.load(data)


def test_exact_sub_eyes_of_the_first_lane():
    eyes = pda.worst_eyes(EDGES, LANE["ui"], LANE["phase"])
    assert eyes["after1"]["eye"] == pytest.approx(0.2021, abs=0.3e-3)
    assert eyes["after0"]["eye"] == pytest.approx(0.2014, abs=0.3e-3)


def test_ten_bit_enumeration_is_five_millivolts_optimistic():
    # ten bits up to the sampled one, older bits equal to the first, and the two bits
    # launched before the sampling instant
    eyes = pda.worst_eyes(EDGES, LANE["ui"], LANE["phase"])
    for previous, name in ((1, "after1"), (0, "after0")):
        ones, zeros = [], []
        for history in itertools.product((0, 1), repeat=8):
            for later in itertools.product((0, 1), repeat=2):
                for bit in (0, 1):
                    bits = list(history) + [previous, bit] + list(later)
                    level = EDGES.level(bits, LANE["phase"], LANE["ui"], index=9)
                    (ones if bit else zeros).append(level)
        enumerated = min(ones) - max(zeros)
        assert enumerated == pytest.approx(eyes[name]["eye"] + 0.0049, abs=0.5e-3)


@pytest.mark.xfail(strict=False, reason=(
    "On the first lane's tt edges the anchor rule puts V_mid 29 mV above (VOL + VOH)/2, so "
    "the optimum weights (41 and 81 mV) lie two codes from p[1]/2 (62 and 60 mV), see the "
    "design note anchor-rule-offset"))
def test_optimum_beside_half_cursor_on_the_first_lane():
    best = train_target.optimum(lane_slice(), prbs.period(7))
    print(f"\nW_PU optimum {best['w_pu_mv']:.1f} mV code {best['w_pu']}, "
          f"p_PU[1]/2 {best['p_pu1_half_mv']:.1f} mV code {best['w_pu_half_code']}")
    print(f"W_PD optimum {best['w_pd_mv']:.1f} mV code {best['w_pd']}, "
          f"p_PD[1]/2 {best['p_pd1_half_mv']:.1f} mV code {best['w_pd_half_code']}")
    assert abs(best["w_pu"] - best["w_pu_half_code"]) <= 1
    assert abs(best["w_pd"] - best["w_pd_half_code"]) <= 1


def test_prbs15_anchor_lands_near_half_cursor_on_the_first_lane():
    # PRBS15 has long runs after many different histories, so both long-run levels see
    # their worst tail and V_mid moves only 11 mV
    case = lane_slice()
    best = train_target.optimum(case)
    assert best["v_mid"] - 0.5 * (LANE["vol"] + LANE["voh"]) == pytest.approx(0.0107, abs=1e-3)
    assert abs(best["w_pu"] - best["w_pu_half_code"]) <= 1
    assert abs(best["w_pd"] - best["w_pd_half_code"]) <= 1
