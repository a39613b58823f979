import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import prbs as bench_prbs  # noqa: E402
from model import ModelError, pda, train_target  # noqa: E402
from model import prbs  # noqa: E402
from model import slice as slice_model  # noqa: E402

CASES = ROOT / "tests" / "cases"
PRBS7 = prbs.period(7)


def hand_edges():
    case = json.loads((CASES / "model_hand_pulse.json").read_text())
    return case, pda.EdgeResponses(case["step"], case["rise"], case["fall"], case["vol"],
                                   case["voh"])


def test_prbs_matches_the_bench_source():
    assert prbs.prbs(7, 300) == bench_prbs.prbs7(300)
    assert prbs.prbs(15, 300) == bench_prbs.prbs15(300)
    assert sum(PRBS7) == 64 and len(PRBS7) == 127


# V_mid by the anchor rule

def test_v_mid_of_runs_by_hand():
    # the sixth 0 sees the next bit's rising pre-cursor (+0.04), the seventh 1 the fall (-0.02)
    case, edges = hand_edges()
    bits = [0] * 7 + [1] * 7
    middle, low, high = train_target.v_mid(edges, case["ui"], case["phase"], bits)
    assert low == pytest.approx(0.54)
    assert high == pytest.approx(1.28)
    assert middle == pytest.approx(0.91)


def test_v_mid_picks_extremes_in_any_order():
    case, edges = hand_edges()
    bits = np.array([0] * 6 + [1, 0, 1, 1] + [0] * 8 + [1] * 6 + [0, 1, 1, 0] + [1] * 9)
    expected = train_target.v_mid(edges, case["ui"], case["phase"], bits)
    levels = pda.pattern_levels(edges, bits, case["ui"], case["phase"])
    zeros, ones = train_target.run_classes(bits)
    assert len(set(np.round(levels[zeros], 9))) > 1 and len(set(np.round(levels[ones], 9))) > 1
    for shift in (5, 17, 30):
        again = train_target.v_mid(edges, case["ui"], case["phase"], np.roll(bits, shift))
        assert again == pytest.approx(expected)


def test_run_classes_count_prbs7():
    zeros, ones = train_target.run_classes(PRBS7)
    assert zeros.sum() == 1 and ones.sum() == 2


def test_pattern_without_long_runs_fails():
    case, edges = hand_edges()
    with pytest.raises(ModelError):
        train_target.v_mid(edges, case["ui"], case["phase"], [0, 1, 1, 0, 0, 1] * 4)


def de_bruijn(order):
    """Binary de Bruijn sequence: every window of order bits occurs once, cyclically."""
    word = [0] * (order + 1)
    sequence = []

    def extend(t, p):
        if t > order:
            if order % p == 0:
                sequence.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        for bit in range(word[t - p] + 1, 2):
            word[t] = bit
            extend(t + 1, t)

    extend(1, 1)
    return sequence


def test_pattern_with_every_history_meets_the_worst_case():
    # the hand pulse's level depends on seven bits, and a de Bruijn pattern of order 7 holds
    # every seven-bit history, so its own sub-eyes are the worst case
    case, edges = hand_edges()
    bits = de_bruijn(7)
    assert len(bits) == 128
    pattern = train_target.pattern_eyes(edges, case["ui"], case["phase"], bits)
    worst = pda.worst_eyes(edges, case["ui"], case["phase"])
    for name in ("after1", "after0"):
        for key in ("low_one", "high_zero"):
            assert pattern[name][key] == pytest.approx(worst[name][key], abs=1e-12)


def test_prbs7_sub_eyes_lie_inside_the_worst_case():
    case = slice_model.load(CASES / "slice_example.json")
    pattern = train_target.pattern_eyes(case.edges, case.ui, case.phase, PRBS7)
    worst = pda.worst_eyes(case.edges, case.ui, case.phase)
    for name in ("after1", "after0"):
        assert pattern[name]["low_one"] >= worst[name]["low_one"]
        assert pattern[name]["high_zero"] <= worst[name]["high_zero"]
    assert pattern["after0"]["eye"] > worst["after0"]["eye"] + 0.03


# optimum against p[1]/2 on a slow tail

