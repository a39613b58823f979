"""Trim bench measurement code: crossings, trip points and waveform checks."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim  # noqa: E402


def test_zero_crossing_known_answer():
    x = np.linspace(-0.05, 0.05, 201)
    assert trim.zero_crossing(x, 2.0 * (x - 0.0131)) == pytest.approx(0.0131, abs=1e-6)
    assert trim.zero_crossing(x, -3.0 * (x + 0.0207)) == pytest.approx(-0.0207, abs=1e-6)


def test_zero_crossing_needs_exactly_one():
    x = np.linspace(-1, 1, 101)
    with pytest.raises(trim.TrimError):
        trim.zero_crossing(x, x * x - 0.25)
    with pytest.raises(trim.TrimError):
        trim.zero_crossing(x, x + 5)


def test_ramp_trip_rising_and_falling():
    values = np.arange(10) * 0.001
    ones = values > 0.0043
    assert trim.step_trip(values, ones, rising=True) == pytest.approx(0.0045)
    # a falling sweep gives the same trip, not one step off
    falling = values[::-1]
    assert trim.step_trip(falling, falling > 0.0043, rising=False) == pytest.approx(0.0045)


def test_ramp_trip_rejects_window_miss_and_dither():
    values = np.arange(8) * 0.001
    with pytest.raises(trim.TrimError):
        trim.step_trip(values, np.ones(8, bool), rising=True)
    with pytest.raises(trim.TrimError):
        trim.step_trip(values, np.zeros(8, bool), rising=True)
    with pytest.raises(trim.TrimError):
        trim.step_trip(values, np.array([0, 0, 0, 1, 0, 1, 1, 1], bool), rising=True)


def test_toggle_levels_mirror_the_ramp():
    values = trim.cycle_values(0.010, 0.006, 7, toggle=True)
    ramp = trim.cycle_values(0.010, 0.006, 7, toggle=False)
    assert ramp[0] == pytest.approx(0.004) and ramp[-1] == pytest.approx(0.016)
    assert np.allclose(values[0::2], ramp[0::2])
    assert np.allclose(values[1::2], 0.020 - ramp[1::2])
    # the data toggles on both sides of the centre
    assert np.all(np.sign(values[:3] - 0.010) == [-1, 1, -1])


def test_hysteresis_shows_in_toggle_trips():
    # a unit whose trip is 2 mV higher after a 1 than after a 0
    centre, window, cycles = 0.0, 0.006, 18
    values = trim.cycle_values(centre, window, cycles, toggle=True)
    ones, last = [], False
    for value in values:
        last = value > (0.001 if last else -0.001)
        ones.append(last)
    ones = np.array(ones)
    after1 = trim.step_trip(values[0::2], ones[0::2], rising=True)
    after0 = trim.step_trip(values[1::2], ones[1::2], rising=False)
    assert after1 - after0 == pytest.approx(0.002, abs=0.0008)


def test_load_rejects_missing_short_and_garbled(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.load(tmp_path / "none.dat", 2, "time", 1e-9)
    short = tmp_path / "short.dat"
    np.savetxt(short, np.column_stack([np.linspace(0, 5e-10, 20)] * 4))
    with pytest.raises(trim.TrimError):
        trim.load(short, 2, "time", 1e-9)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 0 1\n1e-9 x 1e-9 1\n")
    with pytest.raises(trim.TrimError):
        trim.load(garbled, 2, "time", 1e-9)
    wrong = tmp_path / "wrong.dat"
    np.savetxt(wrong, np.column_stack([np.linspace(0, 1e-9, 20)] * 6))
    with pytest.raises(trim.TrimError):
        trim.load(wrong, 2, "time", 1e-9)


def test_step_trip_one_undecided_cycle_at_the_trip():
    values = np.linspace(0.0, 0.007, 8)
    ones = np.array([0, 0, 0, 0, 0, 1, 1, 1], bool)
    settled = np.array([1, 1, 1, 1, 0, 1, 1, 1], bool)
    assert trim.step_trip(values, ones, True, settled) == pytest.approx(0.004)
    falling = values[::-1]
    assert trim.step_trip(falling, ones[::-1], False, settled[::-1]) == pytest.approx(0.004)


def test_step_trip_refuses_undecided_cycles_elsewhere():
    values = np.linspace(0.0, 0.007, 8)
    ones = np.array([0, 0, 0, 0, 0, 1, 1, 1], bool)
    with pytest.raises(trim.TrimError):
        trim.step_trip(values, ones, True, np.array([1, 0, 1, 1, 1, 1, 1, 1], bool))
    with pytest.raises(trim.TrimError):
        trim.step_trip(values, ones, True, np.array([1, 1, 1, 0, 0, 1, 1, 1], bool))
    with pytest.raises(trim.TrimError):
        trim.step_trip(values, ones, True, np.array([1, 1, 1, 1, 1, 1, 0, 1], bool))
