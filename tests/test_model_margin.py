import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ModelError, ber, budget, eye, margin, sampler, train_target  # noqa: E402
from model import prbs  # noqa: E402
from model import slice as slice_model  # noqa: E402

CASES = ROOT / "tests" / "cases"
PRBS7 = prbs.period(7)
EXAMPLE_DATA = json.loads((CASES / "slice_example.json").read_text())
EXAMPLE = slice_model.load(EXAMPLE_DATA)
SWAPPED = slice_model.load(CASES / "slice_swapped.json")

# worst levels of tests/cases/model_hand_pulse.json
HAND = {"l1": 1.18, "h1": 0.82, "l0": 0.92, "h0": 0.60}


def mirrored(levels, total):
    return {"l1": total - levels["h0"], "h1": total - levels["l0"],
            "l0": total - levels["h1"], "h0": total - levels["l1"]}


# voltage margins

def test_asymmetric_margin_is_the_smaller_sub_eye():
    value, after1, after0 = margin.asymmetric(HAND, 0.91, (0.0, 0.2), (0.0, 0.2))
    assert value == pytest.approx(0.32)
    assert (after1, after0) == pytest.approx((1.00, 0.76))


def test_single_weight_margin_by_hand():
    # a = min(0.91 - 0.82, 0.92 - 0.91) = 0.01, b = min(1.18 - 0.91, 0.91 - 0.60) = 0.27,
    # W = 0.13 and the margin 2 * 0.14
    value, weight = margin.single(HAND, 0.91, (0.0, 0.2))
    assert weight == pytest.approx(0.13)
    assert value == pytest.approx(0.28)
    clipped, weight = margin.single(HAND, 0.91, (0.0, 0.10))
    assert weight == pytest.approx(0.10) and clipped == pytest.approx(0.22)


def test_margins_mirror_both_orders():
    other = mirrored(HAND, 1.8)
    assert margin.single(other, 1.8 - 0.91, (0.0, 0.2)) == pytest.approx(
        margin.single(HAND, 0.91, (0.0, 0.2)))
    assert margin.asymmetric(other, 0.89, (0.0, 0.2), (0.0, 0.2))[0] == pytest.approx(0.32)


def test_distance_picks_the_nearest_level():
    assert sampler.distance(HAND, 1.0, 0.76) == pytest.approx(0.16)
    assert sampler.distance(mirrored(HAND, 1.8), 1.8 - 0.76, 1.8 - 1.0) == pytest.approx(0.16)
    assert sampler.distance(HAND, 1.2, 0.76) == pytest.approx(-0.02)


def test_example_single_weight_loses_margin():
    figures = margin.margins(EXAMPLE)
    assert figures["single"] < figures["asymmetric"] - 0.01
    assert figures["codes"] <= figures["asymmetric"] + 1e-12


# error rate

def test_rate_matches_the_closed_form():
    sigma = 1e-3
    for sigmas in (3.0, 7.0):
        expected = math.log10(0.5 * math.erfc(sigmas / math.sqrt(2)))
        assert ber.log10_rate(sigmas * sigma, sigma) == pytest.approx(expected, abs=1e-9)
    assert ber.q_inverse(1e-12) == pytest.approx(7.0345, abs=1e-4)


def test_jitter_on_a_linear_edge_adds_in_quadrature():
    # distance d0 + k t with Gaussian t: the rate is Q(d0 / sqrt(sn^2 + k^2 sj^2))
    phases = np.linspace(-100e-12, 100e-12, 401)
    slope = 2e-3 / 1e-12
    distances = 6e-3 + slope * phases
    sigma_noise, sigma_jitter = 1e-3, 2e-12
    logs = ber.with_jitter(phases, distances, sigma_noise, sigma_jitter)
    total = math.hypot(sigma_noise, slope * sigma_jitter)
    expected = math.log10(0.5 * math.erfc(6e-3 / total / math.sqrt(2)))
    assert logs[200] == pytest.approx(expected, abs=0.01)


def test_opening_of_a_known_bathtub():
    # distance 100 mV less 1 mV a ps on each side, noise only: open where d >= 7.03 sigma
    phases = np.linspace(-150e-12, 150e-12, 601)
    distances = 0.1 - 1e-3 * np.abs(phases) / 1e-12
    logs = ber.with_jitter(phases, distances, 1e-3, 0.0)
    width = ber.opening(phases, logs)
    assert width == pytest.approx(2 * (100 - ber.q_inverse(1e-12)) * 1e-12, abs=0.2e-12)
    assert ber.opening(phases, logs[::-1]) == pytest.approx(width)


def test_closed_and_uncovered_bathtubs():
    phases = np.linspace(-50e-12, 50e-12, 101)
    assert ber.opening(phases, np.full(phases.size, -3.0)) == 0.0
    with pytest.raises(ModelError):
        ber.opening(phases, np.full(phases.size, -20.0))


