import copy
import json
import math
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ModelError, ber, margin, pda, train_target  # noqa: E402
from model import prbs  # noqa: E402
from model import slice as slice_model  # noqa: E402

CASES = ROOT / "tests" / "cases"
EXAMPLE_DATA = json.loads((CASES / "slice_example.json").read_text())
EXAMPLE = slice_model.load(EXAMPLE_DATA)

# failing taps of step 3 that the sequencer (rtl/train.sv through tb/train.py) found on each
# corner slice, and the VREF code it loaded
TRAINED_TAPS = {"tt": (24, 87, 41), "ss": (21, 88, 40), "ff": (25, 86, 41)}


def level(case, position):
    """Voltage at a fractional tap position of the string."""
    return case.vddq * (case.tap_base + case.tap_step * position)


# step 3's code

@pytest.mark.parametrize("low, high, taps, code", [
    (10.1, 30.1, (10, 31), 6),   # V_mid at 20.1, so the nearest code would be 5
    (10.9, 30.9, (10, 31), 6),
    (10.6, 30.4, (10, 31), 6),
    (10.4, 29.6, (10, 30), 5),
    (29.6, 10.4, (29, 11), 5),   # the levels given in the other order
])
def test_anchor_rounds_as_the_sequencer(low, high, taps, code):
    found = train_target.anchor(EXAMPLE, level(EXAMPLE, low), level(EXAMPLE, high))
    assert (found["low_tap"], found["high_tap"]) == taps
    assert found["code"] == code and not found["clipped"]


def test_anchor_clips_at_the_ends():
    top = train_target.anchor(EXAMPLE, level(EXAMPLE, 40.5), level(EXAMPLE, 95.2))
    assert top["high_tap"] == 93 and top["clipped"]
    assert top["code"] == (40 + 93 + 1) // 2 - 15
    bottom = train_target.anchor(EXAMPLE, level(EXAMPLE, -0.5), level(EXAMPLE, 20.5))
    assert bottom["low_tap"] == 0 and bottom["code"] == 0 and bottom["clipped"]


def test_anchor_of_a_garbled_level_fails():
    with pytest.raises(ModelError):
        train_target.anchor(EXAMPLE, math.nan, level(EXAMPLE, 80.0))


@pytest.mark.parametrize("corner", sorted(TRAINED_TAPS))
def test_optimum_anchor_is_the_trained_one(corner):
    best = train_target.optimum(slice_model.load(CASES / f"slice_{corner}.json"))
    assert (best["low_tap"], best["high_tap"], best["vref"]) == TRAINED_TAPS[corner]


def test_optimum_takes_the_training_pattern():
    assert train_target.optimum(EXAMPLE)["vref"] == 39
    assert train_target.optimum(EXAMPLE, prbs.period(7))["vref"] == 40


# V_mid over every bit stream

def hand_edges(exchanged=False):
    case = json.loads((CASES / "model_hand_pulse.json").read_text())
    rise, fall = (case["fall"], case["rise"]) if exchanged else (case["rise"], case["fall"])
    return case, pda.EdgeResponses(case["step"], rise, fall, case["vol"], case["voh"])


@pytest.mark.parametrize("exchanged, expected", [(False, (0.91, 0.54, 1.28)),
                                                 (True, (0.89, 0.52, 1.26))])
def test_exact_v_mid_by_hand(exchanged, expected):
    # the edges settle in four UI, so only the next bit's pre-cursor moves a long run: rise
    # 0.04 (or 0.02) on the sixth 0, fall 0.02 (or 0.04) on the sixth 1
    case, edges = hand_edges(exchanged)
    assert train_target.v_mid_exact(edges, case["ui"], case["phase"]) == pytest.approx(expected)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_exact_v_mid_bounds_the_training_pattern(corner):
    case = slice_model.load(CASES / f"slice_{corner}.json")
    exact = train_target.v_mid_exact(case.edges, case.ui, case.phase)
    pattern = train_target.v_mid(case.edges, case.ui, case.phase,
                                 train_target.training_pattern())
    assert exact[1] >= pattern[1] and exact[2] <= pattern[2]
    assert abs(exact[0] - pattern[0]) <= 2.3e-3


def test_exact_run_longer_than_the_window_holds_every_older_bit():
    case, edges = hand_edges()
    assert pda.run_levels(edges, case["ui"], case["phase"], 40) == pytest.approx((0.54, 1.28))


def test_exact_v_mid_of_garbled_input_fails():
    case, edges = hand_edges()
    with pytest.raises(ModelError):
        train_target.v_mid_exact(edges, case["ui"], -case["phase"])
    with pytest.raises(ModelError):
        pda.run_levels(edges, case["ui"], case["phase"], -1)


# the stretch row at the trained anchor

def centred_symmetric():
    """Equal edges, so each sub-eye mirrors the other about (VOL + VOH)/2, with both levels
    3 mV up so that this midpoint sits 0.06 code from the anchor's tap."""
    data = copy.deepcopy(EXAMPLE_DATA)
    data["edges"]["fall"] = data["edges"]["rise"]
    data["edges"]["vol"] += 0.003
    data["edges"]["voh"] += 0.003
    return slice_model.load(data)


