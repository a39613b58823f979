import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import offset  # noqa: E402

CASES = ROOT / "tests" / "cases"


class FakeUnits:
    """Four units with known cal offsets (mV at code 32, step per code) and trip points (mV)."""

    def __init__(self, cal_mv, step_mv, trips_mv, level_shift_mv=None):
        self.cal = cal_mv
        self.step = step_mv
        self.trips = trips_mv
        self.shift = level_shift_mv or {}
        self.code = [offset.TRIM_START] * offset.UNITS
        self.cal_on = [True] * offset.UNITS
        self.x = [0.0] * offset.UNITS
        self.previous = [0] * offset.UNITS
        self.level_commands = []

    def apply(self, command):
        words = command.split()
        name, value = words[1], float(words[-1])
        if name.startswith("vt"):
            unit, bit = map(int, name[2:].split("_"))
            self.code[unit] = self.code[unit] & ~(1 << bit) | (int(value > 0.9) << bit)
        elif name.startswith("vcal"):
            self.cal_on[int(name[4:])] = value > 0.9
        elif name.startswith("vx"):
            self.x[int(name[2:])] = value
        elif name == "vlevel":
            self.level_commands.append(value)

    def decide(self, unit, segment):
        if self.cal_on[unit]:
            decision = self.cal[unit] + (self.code[unit] - 32) * self.step[unit] > 0
        else:
            trip = self.trips[unit][self.previous[unit]] + self.shift.get(segment, 0.0)
            decision = 1e3 * self.x[unit] > trip
        self.previous[unit] = int(decision)
        return int(decision)


def run_fake(units, levels, settle=1, count=1, on_command=None):
    """The bench's schedule on fake units: each read takes the decision at its unit's last edge."""
    sequence = offset.Sequence(1.8, 1.35, levels, settle, count)
    for command in sequence.start_commands():
        units.apply(command)
    for cycle in range(600):
        for unit in range(offset.UNITS):
            now = offset.edge_time(unit, cycle) + offset.READ_DELAY
            segment = sequence.segment
            decision = units.decide(unit, segment)
            for command in sequence.pause(now) + sequence.step(unit, cycle, decision, now):
                units.apply(command)
                if on_command:
                    on_command(segment, now, command)
            if sequence.finished:
                return sequence
    raise AssertionError("the fake run did not finish")


# trim search

@pytest.mark.parametrize("cal_mv, expected", [(5.0, 29), (-20.0, 42), (0.5, 31), (-0.5, 32)])
def test_trim_search_finds_the_flip(cal_mv, expected):
    search = offset.TrimSearch(settle=0, count=1)
    code = search.code
    while not search.done:
        code = search.observe(int(cal_mv + (code - 32) * 2.0 > 0))
    # the code kept decides 0 and the next one up decides 1
    assert search.code == expected
    assert [code for code, _ in search.history[:2]] == [0, 63]


def test_trim_search_either_polarity():
    # a unit whose decisions fall with the code still lands next to its flip
    search = offset.TrimSearch(settle=0, count=1)
    code = search.code
    while not search.done:
        code = search.observe(int(code < 23))
    assert search.code in (22, 23)
    assert search.low == 22 and search.high == 23


def test_trim_search_drops_a_decision_after_each_halving_only():
    # fourteen decisions: one at each end code, two at each of the six halvings
    search = offset.TrimSearch(settle=1, count=1)
    decisions = 0
    while not search.done:
        search.observe(int(search.code > 36))
        decisions += 1
    assert decisions == 14
    assert [code for code, _ in search.history] == [0, 63, 31, 47, 39, 35, 37, 36]
    assert search.code == 36


def test_trim_search_without_flip_fails():
    search = offset.TrimSearch(settle=0, count=1)
    search.observe(1)
    with pytest.raises(offset.OffsetError):
        search.observe(1)


