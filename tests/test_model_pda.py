import itertools
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ModelError  # noqa: E402
from model import pda  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case_edges(name):
    case = json.loads((CASES / name).read_text())
    edges = pda.EdgeResponses(case["step"], case["rise"], case["fall"], case["vol"], case["voh"])
    return case, edges


def stream_levels(edges, bits, ui, phase):
    """Levels of a finite stream by plain superposition of every edge, for comparison."""
    bits = np.asarray(bits)
    level = np.full(bits.size, edges.voh if bits[0] else edges.vol)
    instants = np.arange(bits.size) * ui + phase
    for k in range(1, bits.size):
        if bits[k] != bits[k - 1]:
            delay = instants - k * ui
            step = edges.response(bool(bits[k]), delay)
            level += step if bits[k] else -step
    return level


# hand-computed eye with a pre-cursor

def test_hand_pulse_eyes():
    case, edges = case_edges("model_hand_pulse.json")
    eyes = pda.worst_eyes(edges, case["ui"], case["phase"])
    for name in ("after1", "after0"):
        for key, value in case["expected"][name].items():
            assert eyes[name][key] == pytest.approx(value, abs=1e-9), (name, key)


def test_hand_pulse_cursors():
    case, edges = case_edges("model_hand_pulse.json")
    up = edges.pulse("up", case["ui"], case["phase"], 5)
    down = edges.pulse("down", case["ui"], case["phase"], 5)
    assert up == pytest.approx(case["expected"]["pulse_up"], abs=1e-9)
    assert down == pytest.approx(case["expected"]["pulse_down"], abs=1e-9)


def test_swapped_edges_mirror_the_eyes():
    case, edges = case_edges("model_hand_pulse.json")
    swapped = pda.EdgeResponses(case["step"], case["fall"], case["rise"], case["vol"],
                                case["voh"])
    total = case["vol"] + case["voh"]
    one = pda.worst_eyes(edges, case["ui"], case["phase"])
    two = pda.worst_eyes(swapped, case["ui"], case["phase"])
    assert two["after0"]["eye"] == pytest.approx(one["after1"]["eye"])
    assert two["after1"]["eye"] == pytest.approx(one["after0"]["eye"])
    assert two["after0"]["centre"] == pytest.approx(total - one["after1"]["centre"])
    assert two["after1"]["low_one"] == pytest.approx(total - one["after0"]["high_zero"])
    assert one["after1"]["eye"] != pytest.approx(one["after0"]["eye"])


def test_half_swing_halves_the_eye():
    case, edges = case_edges("model_hand_pulse.json")
    half = pda.EdgeResponses(case["step"], np.array(case["rise"]) / 2,
                             np.array(case["fall"]) / 2, case["vol"],
                             0.5 * (case["vol"] + case["voh"]))
    full = pda.worst_eyes(edges, case["ui"], case["phase"])
    small = pda.worst_eyes(half, case["ui"], case["phase"])
    for name in ("after1", "after0"):
        assert small[name]["eye"] == pytest.approx(full[name]["eye"] / 2)


# the whole tail counts

def test_long_tail_exact_worst_case():
    case, edges = case_edges("model_long_tail.json")
    eyes = pda.worst_eyes(edges, case["ui"], case["phase"])
    for name in ("after1", "after0"):
        for key, value in case["expected"][name].items():
            assert eyes[name][key] == pytest.approx(value, abs=1e-9), (name, key)


def test_long_tail_beats_ten_bit_enumeration():
    case, edges = case_edges("model_long_tail.json")
    eyes = pda.worst_eyes(edges, case["ui"], case["phase"])
    for previous, name in ((1, "after1"), (0, "after0")):
        ones = [edges.level(list(history) + [previous, 1], case["phase"], case["ui"])
                for history in itertools.product((0, 1), repeat=8)]
        assert min(ones) == pytest.approx(case["ten_bit"][name]["low_one"], abs=1e-9)
        assert eyes[name]["low_one"] < min(ones) - 0.04


def test_long_tail_worst_stream_reaches_the_bound():
    case, edges = case_edges("model_long_tail.json")
    history = [0] + [0, 1] * 9 + [0, 1, 1]
    level = edges.level(history, case["phase"], case["ui"])
    assert level == pytest.approx(case["expected"]["after1"]["low_one"], abs=1e-9)


def test_dynamic_programme_equals_brute_force_with_precursors():
    rng = np.random.default_rng(5)
    ui = 1.0
    for trial in range(4):
        rise = np.append(np.cumsum(rng.uniform(0.0, 0.2, 6)), 0.0)
        rise[-1] = rise[-2]
        fall = np.append(np.cumsum(rng.uniform(0.0, 0.2, 6)), 0.0)
        fall = fall * rise[-2] / fall[-2]
        fall[-1] = fall[-2]
        edges = pda.EdgeResponses(0.5 * ui, np.repeat(rise, 2)[:-1],
                                  np.repeat(fall, 2)[:-1], 0.4, 0.4 + rise[-1])
        phase = 1.3 + 0.4 * trial
        eyes = pda.worst_eyes(edges, ui, phase)
        later = int(np.floor(phase / ui))
        older = int(np.ceil((edges.span - phase) / ui)) + 3
        for previous, name in ((1, "after1"), (0, "after0")):
            ones, zeros = [], []
            for pattern in itertools.product((0, 1), repeat=older - 1 + later):
                for bit in (0, 1):
                    bits = list(pattern[:older - 1]) + [previous, bit] + list(pattern[older - 1:])
                    value = edges.level(bits, phase, ui, index=older)
                    (ones if bit else zeros).append(value)
            assert eyes[name]["low_one"] == pytest.approx(min(ones), abs=1e-12)
            assert eyes[name]["high_zero"] == pytest.approx(max(zeros), abs=1e-12)


