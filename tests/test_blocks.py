import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import pulses  # noqa: E402
import summer  # noqa: E402
import sweeps  # noqa: E402
import weights  # noqa: E402
from setup import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def thresholds(pu_step, pd_step, pu_zero=0.0, base=0.94):
    """Thresholds of a unit whose weights rise by pu_step and pd_step volts a code."""
    codes = np.arange(16)
    return {1: list(base + pu_zero + pu_step * codes), 0: list(base - pd_step * codes)}


# threshold at the summer's zero crossing

def test_crossing_of_hand_sweep():
    x, y = sweeps.read_columns(CASES / "blocks_sweep.txt", 2)
    assert sweeps.zero_crossing(x, y) == pytest.approx(0.95, abs=1e-9)
    assert sweeps.slope_at(x, y, 0.95) == pytest.approx(2.0, rel=1e-6)


def test_crossing_falling_and_between_points():
    x = np.linspace(0.90, 1.00, 51)
    assert sweeps.zero_crossing(x, -3.0 * (x - 0.9431)) == pytest.approx(0.9431, abs=1e-9)
    assert sweeps.zero_crossing(x, 0.5 * (x - 0.9431)) == pytest.approx(0.9431, abs=1e-9)


def test_crossing_missing_fails():
    x = np.linspace(0.90, 1.00, 51)
    with pytest.raises(BenchError):
        sweeps.zero_crossing(x, x - 1.2)


def test_crossing_garbled_fails():
    x = np.linspace(0.90, 1.00, 51)
    y = x - 0.95
    with pytest.raises(BenchError):
        sweeps.zero_crossing(x[::-1], y)
    y[10] = np.nan
    with pytest.raises(BenchError):
        sweeps.zero_crossing(x, y)
    with pytest.raises(BenchError):
        sweeps.zero_crossing(x, y[:-1])


def test_garbled_and_missing_sweep_files_fail():
    with pytest.raises(BenchError):
        sweeps.read_columns(CASES / "blocks_sweep_garbled.txt", 2)
    with pytest.raises(BenchError):
        sweeps.read_columns(CASES / "no_such_sweep.txt", 2)


# weight tables and their figures

