"""Loop bench measurement code on synthetic two-unit waveforms with a known settling time."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

VDD = 1.8
VDDQ = 1.35
START = 200e-12
TAU = 40e-12
GAIN = 2.0


def ramp_edge(time, at, width, low, high):
    return low + (high - low) * np.clip((time - at) / width, 0, 1)


def write_waves(folder, decisions, tau_hi=TAU, tau_lo=TAU, overlap=False, residue=0.0):
    """Clock edges at P/2 + n P; the select of cycle n falls 150 ps later, vth moves from 200 ps."""
    period = loop.PERIOD
    time = np.arange(0, loop.CYCLES * period + period / 2 + 1e-12, 1e-12)
    ckk = np.zeros_like(time)
    opk = np.full_like(time, VDD)
    onk = np.full_like(time, VDD)
    vth = np.full_like(time, loop.TAP_REF * VDDQ)
    hi_on = np.zeros_like(time)
    lo_on = np.zeros_like(time)
    summer_k = np.zeros_like(time)
    ref = loop.TAP_REF * VDDQ
    start = ref
    for n in range(loop.CYCLES + 1):
        edge = period / 2 + n * period
        high = (time >= edge) & (time < edge + period / 2)
        ckk = np.maximum(ckk, ramp_edge(time, edge - 25e-12, 50e-12, 0, VDD)
                         * (time < edge + period / 2 - 25e-12))
        ckk = np.where((time >= edge + period / 2 - 25e-12) & (time < edge + period / 2 + 25e-12),
                       np.maximum(ckk, VDD - ramp_edge(time, edge + period / 2 - 25e-12, 50e-12, 0, VDD)),
                       ckk)
        one = decisions[n % len(decisions)]
        summer_k = np.where((time >= edge - period / 2) & (time < edge + period / 2),
                            0.02 if one else -0.02, summer_k)
        select = ramp_edge(time, edge + 140e-12, 20e-12, VDD, 0) * high + VDD * ~high
        if one:
            opk = np.where(high, select, opk)
            hi_on = np.where(high & (time > edge + 160e-12), VDD, hi_on)
            if overlap:
                lo_on = np.where(high & (time > edge + 160e-12) & (time < edge + 220e-12), VDD, lo_on)
            target, tau = loop.TAP_HI * VDDQ, tau_hi
        else:
            onk = np.where(high, select, onk)
            lo_on = np.where(high & (time > edge + 160e-12), VDD, lo_on)
            target, tau = loop.TAP_LO * VDDQ, tau_lo
        settle = high & (time >= edge + START)
        vth = np.where(settle, target + (start - target) * np.exp(-(time - edge - START) / tau), vth)
        # a mux that does not finish its reset keeps part of this weight into the next cycle
        start = ref + residue * (target - ref)
        held = (time >= edge + period / 2) & (time < edge + period + START)
        vth = np.where(held, start, vth)
    summer_n = -GAIN * (vth - loop.TAP_REF * VDDQ)
    ref_on = np.where((hi_on > 0) | (lo_on > 0), 0.0, VDD)
    waves = {"ckk": ckk, "ckn": np.roll(ckk, 1100), "kp": 1.4 + summer_k / 2,
             "kn": 1.4 - summer_k / 2, "np": 1.4 + summer_n / 2, "nn": 1.4 - summer_n / 2,
             "hi_on": hi_on, "lo_on": lo_on, "ref_on": ref_on, "ref_pg": VDD - ref_on,
             "v_ref": np.full_like(time, loop.TAP_REF * VDDQ),
             "v_hi": np.full_like(time, loop.TAP_HI * VDDQ),
             "v_lo": np.full_like(time, loop.TAP_LO * VDDQ),
             "opk": opk, "onk": onk, "vth": vth, "hi_pg": VDD - hi_on}
    columns = []
    for name in loop.WAVES:
        columns += [time, waves[name]]
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "loop.dat", np.column_stack(columns))


def test_known_settling_time(tmp_path):
    write_waves(tmp_path, [True, False])
    figures = loop.analyse(tmp_path, VDD, VDDQ)
    expected = 1e12 * (START + TAU * np.log(1 / loop.SETTLE))
    assert figures["loop_ps"] == pytest.approx(expected, abs=3)
    assert figures["mux_switches"] >= 3
    assert figures["select_overlap_ps"] == 0


def test_worst_direction_in_both_orders(tmp_path):
    write_waves(tmp_path / "slow_hi", [True, False], tau_hi=2 * TAU)
    write_waves(tmp_path / "slow_lo", [True, False], tau_lo=2 * TAU)
    slow_hi = loop.analyse(tmp_path / "slow_hi", VDD, VDDQ)
    slow_lo = loop.analyse(tmp_path / "slow_lo", VDD, VDDQ)
    slow = 1e12 * (START + 2 * TAU * np.log(1 / loop.SETTLE))
    fast = 1e12 * (START + TAU * np.log(1 / loop.SETTLE))
    assert slow_hi["loop_ps"] == pytest.approx(slow, abs=3)
    assert slow_lo["loop_ps"] == pytest.approx(slow, abs=3)
    # vth rising is the summer falling
    assert slow_hi["loop_fall_ps"] == pytest.approx(slow, abs=3)
    assert slow_hi["loop_rise_ps"] == pytest.approx(fast, abs=3)
    assert slow_lo["loop_rise_ps"] == pytest.approx(slow, abs=3)


def test_unfinished_reset_does_not_widen_the_tolerance(tmp_path):
    # half the weight left over: the step from it is 1.5 weights, the tolerance stays 5 %
    # of one weight, so the settling takes tau ln(30) instead of tau ln(20)
    write_waves(tmp_path, [True, False], residue=0.5)
    figures = loop.analyse(tmp_path, VDD, VDDQ)
    assert figures["loop_ps"] == pytest.approx(1e12 * (START + TAU * np.log(30)), abs=3)
    assert figures["reset_residue_mv"] == pytest.approx(
        500 * (loop.TAP_HI - loop.TAP_REF) * VDDQ, rel=0.02)


def test_mux_that_holds_its_weight_fails(tmp_path):
    write_waves(tmp_path, [True, True, False])
    with pytest.raises(loop.LoopError):
        loop.analyse(tmp_path, VDD, VDDQ)


def test_overlap_of_weight_switches_is_counted(tmp_path):
    write_waves(tmp_path, [True, False], overlap=True)
    figures = loop.analyse(tmp_path, VDD, VDDQ)
    assert figures["select_overlap_ps"] > 50


def test_missing_and_short_waveforms_fail(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.analyse(tmp_path, VDD, VDDQ)
    np.savetxt(tmp_path / "loop.dat", np.zeros((10, 2 * len(loop.WAVES))))
    with pytest.raises(loop.LoopError):
        loop.analyse(tmp_path, VDD, VDDQ)


def test_overdrive_follows_the_gain(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.loop_figures(tmp_path / "h", tmp_path / "n", tmp_path, VDD, VDDQ, 4.5)
    with pytest.raises(loop.LoopError):
        loop.loop_figures(tmp_path / "h", tmp_path / "n", tmp_path, VDD, VDDQ, 0.1)