def test_optimum_beside_half_cursor():
    case = slice_model.load(CASES / "slice_example.json")
    best = train_target.optimum(case)
    print(f"\nW_PU optimum {best['w_pu_mv']:.1f} mV code {best['w_pu']}, "
          f"p_PU[1]/2 {best['p_pu1_half_mv']:.1f} mV code {best['w_pu_half_code']}")
    print(f"W_PD optimum {best['w_pd_mv']:.1f} mV code {best['w_pd']}, "
          f"p_PD[1]/2 {best['p_pd1_half_mv']:.1f} mV code {best['w_pd_half_code']}")
    assert best["p_pu1_half_mv"] == pytest.approx(35.0, abs=0.5)
    assert best["p_pd1_half_mv"] == pytest.approx(70.0, abs=0.5)
    assert abs(best["w_pu"] - best["w_pu_half_code"]) <= 1
    assert abs(best["w_pd"] - best["w_pd_half_code"]) <= 1
    assert (best["w_pu_half_code"], best["w_pd_half_code"]) == (4, 8)
    assert (best["w_pu"], best["w_pd"]) == (4, 7)


def test_linear_slow_tail_centres_on_half_cursor():
    # equal edges make the channel linear, where each sub-eye centre lies p[1]/2 from the
    # midpoint of VOL and VOH, and the anchor rule only moves V_mid (upwards on PRBS7, whose
    # run of six 0s follows its run of seven 1s, and by 1.9 mV on PRBS15)
    data = json.loads((CASES / "slice_example.json").read_text())
    data["edges"]["fall"] = data["edges"]["rise"]
    case = slice_model.load(data)
    middle = 0.5 * (case.edges.vol + case.edges.voh)
    for bits, shift in ((PRBS7, None), (train_target.training_pattern(), 1.93)):
        best = train_target.optimum(case, bits)
        shift_mv = (best["v_mid"] - middle) * 1e3
        assert best["p_pu1_half_mv"] == pytest.approx(best["p_pd1_half_mv"])
        assert best["w_pu_mv"] == pytest.approx(best["p_pu1_half_mv"] - shift_mv, abs=1e-6)
        assert best["w_pd_mv"] == pytest.approx(best["p_pd1_half_mv"] + shift_mv, abs=1e-6)
        if shift is None:
            assert shift_mv > 5.0
        else:
            assert shift_mv == pytest.approx(shift, abs=0.01)


def test_optimum_codes_follow_the_weight_table():
    data = json.loads((CASES / "slice_example.json").read_text())
    plain = train_target.optimum(slice_model.load(data))
    data["weights"]["pd_mv"] = [2 * w for w in data["weights"]["pd_mv"]]
    doubled = train_target.optimum(slice_model.load(data))
    assert doubled["w_pd_mv"] == pytest.approx(plain["w_pd_mv"])
    assert doubled["w_pd"] == round(plain["w_pd_mv"] / 17.6)
    assert doubled["w_pu"] == plain["w_pu"]


# asymmetric post-cursors in both orders

def test_swapped_slice_swaps_the_codes():
    example = train_target.optimum(slice_model.load(CASES / "slice_example.json"))
    swapped = train_target.optimum(slice_model.load(CASES / "slice_swapped.json"))
    assert (example["w_pu"], example["w_pd"]) == (4, 7)
    assert (swapped["w_pu"], swapped["w_pd"]) == (9, 3)
    for best in (example, swapped):
        assert abs(best["w_pu"] - best["w_pu_half_code"]) <= 1
        assert abs(best["w_pd"] - best["w_pd_half_code"]) <= 1
    assert swapped["p_pu1_half_mv"] == pytest.approx(example["p_pd1_half_mv"], abs=0.5)
    assert swapped["p_pd1_half_mv"] == pytest.approx(example["p_pu1_half_mv"], abs=0.5)


def test_exchanged_edges_swap_codes_exactly():
    # rise and fall exchanged reflect every level about the midpoint of VOL and VOH, and a
    # pattern followed by its complement reflects V_mid too
    data = json.loads((CASES / "slice_example.json").read_text())
    data["edges"]["rise"], data["edges"]["fall"] = data["edges"]["fall"], data["edges"]["rise"]
    training = train_target.training_pattern()
    bits = training + [1 - b for b in training]
    example = train_target.optimum(slice_model.load(CASES / "slice_example.json"), bits)
    exchanged = train_target.optimum(slice_model.load(data), bits)
    assert exchanged["w_pu_mv"] == pytest.approx(example["w_pd_mv"], abs=1e-6)
    assert exchanged["w_pd_mv"] == pytest.approx(example["w_pu_mv"], abs=1e-6)
    assert (exchanged["w_pu"], exchanged["w_pd"]) == (example["w_pd"], example["w_pu"])
    assert abs(example["w_pu_mv"] - example["w_pd_mv"]) > 2.0


def test_nearest_code_both_orders():
    table = [0.0, 8.8, 17.6, 26.4]
    assert train_target.nearest_code(table, 12.0) == 1
    assert train_target.nearest_code(table[::-1], 12.0) == 2