def test_estimate_states_its_sigmas():
    rate = ber.estimate(EXAMPLE)
    assert rate["sigma_noise_v"] == pytest.approx(1e-3)
    assert rate["sigma_jitter_s"] == pytest.approx(2.8e-12)
    assert rate["ber_log10"] < -12 and 0 < rate["timing_margin_s"] < EXAMPLE.ui


def test_gain_both_orders():
    assert margin.gain_pct({"asymmetric_s": 250e-12, "single_s": 200e-12}) == pytest.approx(25.0)
    assert margin.gain_pct({"asymmetric_s": 200e-12, "single_s": 250e-12}) == pytest.approx(-20.0)
    assert margin.gain_pct({"asymmetric_s": 1e-12, "single_s": 0.0}) == math.inf


# pattern eye at the summer output

def settled_slice(gain):
    """Edges that settle within one step, sampled half a UI after launch, so every level is
    VOL or VOH of its own bit."""
    data = copy.deepcopy(EXAMPLE_DATA)
    data["phase"] = 0.5 * EXAMPLE.ui
    swing = data["edges"]["voh"] - data["edges"]["vol"]
    count = len(data["edges"]["rise"])
    data["edges"]["rise"] = data["edges"]["fall"] = [0.0] + [swing] * (count - 1)
    data["summer"]["tau_ps"] = 0.0
    data["summer"]["gain"] = {"low": gain, "mid": gain, "high": gain}
    return slice_model.load(data)


def test_pattern_eye_without_isi_by_hand():
    # 2 * (0.79 - (3 + 9) * 8.8 mV) - 2 * 2 * (2 + 6) mV = 1336.8 mV
    codes = {"vref": 40, "w_pu": 3, "w_pd": 9}
    result = eye.pattern_eye(settled_slice(2.0), codes, PRBS7 * 4)
    assert result["eye_mv"] == pytest.approx(1336.8, abs=1e-6)
    assert result["units"] == pytest.approx([1336.8] * 4, abs=1e-6)
    assert eye.pattern_eye(settled_slice(1.0), codes, PRBS7 * 4)["eye_mv"] == pytest.approx(
        668.4, abs=1e-6)


def test_pattern_eye_holds_the_worst_case_bound():
    best = train_target.optimum(EXAMPLE)
    result = eye.pattern_eye(EXAMPLE, best, PRBS7 * 4)
    edges, phase = sampler.decision_view(EXAMPLE)
    worst = sampler.levels(edges, EXAMPLE.ui, phase)
    bound = 2 * sampler.distance(worst, *eye.thresholds(EXAMPLE, best)) - 2 * 8e-3
    assert result["eye_mv"] >= 2.0 * bound * 1e3 - 1e-6


def one_tap_slice():
    """Edges at 0.59 V half a UI after launch and at full swing from one UI, so the level of
    bit n is VOL + 0.59 b[n] + 0.20 b[n-1] at a phase of half a UI."""
    data = copy.deepcopy(EXAMPLE_DATA)
    count = len(data["edges"]["rise"])
    per_ui = round(EXAMPLE.ui / data["edges"]["step"])
    edge = [0.0] + [0.59] * (per_ui - 1) + [0.79] * (count - per_ui)
    data["edges"]["rise"] = data["edges"]["fall"] = edge
    data["phase"] = 0.5 * EXAMPLE.ui
    data["summer"]["tau_ps"] = 0.0
    return slice_model.load(data)


def test_pattern_eye_of_one_tap_by_hand():
    # VREF 40 is tap 55, 0.9585 V, so T1 = 1.0553 V and T0 = 0.8617 V. The lowest 1 is
    # min(1.35 - T1, 0.56 + 0.59 - T0) = 0.2883 V, the highest 0 is
    # max(0.56 + 0.20 - T1, 0.56 - T0) = -0.2953 V, so the eye is 0.5836 V, or
    # 2 * (0.5836 - 0.016) V at the summer output
    case = one_tap_slice()
    codes = {"vref": 40, "w_pu": 11, "w_pd": 11}
    after1, after0 = eye.thresholds(case, codes)
    assert (after1, after0) == pytest.approx((0.9585 + 0.0968, 0.9585 - 0.0968))
    expected = 2 * (min(1.35 - after1, 1.15 - after0) - max(0.76 - after1, 0.56 - after0) - 0.016)
    assert expected == pytest.approx(2 * (0.5836 - 0.016), abs=1e-6)
    result = eye.pattern_eye(case, codes, PRBS7 * 4)
    assert result["eye_mv"] == pytest.approx(expected * 1e3, abs=1e-6)