def test_trim_search_picks_the_closer_share():
    search = offset.TrimSearch(settle=0, count=3)
    code = search.code
    while not search.done:
        # code 40 decides 1 twice in three, code 41 always 1, below 40 always 0
        ones = 3 if code > 40 else 2 if code == 40 else 0
        for decision in [1] * ones + [0] * (3 - ones):
            new = search.observe(decision)
        code = new
    assert (search.low, search.high) == (39, 40)
    assert search.code == 40


# trip search

@pytest.mark.parametrize("trip", [0.0073, -0.0121, 0.0302])
def test_trip_search_brackets(trip):
    search = offset.TripSearch(0.0, 0.004, 0.001)
    while not search.converged:
        search.observe(search.next_x, int(search.next_x > trip))
        assert search.tests < 20
    assert search.low < trip <= search.high
    assert search.high - search.low <= 0.001


# whole sequence on fake units

LEVELS = {"high_w15": 0.7975, "long_high": 0.92, "mid": 0.70}


def test_sequence_on_fake_units():
    trips = [(-3.0, -4.0), (2.0, 1.0), (10.0, -10.0), (0.3, 0.2)]
    shift = {"long_high": 5.0}
    units = FakeUnits([5.0, -20.0, 33.0, -1.0], [2.0] * 4, trips, shift)
    sequence = run_fake(units, LEVELS)
    assert sequence.codes() == [29, 42, 15, 32]

    # trip points from the tests alone, as the bench takes them from the waveforms
    measured = [(test, test.x) for test in sequence.tests]
    found = offset.trip_points(measured)
    for unit, (after0, after1) in enumerate(trips):
        for segment in LEVELS:
            extra = shift.get(segment, 0.0)
            assert 1e3 * found[(segment, unit, 0)][0] == pytest.approx(after0 + extra, abs=0.6)
            assert 1e3 * found[(segment, unit, 1)][0] == pytest.approx(after1 + extra, abs=0.6)

    result = offset.figures(found, sequence.codes(), [0.0] * 4, [0.0] * 4, list(LEVELS))
    # unit 2 after a 0 is the worst of the row levels, the long-run level is printed only
    assert result["residual_mv"] == pytest.approx(10.0, abs=0.6)
    assert result["residual_long_high_mv"] == pytest.approx(15.0, abs=0.6)
    assert result["hysteresis_mid_u2_mv"] == pytest.approx(20.0, abs=1.0)
    assert result["offset_mid_u0_mv"] == pytest.approx(-3.5, abs=0.6)


def test_level_move_lands_the_lines_and_waits_for_them():
    units = FakeUnits([5.0, -20.0, 33.0, -1.0], [2.0] * 4, [(3.0, 1.0)] * 4, {"high_w15": 4.0})
    levels = {"mid": offset.VREF_RESET, "high_w15": offset.VREF_RESET + offset.W15}
    log = []
    sequence = run_fake(units, levels, on_command=lambda *entry: log.append(entry))

    # mid is where the trim ran, so only the move to high_w15 drives the lines, from the pause
    # where mid ends to the next one
    moves = [(segment, now, float(command.split()[-1])) for segment, now, command in log
             if command.startswith("alter vlevel")]
    assert [segment for segment, _, _ in moves] == ["mid", "high_w15"]
    (_, start, boost), (_, land, target) = moves
    assert target == pytest.approx((offset.VREF_RESET + offset.W15) * 1.35)
    assert land == pytest.approx(start + 1.25e-9)

    # 450 ohm and 10 pF from the reset level, driven at the boost, reach the target at landing
    fade = np.exp(-1.25e-9 / 4.5e-9)
    landed = boost + (offset.VREF_RESET * 1.35 - boost) * fade
    assert landed == pytest.approx(target, abs=1e-9)
    assert boost > target + 0.4

    # high_w15 counts edges from 0.5 ns after the landing, mid none after the move started
    edges = {segment: [offset.edge_time(t.unit, t.cycle) for t in sequence.tests if t.segment == segment]
             for segment in levels}
    assert min(edges["high_w15"]) >= land + 0.5e-9
    assert min(edges["high_w15"]) < land + 0.5e-9 + offset.PERIOD
    assert max(edges["mid"]) < start

    # after cal each unit drops one decision
    for unit in range(offset.UNITS):
        last_trim = max(t.cycle for t in sequence.tests if t.unit == unit and t.segment == "trim")
        first_mid = min(t.cycle for t in sequence.tests if t.unit == unit and t.segment == "mid")
        assert first_mid - last_trim == 2
        assert last_trim == 13


