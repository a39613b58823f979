"""Trim deck's wide search: window misses and the bounded steps toward a missed trip."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim  # noqa: E402

WINDOW = trim.WIDE_WINDOW


def fake_units(trips, calls):
    """A ramp pass over units that decide 1 above their own trip point."""
    def ramp(attempt, centres):
        calls.append((attempt, dict(centres)))
        result = {}
        for code, centre in centres.items():
            values = trim.cycle_values(centre, WINDOW, trim.CYCLES, False)
            ones = values > trips[code]
            result[code] = (values, ones, np.ones(len(values), bool))
        return result
    return ramp


def test_window_miss_sides():
    values = np.linspace(0.0, 0.007, 8)
    settled = np.ones(8, bool)
    assert trim.window_miss(values, np.ones(8, bool), settled) == -1
    assert trim.window_miss(values, np.zeros(8, bool), settled) == +1
    assert trim.window_miss(values, values > 0.0035, settled) == 0
    # a falling ramp that decides all 0 still has its trip above the window
    assert trim.window_miss(values[::-1], np.zeros(8, bool), settled) == +1


def test_window_miss_undecided_end():
    values = np.linspace(0.0, 0.007, 8)
    near_low = np.array([0, 1, 1, 1, 1, 1, 1, 1], bool)
    near_high = near_low[::-1]
    # all decided 1, the lowest level undecided: the trip lies just below the window
    assert trim.window_miss(values, np.ones(8, bool), near_low) == -1
    # the undecided cycle at the far end from the trip is no clean miss
    assert trim.window_miss(values, np.ones(8, bool), near_high) == 0
    assert trim.window_miss(values, np.zeros(8, bool), near_high) == +1
    two = np.array([0, 1, 1, 1, 1, 1, 1, 0], bool)
    assert trim.window_miss(values, np.ones(8, bool), two) == 0


def test_step_trip_reports_the_side():
    values = np.linspace(0.0, 0.007, 8)
    with pytest.raises(trim.WindowMiss) as below:
        trim.step_trip(values, np.ones(8, bool), rising=True)
    assert below.value.side == -1
    with pytest.raises(trim.WindowMiss) as above:
        trim.step_trip(values, np.zeros(8, bool), rising=True)
    assert above.value.side == +1


def test_search_finds_trip_in_first_window():
    calls = []
    found = trim.window_search({0: 0.010}, WINDOW, fake_units({0: 0.0213}, calls))
    step = 2 * WINDOW / (trim.CYCLES - 1)
    assert found[0] == pytest.approx(0.0213, abs=step / 2 + 1e-12)
    assert len(calls) == 1


@pytest.mark.parametrize("offset, passes", [(0.15, 3), (-0.15, 3), (0.05, 2), (-0.21, 4)])
def test_search_steps_toward_a_missed_trip(offset, passes):
    calls = []
    found = trim.window_search({32: 0.0}, WINDOW, fake_units({32: offset}, calls))
    step = 2 * WINDOW / (trim.CYCLES - 1)
    assert found[32] == pytest.approx(offset, abs=step / 2 + 1e-12)
    assert len(calls) == passes
    # every step moves 1.5 half-widths toward the trip
    centres = [call[1][32] for call in calls]
    assert np.allclose(np.diff(centres), np.sign(offset) * trim.WIDE_SHIFT * WINDOW)


def test_search_reruns_only_the_missed_codes():
    calls = []
    trips = {0: 0.081, 32: 0.004, 63: -0.25}
    found = trim.window_search({0: 0.076, 32: 0.0, 63: -0.073}, WINDOW, fake_units(trips, calls))
    assert set(found) == {0, 32, 63}
    assert [sorted(call[1]) for call in calls] == [[0, 32, 63], [63], [63], [63]]


def test_search_gives_up_after_its_passes():
    calls = []
    with pytest.raises(trim.TrimError, match="no trip in 4 windows"):
        trim.window_search({0: 0.0}, WINDOW, fake_units({0: 0.5}, calls))
    assert len(calls) == trim.WIDE_PASSES


def test_search_fails_at_once_on_dither():
    def ramp(attempt, centres):
        values = trim.cycle_values(0.0, WINDOW, trim.CYCLES, False)
        ones = np.zeros(trim.CYCLES, bool)
        ones[[6, 9, 10, 11, 12, 13, 14, 15, 16, 17]] = True
        return {0: (values, ones, np.ones(trim.CYCLES, bool))}
    with pytest.raises(trim.TrimError, match="flip more than once"):
        trim.window_search({0: 0.0}, WINDOW, ramp)


def test_search_refuses_a_pass_that_lost_a_code():
    def ramp(attempt, centres):
        return {}
    with pytest.raises(trim.TrimError, match="ran codes"):
        trim.window_search({0: 0.0}, WINDOW, ramp)


def write_timed(path, units, vdd=1.8, step=10e-12):
    """A timed-deck record: clock and the outputs of each unit, whose decision in cycle k is
    units[i][k] (1, 0, 'u' for both outputs high, 'b' for both still low at the read-out)."""
    stop = trim.LEAD + (trim.CYCLES + 0.5) * trim.PERIOD
    time = np.arange(0.0, stop + step, step)
    phase = (time - trim.PERIOD / 2) % trim.PERIOD
    clock = np.where((time >= trim.PERIOD / 2) & (phase < trim.PERIOD / 2), vdd, 0.0)
    columns = [time, clock]
    for decisions in units:
        outp = np.full_like(time, vdd)
        outn = np.full_like(time, vdd)
        for k, decision in enumerate(decisions):
            edge = trim.LEAD + trim.PERIOD / 2 + k * trim.PERIOD
            high = (time > edge + 0.1e-9) & (time < edge + trim.PERIOD / 2)
            if decision in (1, "b"):
                outp[high] = 0.0
            if decision in (0, "b"):
                outn[high] = 0.0
        columns += [time, outp, time, outn]
    np.savetxt(path, np.column_stack(columns))
    return stop


def test_decisions_known_answer(tmp_path):
    ramp = [0] * 9 + [1] * 9
    slow = [0] * 8 + ["b"] + [1] * 9
    path = tmp_path / "timed.dat"
    stop = write_timed(path, [ramp, slow])
    values = trim.cycle_values(0.0, trim.WINDOW, trim.CYCLES, False)
    plan = [(0, "ramp", values), (32, "ramp", values)]
    (_, _, _, ones, settled), (_, _, _, slow_ones, slow_settled) = trim.decisions(path, plan, stop)
    assert list(ones) == [bool(v) for v in ramp] and settled.all()
    # both outputs still low at the read-out is an undecided cycle, not a 1
    assert not slow_settled[8] and np.count_nonzero(~slow_settled) == 1
    assert not slow_ones[8] and slow_ones[9:].all()
    step = 2 * trim.WINDOW / (trim.CYCLES - 1)
    assert trim.step_trip(values, ones, True, settled) == pytest.approx(values[8] + step / 2)
    assert trim.step_trip(values, slow_ones, True, slow_settled) == pytest.approx(values[8])


def test_decisions_refuse_a_short_or_wrong_record(tmp_path):
    path = tmp_path / "timed.dat"
    stop = write_timed(path, [[0] * trim.CYCLES])
    values = trim.cycle_values(0.0, trim.WINDOW, trim.CYCLES, False)
    with pytest.raises(trim.TrimError):
        trim.decisions(path, [(0, "ramp", values), (32, "ramp", values)], stop)
    with pytest.raises(trim.TrimError):
        trim.decisions(path, [(0, "ramp", values)], stop + trim.PERIOD)
    with pytest.raises(trim.TrimError):
        trim.decisions(tmp_path / "none.dat", [(0, "ramp", values)], stop)


class HystereticUnit:
    """Decides 1 above after0 following a 0, above after1 following a 1, and above first in
    the cycle with no decision before it."""

    def __init__(self, first, after0, after1):
        self.first, self.after0, self.after1 = first, after0, after1

    def ramp(self, values):
        ones, last = [], None
        for value in values:
            trip = self.first if last is None else (self.after1 if last else self.after0)
            last = bool(value > trip)
            ones.append(last)
        return np.array(ones), np.ones(len(values), bool)


def fake_decks(monkeypatch, units):
    def ramp_runs(folder, common, centres, window, level):
        return {code: (values, *units[code].ramp(values)) for code, centre in centres.items()
                for values in [trim.cycle_values(centre, window, trim.CYCLES, False)]}

    def wide_trips(folder, common, centres, level):
        def ramp(attempt, pending):
            return ramp_runs(folder, common, pending, trim.WIDE_WINDOW, level)
        return trim.window_search(centres, trim.WIDE_WINDOW, ramp)

    monkeypatch.setattr(trim, "ramp_runs", ramp_runs)
    monkeypatch.setattr(trim, "wide_trips", wide_trips)


def test_ramp_search_narrow_hit_is_not_coarse(monkeypatch):
    fake_decks(monkeypatch, {0: HystereticUnit(0.0805, 0.0805, 0.0805)})
    trips, coarse = trim.ramp_search(Path("unused"), "", {0: 0.0761}, trim.LEVEL)
    step = 2 * trim.WINDOW / (trim.CYCLES - 1)
    assert trips[0] == pytest.approx(0.0805, abs=step / 2)
    assert coarse == []


def test_ramp_search_keeps_the_wide_trip_of_a_hysteretic_unit(monkeypatch):
    # the summer load fault at ss: static 223 mV, ramp trip after 0s near 292 mV, a first
    # decision that trips 8 mV lower and a unit that holds a 1 down to 280 mV
    unit = HystereticUnit(0.284, 0.292, 0.280)
    fake_decks(monkeypatch, {0: unit, 32: HystereticUnit(0.125, 0.125, 0.125)})
    trips, coarse = trim.ramp_search(Path("unused"), "", {0: 0.223, 32: 0.093}, trim.LEVEL)
    wide_step = 2 * trim.WIDE_WINDOW / (trim.CYCLES - 1)
    narrow_step = 2 * trim.WINDOW / (trim.CYCLES - 1)
    assert coarse == [0]
    assert trips[0] == pytest.approx(0.292, abs=wide_step / 2)
    assert trips[32] == pytest.approx(0.125, abs=narrow_step / 2)


def toggle_run(code, centre, offset):
    """Decisions of a toggling unit whose trip lies offset from the ramp trip, both directions."""
    values = trim.cycle_values(centre, trim.WINDOW, trim.CYCLES, True)
    return (code, "toggle", values, values > centre + offset, np.ones(trim.CYCLES, bool))


def trim_with_toggles(monkeypatch, runs=None, broken=False):
    trips = {"static": {0: 0.076, 31: 0.0025, 32: 0.0, 63: -0.073},
             "ramp": {0: 0.0807, 32: 0.0049, 63: -0.0689}, "coarse": []}
    monkeypatch.setattr(trim, "common_text", lambda *args: "")
    monkeypatch.setattr(trim, "timed_deck", lambda *args: ([], 0.0))

    def decisions(path, plan, stop):
        if broken:
            raise trim.TrimError("short or garbled waveform")
        return runs
    monkeypatch.setattr(trim, "decisions", decisions)
    return trim.trim_figures("header", "netlist", Path("unused"), trips)


def test_trim_figures_with_toggles(monkeypatch):
    runs = [toggle_run(code, centre, 0.0) for code, centre in
            ((0, 0.0807), (32, 0.0049), (63, -0.0689))]
    figures = trim_with_toggles(monkeypatch, runs)
    assert figures["toggle_error"] is None
    assert figures["range_low_mv"] == pytest.approx(75.8) and figures["range_mv"] == pytest.approx(73.8)
    assert figures["lsb_mv"][0] == pytest.approx((80.7 + 68.9) / 63)
    step = 1e3 * 2 * trim.WINDOW / (trim.CYCLES - 1)
    assert all(value <= step for value in figures["toggle_vs_ramp_mv"].values())


def test_toggles_beyond_the_window_are_left_out(monkeypatch):
    runs = [toggle_run(0, 0.0807, -0.010), toggle_run(32, 0.0049, 0.0), toggle_run(63, -0.0689, 0.0)]
    figures = trim_with_toggles(monkeypatch, runs)
    assert "code 0 toggle" in figures["toggle_error"]
    assert figures["toggle_vs_ramp_mv"] == {} and figures["trip_after1_mv"] == {}
    assert figures["range_mv"] == pytest.approx(73.8)


def test_a_broken_toggle_deck_still_fails(monkeypatch):
    with pytest.raises(trim.TrimError, match="garbled"):
        trim_with_toggles(monkeypatch, broken=True)


@pytest.mark.parametrize("centres_only, codes, step", [
    (True, [0, 32, 63], trim.CENTRE_STEP), (False, [0, 31, 32, 63], trim.SWEEP_STEP)])
def test_static_sweep_for_centres_or_figures(monkeypatch, centres_only, codes, step):
    swept = {}

    def static_trips(folder, common, codes, level, step=trim.SWEEP_STEP):
        swept.update(codes=list(codes), step=step)
        return {code: 0.001 * (32 - code) for code in codes}
    monkeypatch.setattr(trim, "static_trips", static_trips)
    monkeypatch.setattr(trim, "ramp_search", lambda folder, common, centres, level: (centres, []))
    static, ramp, _ = trim.static_and_ramp(Path("unused"), "", trim.TIMED_CODES, trim.LEVEL,
                                           centres_only)
    assert swept == {"codes": codes, "step": step}
    assert ramp == {0: 0.032, 32: 0.0, 63: -0.031}