def test_pattern_eye_depends_on_the_weight_sum():
    # the inner eye sees only W_PU + W_PD, which is why the margins, not this eye, pick the split
    best = train_target.optimum(EXAMPLE)
    swapped = dict(best, w_pu=best["w_pd"], w_pd=best["w_pu"])
    wider = dict(best, w_pu=best["w_pu"] + 4)
    right = eye.pattern_eye(EXAMPLE, best, PRBS7 * 4)["eye_mv"]
    assert eye.pattern_eye(EXAMPLE, swapped, PRBS7 * 4)["eye_mv"] == pytest.approx(right)
    assert eye.pattern_eye(EXAMPLE, wider, PRBS7 * 4)["eye_mv"] < right - 20


def test_pattern_eye_worst_unit_both_orders():
    # PRBS7 twice over 254 bits gives each unit its own half of the histories
    best = train_target.optimum(EXAMPLE)
    bits = PRBS7 * 2 + [0, 1]
    first = eye.pattern_eye(EXAMPLE, best, bits)
    second = eye.pattern_eye(EXAMPLE, best, bits[-1:] + bits[:-1])
    assert len(set(np.round(first["units"], 6))) > 1
    assert second["units"] == pytest.approx(first["units"][-1:] + first["units"][:-1])
    assert first["eye_mv"] == pytest.approx(min(first["units"]))
    assert second["eye_mv"] == pytest.approx(first["eye_mv"])


def test_pattern_eye_rejects_bad_input():
    with pytest.raises(ModelError):
        eye.pattern_eye(EXAMPLE, {"vref": 40, "w_pu": 3}, PRBS7 * 4)
    with pytest.raises(ModelError):
        eye.pattern_eye(EXAMPLE, {"vref": 40, "w_pu": 3, "w_pd": 16}, PRBS7 * 4)
    with pytest.raises(ModelError):
        eye.pattern_eye(EXAMPLE, {"vref": 40, "w_pu": 3, "w_pd": 9}, PRBS7)


# budgets and the report

def test_voltage_budget_terms():
    figures = budget.voltage(EXAMPLE)
    assert figures["training_mv"] == pytest.approx(8.8)
    assert figures["half_ladder_step_mv"] == pytest.approx(0.5 * 0.0065 * 1350)
    assert figures["noise_mv"] == pytest.approx(7.0)
    assert figures["total_mv"] == pytest.approx(10 + 8.8 + 4.3875 + 2 + 6 + 7 + 3)
    assert figures["total_row_training_mv"] == pytest.approx(figures["total_mv"] + 8.8)


def test_timing_budget_terms():
    figures = budget.timing(EXAMPLE)
    assert figures["jitter_at_1e-12_ps"] == pytest.approx(7.0345 * 2.8, abs=1e-3)
    assert figures["total_ps"] == pytest.approx(520 + 30 + 22.5 + 7.0345 * 2.8, abs=1e-3)
    assert figures["slack_ps"] == pytest.approx(625 - figures["total_ps"])


def run_module(name, path):
    return subprocess.run([sys.executable, "-m", name, str(path)], cwd=ROOT,
                          capture_output=True, text=True)


def test_report_prints_numbers():
    result = run_module("model.report", CASES / "slice_example.json")
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    for name in ("margin_asym_mv", "margin_single_mv", "optimum_w_pu", "p_pu1_half_mv",
                 "low_anchor_v", "high_anchor_v", "sigma_noise_mv", "sigma_jitter_ps",
                 "ber_log10", "asym_margin_gain_pct", "asym_margin_gain_free_pct",
                 "summer_out_eye_prbs7_mv", "pad_eye_after1_mv", "sampler_eye_after1_mv"):
        assert name in figures
    best = train_target.optimum(EXAMPLE)
    assert figures["p_pd1_half_mv"] == pytest.approx(70, abs=0.1)
    assert [figures[f"optimum_{key}"] for key in ("vref", "w_pu", "w_pd")] == [
        best["vref"], best["w_pu"], best["w_pd"]]

    # each eye at its own node: the summer's pole closes the sampler's below the pad's
    edges, instant = sampler.decision_view(EXAMPLE)
    worst = sampler.levels(edges, EXAMPLE.ui, instant)
    assert figures["sampler_eye_after1_mv"] == pytest.approx(
        (worst["l1"] - worst["h1"]) * 1e3, abs=1e-3)
    assert figures["pad_eye_after1_mv"] == pytest.approx(
        best["pad_eyes"]["after1"]["eye"] * 1e3, abs=1e-3)
    for side in ("after1", "after0"):
        assert figures[f"sampler_eye_{side}_mv"] < figures[f"pad_eye_{side}_mv"] - 5


@pytest.mark.parametrize("module", ["model.report", "model.budget"])
def test_garbled_slice_fails_the_command(module, tmp_path):
    broken = tmp_path / "slice.json"
    data = copy.deepcopy(EXAMPLE_DATA)
    data["edges"]["rise"] = data["edges"]["rise"][:1000]
    broken.write_text(json.dumps(data))
    result = run_module(module, broken)
    assert result.returncode != 0 and "truncated" in result.stderr
