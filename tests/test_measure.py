import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from model import pda  # noqa: E402
import spiceraw  # noqa: E402

CASES = ROOT / "tests" / "cases"


def hand_case():
    case = json.loads((CASES / "hand_edges.json").read_text())
    edges = pda.EdgeResponses(case["ui"], case["rise"], case["fall"], case["vol"],
                                  case["voh"])
    return case, edges


# hand-computed eye

def test_hand_eyes():
    case, edges = hand_case()
    eyes = pda.worst_eyes(edges, case["ui"], 0.0)
    for name in ("after1", "after0"):
        for key, value in case["expected"][name].items():
            assert eyes[name][key] == pytest.approx(value, abs=1e-9), (name, key)


def test_hand_pulses():
    case, edges = hand_case()
    up = edges.pulse("up", case["ui"], 0.0, 4)
    down = edges.pulse("down", case["ui"], 0.0, 4)
    assert up == pytest.approx(case["expected"]["pulse_up"], abs=1e-9)
    assert down == pytest.approx(case["expected"]["pulse_down"], abs=1e-9)


def test_half_swing_halves_eye():
    case, edges = hand_case()
    half = pda.EdgeResponses(case["ui"], np.array(case["rise"]) / 2,
                                 np.array(case["fall"]) / 2, case["vol"],
                                 case["vol"] + (case["voh"] - case["vol"]) / 2)
    full = pda.worst_eyes(edges, case["ui"], 0.0)
    small = pda.worst_eyes(half, case["ui"], 0.0)
    assert small["after1"]["eye"] == pytest.approx(full["after1"]["eye"] / 2)
    assert small["after0"]["eye"] == pytest.approx(full["after0"]["eye"] / 2)


# asymmetric post-cursors in both orders

def test_swapped_edges_swap_weights():
    case, edges = hand_case()
    swapped = pda.EdgeResponses(case["ui"], case["fall"], case["rise"], case["vol"],
                                    case["voh"])
    v_mid = 0.5 * (case["vol"] + case["voh"])
    one = pda.worst_eyes(edges, case["ui"], 0.0)
    two = pda.worst_eyes(swapped, case["ui"], 0.0)
    assert one["after1"]["eye"] == pytest.approx(two["after0"]["eye"])
    assert one["after0"]["eye"] == pytest.approx(two["after1"]["eye"])
    assert one["after1"]["centre"] - v_mid == pytest.approx(v_mid - two["after0"]["centre"])
    assert one["after0"]["centre"] - v_mid == pytest.approx(v_mid - two["after1"]["centre"])


def test_worst_unit_both_orders():
    low = {"eye": 0.05, "histories": 127, "count": 127}
    high = {"eye": 0.12, "histories": 127, "count": 127}
    assert measure.worst_unit({0: low, 1: high}) == (0, 0.05)
    assert measure.worst_unit({0: high, 1: low}) == (1, 0.05)


def test_unit_eye_counts_histories():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    samples = {0: [(2, 0.10), (4, -0.08), (6, 0.07)], 1: [(3, 0.2), (5, -0.3), (7, -0.1)]}
    eyes = measure.unit_eyes(samples, bits, units=2, history=2)
    assert eyes[0]["eye"] == pytest.approx(0.07 + 0.08)
    assert eyes[1]["eye"] == pytest.approx(0.2 + 0.1)
    assert eyes[0]["histories"] == 2


def test_latency_worst_both_orders():
    ui = 625e-12
    pairs = [(10e-9, 7.5e-9), (20e-9, 16.875e-9)]
    assert measure.worst_latency(pairs, ui) == pytest.approx(5.0)
    assert measure.worst_latency(pairs[::-1], ui) == pytest.approx(5.0)
    with pytest.raises(measure.MeasureError):
        measure.worst_latency([(7e-9, 8e-9)], ui)


def test_energy_of_constant_power():
    time = np.linspace(0, 100e-9, 1001)
    power = np.full_like(time, 10e-3)
    assert measure.energy_per_bit(time, power, 10e-9, 90e-9, 1.6e9) == pytest.approx(6.25e-12)


def test_alignment_finds_offset_and_one_error():
    rng = np.random.default_rng(7)
    sent = rng.integers(0, 2, 300).tolist()
    received = sent[37:237]
    received[50] ^= 1
    offset, wrong = measure.align(received, sent, range(20, 60))
    assert offset == 37 and wrong == 1
    assert measure.count_errors(received, sent, offset, 40, 150) == 1


# truncated and garbled inputs must fail

def test_sample_outside_waveform_fails():
    time = np.linspace(0, 10e-9, 101)
    value = np.sin(time * 1e9)
    with pytest.raises(measure.MeasureError):
        measure.sample(time, value, [5e-9, 12e-9])


def test_truncated_run_misses_bits():
    sent = [0, 1] * 100
    with pytest.raises(measure.MeasureError):
        measure.count_errors(sent[:120], sent, 0, 24, 150)


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.sample([0.0, 1.0, 0.5], [0.0, 1.0, 2.0], [0.2])
    with pytest.raises(measure.MeasureError):
        measure.sample([0.0, 1.0], [0.0, float("nan")], [0.2])


def test_raw_reader():
    data = spiceraw.read(CASES / "step-ascii-raw.txt")
    assert data["v(pad)"] == pytest.approx([0.54, 0.54, 1.35, 1.35])
    assert data["i(vvdd)"][2] == pytest.approx(-2e-3)


def test_truncated_raw_fails(tmp_path):
    text = (CASES / "step-ascii-raw.txt").read_text().splitlines()
    short = tmp_path / "short.raw"
    short.write_text("\n".join(text[:-4]) + "\n")
    with pytest.raises(spiceraw.RawError):
        spiceraw.read(short)


def test_truncated_binary_raw_fails(tmp_path):
    header = ("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 10\nVariables:\n\t0\ttime\ttime\n\t1\tv(pad)\tvoltage\nBinary:\n")
    path = tmp_path / "cut.raw"
    path.write_bytes(header.encode() + np.arange(12, dtype="<f8").tobytes())
    with pytest.raises(spiceraw.RawError):
        spiceraw.read(path)


def test_duty_of_a_known_clock():
    rises = np.arange(10) * 1250e-12
    falls = rises + 0.4 * 1250e-12
    assert measure.duty(rises, falls, 1250e-12) == pytest.approx(0.4)
    assert measure.duty(rises, falls[::-1], 1250e-12) == pytest.approx(0.4)
    with pytest.raises(measure.MeasureError):
        measure.duty(rises[:1], falls[:1], 1250e-12)