def test_end_codes_need_room_to_the_ends():
    offset.check_end_margin([8, 55, 32, 40])
    for codes in ([7, 32, 32, 32], [32, 32, 32, 56]):
        with pytest.raises(offset.OffsetError):
            offset.check_end_margin(codes)


def test_searches_start_from_the_nearest_level_measured():
    levels = {"mid": offset.VREF_RESET, "long_high": 0.92, "low_w15": offset.VREF_RESET - offset.W15}
    units = FakeUnits([5.0, -20.0, 33.0, -1.0], [2.0] * 4, [(3.0, 1.0)] * 4, {"long_high": -12.0})
    sequence = run_fake(units, levels)
    for unit in range(offset.UNITS):
        first = next(t for t in sequence.tests if t.unit == unit and t.segment == "low_w15")
        # mid's trip points, not the long-run high level's 12 mV lower
        assert 1e3 * first.x == pytest.approx(2.0, abs=2.6)


def test_second_search_keeps_the_units_hysteresis():
    # trips 6 mV apart at both levels: each search at high_w15 starts within a millivolt of its
    # trip, the second one from its sibling's trip moved by the hysteresis found at mid
    levels = {"mid": offset.VREF_RESET, "high_w15": offset.VREF_RESET + offset.W15}
    units = FakeUnits([5.0, -20.0, 33.0, -1.0], [2.0] * 4, [(3.0, -3.0), (-3.0, 3.0)] * 2)
    sequence = run_fake(units, levels)
    for unit in range(offset.UNITS):
        trips = units.trips[unit]
        for previous in (0, 1):
            first = next(t for t in sequence.tests
                         if t.unit == unit and t.segment == "high_w15" and t.previous == previous)
            assert 1e3 * first.x == pytest.approx(trips[previous], abs=1.0)


def test_row_levels_alone_print_no_long_run_figures():
    trips = {(segment, unit, previous): (0.002, 0.0) for segment in offset.ROW_LEVELS
             for unit in range(4) for previous in (0, 1)}
    order = [name for name in offset.ORDER if name in offset.ROW_LEVELS]
    result = offset.figures(trips, [32] * 4, [0.0] * 4, [0.0] * 4, order)
    assert result["residual_mv"] == pytest.approx(2.0)
    assert not any("long" in name for name in result)


def test_figures_take_the_worst_in_both_orders():
    codes = [32] * 4
    cal = [0.0] * 4
    base = {(segment, unit, previous): (0.001, 0.0) for segment in ("mid", "high_w15")
            for unit in range(4) for previous in (0, 1)}
    for first, second in ((-0.008, 0.006), (0.006, -0.008)):
        trips = dict(base)
        trips[("mid", 1, 0)] = (first, 0.0)
        trips[("high_w15", 3, 1)] = (second, 0.0)
        result = offset.figures(trips, codes, cal, cal, ["high_w15", "mid"])
        assert result["residual_mv"] == pytest.approx(8.0)


def test_trip_points_need_both_decisions():
    test = offset.Test(0, "mid", 3, 0.002, 0, 1)
    with pytest.raises(offset.OffsetError):
        offset.trip_points([(test, 0.002)])


# waveforms