SYMMETRIC = centred_symmetric()


@lru_cache(maxsize=None)
def timing(name, vref=None):
    return margin.timing_margins({"symmetric": SYMMETRIC, "example": EXAMPLE}[name], vref=vref)


def test_symmetric_slice_has_no_gain_at_the_anchor():
    anchor = train_target.optimum(SYMMETRIC)["vref"]
    middle = 0.5 * (SYMMETRIC.edges.vol + SYMMETRIC.edges.voh)
    assert abs(middle - SYMMETRIC.tap(15 + anchor)) < 0.1 * SYMMETRIC.weight_step
    figures = timing("symmetric")
    assert figures["vref"] == anchor
    assert margin.gain_pct(figures) == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("step", [-1, 1])
def test_single_weight_one_code_off_the_anchor_loses(step):
    anchor = train_target.optimum(SYMMETRIC)["vref"]
    at_anchor = timing("symmetric")
    weight = at_anchor["single_code"]
    here = margin.bathtub_width(SYMMETRIC, (anchor, weight, weight))
    off = margin.bathtub_width(SYMMETRIC, (anchor + step, weight, weight))
    assert off < here - 10e-12
    moved = timing("symmetric", anchor + step)
    assert moved["single_s"] < at_anchor["single_s"] - 10e-12
    # the pair follows VREF by trading one weight code for the other, so only the single
    # weight pays for the misplaced VREF and the gain appears from nothing
    assert moved["asymmetric_s"] == pytest.approx(at_anchor["asymmetric_s"], abs=0.5e-12)
    assert margin.asym_margin_gain_pct(SYMMETRIC, vref=anchor + step) > 5.0


def test_free_vref_leaves_only_tap_parity():
    anchored = timing("example")
    free = margin.free_timing_margins(EXAMPLE)
    assert free["asymmetric_s"] >= anchored["asymmetric_s"] - 1e-15
    assert free["single_s"] >= anchored["single_s"] - 1e-15
    assert margin.gain_pct(anchored) > 10.0
    assert margin.asym_margin_gain_free_pct(EXAMPLE) == pytest.approx(margin.gain_pct(free))
    assert margin.gain_pct(free) < 3.0

    # with weight tables on the ladder's own steps a pair of even sum is a single weight
    # with VREF moved by half their difference
    vref, w_pu, w_pd = free["asymmetric_codes"]
    if (w_pu + w_pd) % 2 == 0:
        equal = (vref + (w_pu - w_pd) // 2, (w_pu + w_pd) // 2, (w_pu + w_pd) // 2)
        assert margin.bathtub_width(EXAMPLE, equal) == pytest.approx(free["asymmetric_s"])
    else:
        assert free["single_s"] < free["asymmetric_s"]


def test_widest_is_the_same_in_both_orders():
    candidates = [(39, a, b) for a in range(0, 16, 3) for b in range(0, 16, 3)]
    forward = margin.widest(EXAMPLE, candidates)
    backward = margin.widest(EXAMPLE, candidates[::-1])
    assert forward[0] == pytest.approx(backward[0])
    brute = max(margin.bathtub_width(EXAMPLE, codes) for codes in candidates)
    assert forward[0] == pytest.approx(brute)


def test_bad_codes_fail():
    with pytest.raises(ModelError):
        margin.widest(EXAMPLE, [])
    with pytest.raises(ModelError):
        margin.timing_margins(EXAMPLE, vref=64)
    with pytest.raises(ModelError):
        margin.bathtub_width(EXAMPLE, (39, 16, 3))


# the jittered bathtub worked out near its edges only

def test_jitter_opening_equals_the_whole_calculation():
    phases, worst = ber.phase_levels(EXAMPLE)
    for codes in ((39, 4, 7), (39, 9, 14), (36, 15, 0), (45, 0, 15)):
        distances = margin.distance(worst, *margin.threshold_pair(EXAMPLE, codes))
        whole = ber.opening(phases, ber.with_jitter(phases, distances, EXAMPLE.noise,
                                                    EXAMPLE.jitter))
        assert ber.jitter_opening(phases, distances, EXAMPLE.noise,
                                  EXAMPLE.jitter) == pytest.approx(whole, abs=1e-18)


def test_jitter_opening_of_a_linear_bathtub():
    # distance 100 mV less 1 mV a ps each side: with jitter the rate at distance d is
    # Q(d / sqrt(sn^2 + sj^2 (1 mV/ps)^2)) as long as the instants stay on one side
    phases = np.linspace(-150e-12, 150e-12, 601)
    distances = 0.1 - 1e-3 * np.abs(phases) / 1e-12
    total = math.hypot(1e-3, 2e-12 * 1e9)
    expected = 2 * (100e-3 - ber.q_inverse(1e-12) * total) / 1e9
    width = ber.jitter_opening(phases, distances, 1e-3, 2e-12)
    assert width == pytest.approx(expected, abs=0.3e-12)
    with pytest.raises(ModelError):
        ber.jitter_opening(phases[::-1], distances, 1e-3, 2e-12)