def test_weight_tables_known_answer():
    pu, pd = weights.weight_tables(thresholds(0.0088, 0.0090, pu_zero=0.001))
    assert pu == pytest.approx([1.0 + 8.8 * c for c in range(16)], abs=1e-6)
    assert pd == pytest.approx([9.0 * c for c in range(16)], abs=1e-6)
    figures = weights.weight_figures(pu, pd)
    assert figures["w_zero_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["w_full_mv"] == pytest.approx(1.0 + 8.8 * 15, abs=1e-6)
    assert figures["w_step_min_mv"] == pytest.approx(8.8, abs=1e-6)
    assert figures["w_step_max_mv"] == pytest.approx(9.0, abs=1e-6)


def test_crossed_selects_give_falling_pull_up_table():
    table = thresholds(0.0088, 0.0088)
    crossed = {1: table[0], 0: table[0]}
    pu, _ = weights.weight_tables(crossed)
    assert pu[15] == pytest.approx(-8.8 * 15, abs=1e-6)
    assert weights.weight_figures(*weights.weight_tables(crossed))["w_step_min_mv"] < 0


@pytest.mark.parametrize("swap", [False, True])
def test_worst_picks_in_both_orders(swap):
    pu = [3.0 + 9.0 * c for c in range(16)]
    pd = [-1.0 + 8.5 * c for c in range(16)]
    pu[9] += 2.5
    if swap:
        pu, pd = pd, pu
    figures = weights.weight_figures(pu, pd)
    assert figures["w_zero_mv"] == pytest.approx(3.0)
    assert figures["w_full_mv"] == pytest.approx(-1.0 + 8.5 * 15)
    assert figures["w_step_min_mv"] == pytest.approx(6.5)
    assert figures["w_step_max_mv"] == pytest.approx(11.5)


def test_short_or_missing_table_fails():
    table = thresholds(0.0088, 0.0088)
    with pytest.raises(BenchError):
        weights.weight_tables({1: table[1][:15], 0: table[0]})
    with pytest.raises(BenchError):
        weights.weight_tables({1: table[1]})
    with pytest.raises(BenchError):
        weights.weight_figures(list(range(15)), list(range(16)))


# summer and line time constants

def test_step_tau_of_single_pole():
    time = np.arange(0, 1.2e-9, 1e-12)
    start, tau = 200e-12, 30e-12
    value = np.where(time < start, 0.0, 0.02 * (1 - np.exp(-(time - start) / tau)))
    assert summer.step_tau(time, value, start) == pytest.approx(tau, rel=0.01)
    assert summer.step_tau(time, -value, start) == pytest.approx(tau, rel=0.01)


def test_line_tau_of_kicked_tail():
    time = np.arange(0, 80e-9, 50e-12)
    start, tau, final = 1e-9, 12e-9, 0.932
    after = np.clip(time - start, 0, None)
    kick = 0.004 * np.exp(-after / 0.8e-9) * (time > start)
    value = final + 0.0088 * np.exp(-after / tau) - kick
    assert weights.line_tau(time, value, start, final) == pytest.approx(tau, rel=0.03)
    rising = final - 0.0088 * np.exp(-after / tau) + kick
    assert weights.line_tau(time, rising, start, final) == pytest.approx(tau, rel=0.03)


def test_truncated_steps_fail():
    time = np.arange(0, 0.4e-9, 1e-12)
    with pytest.raises(BenchError):
        summer.step_tau(time, np.where(time < 200e-12, 0.0, 0.01), 200e-12)
    time = np.arange(0, 12e-9, 50e-12)
    with pytest.raises(BenchError):
        weights.line_tau(time, np.where(time < 1e-9, 0.94, 0.93), 1e-9, 0.93)


# training error against the optimum

@pytest.mark.parametrize("swap", [False, True])
def test_training_error_both_orders(swap):
    trained, optimum = {"w_pu": 6, "w_pd": 9}, {"w_pu": 7, "w_pd": 12}
    if swap:
        trained, optimum = {"w_pu": 9, "w_pd": 6}, {"w_pu": 12, "w_pd": 7}
    assert blocks.training_error(trained, optimum) == 3


def test_training_error_garbled_fails():
    with pytest.raises(BenchError):
        blocks.training_error({"w_pu": 6}, {"w_pu": 7, "w_pd": 12})
    with pytest.raises(BenchError):
        blocks.training_error({"w_pu": 6, "w_pd": 16}, {"w_pu": 7, "w_pd": 12})
    with pytest.raises(BenchError):
        blocks.training_error({"w_pu": 6.0, "w_pd": 9}, {"w_pu": 7, "w_pd": 12})


# cursors of a single-bit response

def test_cursors_of_a_ramp():
    response = np.arange(0, 3000) * pulses.STEP
    values = pulses.cursors(response, 100e-12)
    assert values == pytest.approx([100e-12, 725e-12, 1350e-12], rel=1e-9)
    with pytest.raises(BenchError):
        pulses.cursors(response[:200], 100e-12)


# pulse run

def test_truncated_or_garbled_pulse_run_fails():
    stop = pulses.launch(5 * pulses.RUN)
    time = np.linspace(0, stop, 2000)
    with pytest.raises(BenchError):
        pulses.analyse_pulses({"time": time, "v(pad)": np.full_like(time, 0.9)})
    with pytest.raises(BenchError):
        pulses.analyse_pulses({"time": time})


# the weights bench

class FakeSetup:
    corner = "tt"
    vdd = 1.8
    vddq = 1.35

    def includes(self, parts=None):
        return ".include header.spice"


def test_weights_bench_is_a_mode_of_rx():
    import rx
    assert rx.MODES["weights"] == ("weights", [])


def test_ladder_deck_settles_the_line_only_when_asked():
    settled = weights.ladder_deck(FakeSetup(), Path("run")).splitlines()
    plain = weights.ladder_deck(FakeSetup(), Path("run"), settle=False).splitlines()
    assert any(line.startswith("tran ") for line in settled)
    assert not any(line.startswith("tran ") for line in plain)
    assert sum(line == "op" for line in plain) == 16
    assert ".options klu itl1=400" in plain