def synthetic_waves(trip=0.004):
    """Clocks, decisions and d of unit 0 whose trip lies at d - v_ref = trip."""
    time = np.arange(0, 12e-9, 5e-12)
    waves = {"time": time, **{name: np.zeros_like(time) for name in offset.WAVES}}
    waves["v(v_ref)"][:] = 0.945
    waves["v(op0)"][:] = 1.8
    waves["v(on0)"][:] = 1.8
    tests = []
    for cycle, x in enumerate((0.0, 0.008, 0.002, 0.006)):
        edge = offset.nominal_edge(0, cycle)
        high = (time >= edge) & (time < edge + 1.2e-9)
        waves["v(clk0)"][high] = 1.8
        waves["v(d0)"][(time >= edge - 1.2e-9) & (time < edge + 1.2e-9)] = 0.945 + x
        decision = int(x > trip)
        waves["v(op0)" if decision else "v(on0)"][high] = 0.0
        tests.append(offset.Test(0, "mid", cycle, x, 0, decision))
    return waves, tests


def test_measure_tests_on_a_known_waveform():
    waves, tests = synthetic_waves()
    measured = offset.measure_tests(waves, tests, 1.8)
    assert [round(x, 6) for _, x in measured] == [0.0, 0.008, 0.002, 0.006]
    trip, overlap = offset.trip_points(measured)[("mid", 0, 0)]
    assert trip == pytest.approx(0.004)
    assert overlap == 0.0


def test_measure_tests_take_a_balanced_samplers_decision_from_the_latch():
    # cycle 2 stays balanced with both outputs low through the clock's high phase, and the latch
    # is left holding 1 (then 0 in the other order) after the reset
    for held in (1, 0):
        waves, tests = synthetic_waves()
        time = waves["time"]
        edge = offset.nominal_edge(0, 2)
        waves["v(op0)"][(time >= edge) & (time < edge + 1.2e-9)] = 0.0
        waves["v(on0)"][(time >= edge) & (time < edge + 1.2e-9)] = 0.0
        after = (time >= edge + 1.3e-9) & (time < edge + 2.4e-9)
        waves["v(q0)"][after] = 1.8 * held
        waves["v(qb0)"][after] = 1.8 * (1 - held)
        tests[2].decision = held
        assert len(offset.measure_tests(waves, tests, 1.8)) == 4
        tests[2].decision = 1 - held
        with pytest.raises(offset.OffsetError):
            offset.measure_tests(waves, tests, 1.8)


def test_measure_tests_catch_a_swapped_decision():
    waves, tests = synthetic_waves()
    tests[1].decision = 1 - tests[1].decision
    with pytest.raises(offset.OffsetError):
        offset.measure_tests(waves, tests, 1.8)


def test_garbled_waveform_file_fails():
    with pytest.raises(offset.OffsetError):
        offset.load_waves(CASES / "offset_garbled.dat")
    with pytest.raises(offset.OffsetError):
        offset.load_waves(CASES / "no_such_file.dat")


# decisions from the sampler outputs

class FakePipe:
    def __init__(self, lines):
        self.lines = lines

    def send(self, command):
        return self.lines


def output_lines(values):
    return [f"{name}[length(time)-1] = {value:.6e}\n" for name, value in values.items()]


def test_decisions_in_both_orders():
    lines = output_lines({"time": 2.5791e-9, "v(op1)": 0.01, "v(on1)": 1.79})
    assert offset.read_decision(FakePipe(lines), 1, 1.8) == (pytest.approx(2.5791e-9), 1)
    lines = output_lines({"time": 3.83e-9, "v(op2)": 1.8, "v(on2)": 0.02})
    assert offset.read_decision(FakePipe(lines), 2, 1.8)[1] == 0


def test_decision_from_the_latch():
    lines = output_lines({"time": 3.05e-9, "v(qb1)": 0.01, "v(q1)": 1.79})
    assert offset.read_decision(FakePipe(lines), 1, 1.8, ("qb", "q"))[1] == 1
    lines = output_lines({"time": 3.05e-9, "v(qb1)": 1.79, "v(q1)": 0.0})
    assert offset.read_decision(FakePipe(lines), 1, 1.8, ("qb", "q"))[1] == 0