def test_run_levels_equal_brute_force():
    rng = np.random.default_rng(7)
    ui = 1.0
    rise = np.cumsum(rng.uniform(0.0, 0.2, 8))
    fall = np.cumsum(rng.uniform(0.0, 0.2, 8))
    fall = fall * rise[-1] / fall[-1]
    edges = pda.EdgeResponses(ui, rise, fall, 0.4, 0.4 + rise[-1])
    for run, phase in ((2, 1.3), (3, 2.0)):
        later = int(np.floor(phase / ui))
        older = int(np.ceil((edges.span - phase) / ui)) + 3
        zeros, ones = [], []
        for pattern in itertools.product((0, 1), repeat=older - run + later):
            for bit in (0, 1):
                bits = list(pattern[:older - run]) + [bit] * (run + 1) + list(
                    pattern[older - run:])
                value = edges.level(bits, phase, ui, index=older)
                (ones if bit else zeros).append(value)
        high_zero, low_one = pda.run_levels(edges, ui, phase, run)
        assert high_zero == pytest.approx(max(zeros), abs=1e-12)
        assert low_one == pytest.approx(min(ones), abs=1e-12)
        assert max(zeros) > 0.4 + 1e-3 and min(ones) < 0.4 + rise[-1] - 1e-3


# periodic patterns

def test_pattern_levels_match_a_repeated_stream():
    _, edges = case_edges("model_long_tail.json")
    ui, phase = 625e-12, 0.3 * 625e-12
    rng = np.random.default_rng(11)
    pattern = rng.integers(0, 2, 23)
    repeats = 4
    direct = stream_levels(edges, np.tile(pattern, repeats + 1), ui, phase)
    levels = pda.pattern_levels(edges, pattern, ui, phase)
    last = direct[repeats * pattern.size - pattern.size:repeats * pattern.size]
    assert levels == pytest.approx(last, abs=1e-12)


def test_pattern_levels_rotate_with_the_pattern():
    case, edges = case_edges("model_hand_pulse.json")
    pattern = np.array([0, 0, 1, 0, 1, 1, 1, 0, 0, 1])
    levels = pda.pattern_levels(edges, pattern, case["ui"], case["phase"])
    rotated = pda.pattern_levels(edges, np.roll(pattern, 3), case["ui"], case["phase"])
    assert rotated == pytest.approx(np.roll(levels, 3))


def test_best_phase_finds_the_open_side():
    case, edges = case_edges("model_hand_pulse.json")
    ui = case["ui"]
    phase, eye, _ = pda.best_phase(edges, ui, 0.0, 2 * ui, ui / 4)
    assert phase == pytest.approx(ui)
    eyes = [min(e["after1"]["eye"], e["after0"]["eye"]) for e in
            (pda.worst_eyes(edges, ui, p) for p in np.arange(0.0, 2 * ui + ui / 8, ui / 4))]
    assert eye == pytest.approx(max(eyes))


def test_single_pole_step_by_hand():
    # a step reached in one sample through a 30 ps pole: 1 - (tau/h)(1 - e^(-h/tau)) e^(-(t-h)/tau)
    step, tau = 1e-12, 30e-12
    samples = np.ones(200)
    samples[0] = 0.0
    edges = pda.single_pole(pda.EdgeResponses(step, samples, samples, 0.0, 1.0), tau)
    time = np.arange(1, 200) * step
    expected = 1 - tau / step * (1 - np.exp(-step / tau)) * np.exp(-(time - step) / tau)
    assert edges.rise[1:] == pytest.approx(expected, abs=1e-12)
    assert edges.rise[31] == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_sampling_after_the_whole_record():
    # sampled late, the level belongs to the later bits, which close the eye completely
    case, edges = case_edges("model_hand_pulse.json")
    eyes = pda.worst_eyes(edges, case["ui"], 7.5 * case["ui"])
    for name in ("after1", "after0"):
        assert eyes[name]["low_one"] == pytest.approx(case["vol"])
        assert eyes[name]["high_zero"] == pytest.approx(case["voh"])


# garbled inputs

def test_garbled_edges_fail():
    with pytest.raises(ModelError):
        pda.EdgeResponses(5e-12, [0.0, 0.1], [0.0, 0.1, 0.2, 0.3], 0.5, 1.3)
    with pytest.raises(ModelError):
        pda.EdgeResponses(5e-12, [0.0, 0.1, float("nan"), 0.8], [0.0, 0.1, 0.2, 0.8], 0.5, 1.3)
    with pytest.raises(ModelError):
        pda.EdgeResponses(5e-12, [0.0, 0.1, 0.2, 0.8], [0.0, 0.1, 0.2, 0.8], 1.3, 0.5)
    with pytest.raises(ModelError):
        pda.EdgeResponses(0.0, [0.0, 0.1, 0.2, 0.8], [0.0, 0.1, 0.2, 0.8], 0.5, 1.3)


def test_negative_phase_and_bad_pattern_fail():
    case, edges = case_edges("model_hand_pulse.json")
    with pytest.raises(ModelError):
        pda.worst_eyes(edges, case["ui"], -1e-12)
    with pytest.raises(ModelError):
        pda.pattern_levels(edges, [0, 2, 1], case["ui"], 0.0)
    with pytest.raises(ModelError):
        edges.pulse("sideways", case["ui"], 0.0, 2)