def test_unresolved_and_garbled_outputs():
    # both outputs still low in the regeneration: no decision yet
    lines = output_lines({"time": 2.5e-9, "v(op0)": 0.4, "v(on0)": 0.2})
    assert offset.read_decision(FakePipe(lines), 0, 1.8)[1] is None
    with pytest.raises(offset.OffsetError):
        offset.read_decision(FakePipe(lines[:2]), 0, 1.8)
    with pytest.raises(offset.OffsetError):
        offset.read_decision(FakePipe(["v(op0)[length(time)-1] = garbled\n"]), 0, 1.8)


SOLUTION = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
nbias                                 0.888065
clk0                               1.51884e-07
clk1                              -2.3e-07
clk2                               3.2e-08
clk3                               1.1e-07
""".splitlines(keepends=True)


def test_operating_point_with_every_clock_low():
    values = offset.initial_solution(SOLUTION)
    assert values["nbias"] == pytest.approx(0.888065)
    assert values["clk1"] == pytest.approx(-2.3e-7)
    offset.check_clocks(values, 1.8)


def test_operating_point_with_a_clock_half_on_fails():
    # the wrong solution that ngspice found at trim code 0: bias off, first inverter half on
    for name in ("clk0", "clk3"):
        values = offset.initial_solution(SOLUTION)
        values[name] = 0.359
        with pytest.raises(offset.OffsetError):
            offset.check_clocks(values, 1.8)
    with pytest.raises(offset.OffsetError):
        offset.check_clocks(offset.initial_solution(SOLUTION[:-1]), 1.8)
    with pytest.raises(offset.OffsetError):
        offset.check_clocks(offset.initial_solution(SOLUTION[:-1] + ["clk3  1.1e-07x\n"]), 1.8)


def test_clock_sources_fall_at_their_edges(tmp_path):
    deck = offset.write_deck(tmp_path, tmp_path / "header.spice", CASES / "dfe_unit_flat.spice")
    text = deck.read_text()
    sources = re.findall(r"^Vck\d .*$", text, re.M)
    assert len(sources) == offset.UNITS
    probe = tmp_path / "clocks.sp"
    probe.write_text("* clock sources alone\n.param vdd=1.8\n" + "\n".join(sources) + "\n"
                     + "".join(f"R{k} cks{k} 0 1k\n" for k in range(offset.UNITS))
                     + ".control\ntran 1p 7n 0 2p\nwrdata clocks.dat "
                     + " ".join(f"v(cks{k})" for k in range(offset.UNITS)) + "\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", probe.name], cwd=tmp_path, capture_output=True, check=True)
    data = np.loadtxt(tmp_path / "clocks.dat")
    time = data[:, 0]
    for unit in range(offset.UNITS):
        wave = data[:, 2 * unit + 1]

        def crossings(level):
            return [time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])
                    for i in range(len(time) - 1) if (wave[i] > level) != (wave[i + 1] > level)]

        # high until the first edge, then down through half the supply 25 ps after it and up
        # again half a cycle later
        fall, rise = crossings(0.9)[:2]
        assert wave[0] > 1.79 and wave[1] > 1.79
        assert fall == pytest.approx(offset.edge_time(unit, 0) + 25e-12, abs=0.5e-12)
        assert rise == pytest.approx(fall + offset.PERIOD / 2, abs=0.5e-12)
        # 50 ps ramps, 40 ps from 90 to 10 %
        assert crossings(0.18)[0] - crossings(1.62)[0] == pytest.approx(40e-12, abs=0.5e-12)


# ngspice through its pipe

def test_pipe_reports_an_unknown_subcircuit(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken deck\nX1 a b nosuchcell\nR1 a 0 1k\n.end\n")
    pipe = offset.Pipe(deck, tmp_path)
    with pytest.raises(offset.OffsetError):
        pipe.send("set num_threads=1")
        pipe.send("op")
    pipe.close()
