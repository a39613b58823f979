#!/usr/bin/env python3
"""Residual offset of the four DFE units after the sequencer's trim search, one mismatch sample."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner import ROOT, corners, header_text  # noqa: E402
from setup import UNIT_BLOCKS, UNIT_FILE, BenchError, UnitNets, own_copies  # noqa: E402

UNITS = 4
PERIOD = 2.5e-9
PHASE = PERIOD / UNITS
FIRST_EDGE = 1.25e-9
READ_DELAY = 0.7e-9
CELLS = ("bias", *UNIT_BLOCKS)

# Each decision is read from the sampler outputs READ_DELAY after its edge, again 0.25 ns
# later while they are still unresolved, and from the SR latch after the reset when the sampler
# has stayed balanced that long. Each read is (delay, node low for a 1, node high for a 1).
READS = ((READ_DELAY, "op", "on"), (READ_DELAY + 0.25e-9, "op", "on"), (1.8e-9, "qb", "q"))

# levels as fractions of VDDQ: the reset VREF, +-W(15) around it, and both long-run levels
VREF_RESET = 0.70
W15 = 15 * 0.0065
ROW_LEVELS = {"mid": VREF_RESET, "high_w15": VREF_RESET + W15, "low_w15": VREF_RESET - W15}
LONG_RUN_LEVELS = {"long_low": 0.48, "long_high": 0.92}

# The first level is the one the trim ran at, so the lines need not move after it, and each
# move after that is to the nearest level not yet measured.
ORDER = ["mid", "high_w15", "long_high", "low_w15", "long_low"]

# search settings
TRIM_START = 32
TRIM_SETTLE = 1
TRIM_COUNT = 1
CAL_SETTLE = 1
FIRST_STEP = 0.002
NEXT_STEP = 0.002
RESOLUTION = 0.001
LONG_RUN_RESOLUTION = 0.002
MAX_TESTS = 24
MAX_LEVEL_CYCLES = 40
MAX_DRIFT_UV = 10.0

# Codes 0 and 63 count their first decision (their overdrive is the trim's half range), which
# holds only while every unit's trim lands this far from both ends.
END_MARGIN = 8

# threshold lines
LINE_R = 450.0
LINE_C = 10e-12
MAX_STEP = "50p"

# A level move drives the lines past the new level for two reads, so that they land on it then,
# and tests count from LEVEL_SETTLE after the landing. The lines and the data sources share one
# time constant, so a late pause moves them together.
MOVE_TIME = 2 * PHASE
LEVEL_SETTLE = 0.5e-9

DECK = """* offset: four DFE units, trim search with cal and residual offset with toggling data
.include {header}
.include {netlist}
{unit}
.option num_threads=1 klu bypass=1

Vdd vdd 0 {{vdd}}
Vss vss 0 0
Xbias nbias vdd vss bias

* threshold lines, ladder output impedance and decoupling, all three at one level
Vlevel level 0 {{{vref} * vddq}}
Rref level v_ref {line_r}
Cref v_ref 0 {line_c}
Rhi level v_hi {line_r}
Chi v_hi 0 {line_c}
Rlo level v_lo {line_r}
Clo v_lo 0 {line_c}
{units}
.end
"""

UNIT = """
* unit {k}: clock phase through a clock-buffer inverter, 50 ps edges at the source
Vck{k} cks{k} 0 PULSE({{vdd}} 0 {delay} 50p 50p {width} {period})
XMckp{k} clk{k} cks{k} vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMckn{k} clk{k} cks{k} vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* data: a test step on a node that settles with the lines, 50 ohm and the pad's share of D_RX
Rtrack{k} level track{k} {track_r}
Ctrack{k} track{k} 0 {track_c}
Vx{k} dx{k} track{k} 0
Rd{k} dx{k} d{k} 50
Cd{k} d{k} 0 0.5p

* cal and trim code, bit 0 first
Vcal{k} cal{k} 0 {{vdd}}
{trims}
Xu{k} d{k} v_ref v_hi v_lo op{prev} on{prev} clk{k} cal{k} {bits} op{k} on{k} q{k} qb{k} vdd vss nbias dfe_unit
Cw_op{k} op{k} 0 40f $ est. wire, 200 um M3 to the next unit's mux
Cw_q{k} q{k} 0 22f $ est. 100 um M2 to the deserialiser, as in dq_rx, and its flop's input gate
Cw_on{k} on{k} 0 40f $ est. wire, 200 um M3 to the next unit's mux
"""


class OffsetError(RuntimeError):
    pass


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise OffsetError(f"{what}: no number in {text!r}") from None


# searches

def trim_bits(code):
    return [code >> i & 1 for i in range(6)]


class TrimSearch:
    """The sequencer's offset step for one unit, on decisions made with cal asserted.

    Codes 0 and 63 are measured first, then six halvings of the bracket keep the half whose
    end decides unlike code 0's. Of the two codes left, the one whose share of 1s lies closer
    to one half is kept. Each measurement counts `count` decisions, and those of the halvings
    drop `settle` decisions first. The end codes drop `end_settle`.
    """

    def __init__(self, settle=TRIM_SETTLE, count=TRIM_COUNT, end_settle=0):
        self.settle = settle
        self.end_settle = end_settle
        self.count = count
        self.phase = 0
        self.code = 0
        self.low, self.high = 0, 63
        self.ones_low = self.ones_high = None
        self.seen = []
        self.done = False
        self.history = []

    def decided(self, ones):
        return 2 * ones > self.count

    def distance(self, ones):
        return abs(2 * ones - self.count)

    def observe(self, decision):
        """Take one decision made at the current code; returns the next code or None."""
        if self.done:
            return None
        self.seen.append(decision)
        settle = self.end_settle if self.phase < 2 else self.settle
        if len(self.seen) < settle + self.count:
            return None
        ones = sum(self.seen[settle:])
        self.seen = []
        self.history.append((self.code, ones))
        if self.phase == 0:
            self.ones_low = ones
        elif self.phase == 1:
            self.ones_high = ones
            if self.decided(self.ones_low) == self.decided(ones):
                raise OffsetError("no flip between trim codes 0 and 63")
        elif self.high - self.low > 1:
            if self.decided(ones) == self.decided(self.ones_low):
                self.low, self.ones_low = self.code, ones
            else:
                self.high, self.ones_high = self.code, ones
        self.phase += 1
        if self.phase == 8:
            self.done = True
            closer_low = self.distance(self.ones_low) <= self.distance(self.ones_high)
            self.code = self.low if closer_low else self.high
        else:
            self.code = 63 if self.phase == 1 else (self.low + self.high) >> 1
        return self.code


class TripSearch:
    """Trip point of one unit for decisions after one previous decision.

    A test at x (V, d less the threshold) that decides 1 bounds the trip from above, one that
    decides 0 bounds it from below. Outside a bracket the step doubles, inside it halves.
    """

    def __init__(self, start=0.0, step=FIRST_STEP, resolution=RESOLUTION):
        self.low = None
        self.high = None
        self.next_x = start
        self.step = step
        self.resolution = resolution
        self.tests = 0

    def observe(self, x, decision):
        self.tests += 1
        if decision:
            self.high = x if self.high is None else min(self.high, x)
        else:
            self.low = x if self.low is None else max(self.low, x)
        if self.low is not None and self.high is not None:
            self.next_x = 0.5 * (self.low + self.high)
        elif self.high is not None:
            self.next_x = self.high - self.step
            self.step *= 2
        else:
            self.next_x = self.low + self.step
            self.step *= 2

    @property
    def converged(self):
        return (self.low is not None and self.high is not None
                and self.high - self.low <= self.resolution)


# ngspice through its pipe

class Pipe:
    """One ngspice process in pipe mode, so one mismatch draw serves every step."""

    ERRORS = re.compile(r"(?i)(^error|\berror:|aborted|timestep too small|singular matrix|"
                        r"too many iterations|no such vector|not available|"
                        r"too (few|many) parameters|unknown subckt|could not find)")

    def __init__(self, deck, folder):
        self.log = open(folder / "offset.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0

    def send(self, command, paused=False):
        self.count += 1
        mark = f"@@done{self.count}"
        self.process.stdin.write(f"{command}\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise OffsetError(f"ngspice ended during '{command}'")
            if line.strip() == mark:
                break
            lines.append(line)
        self.log.write("".join(lines))
        # ngspice 45 reports the first pause of a transient as too many iterations, so that
        # message is let through when the stop condition was met in the same output.
        stopped = paused and any("condition met: stop" in line for line in lines)
        for line in lines:
            if "Reference value" in line or line.startswith("ngspice"):
                continue
            if stopped and "Too many iterations without convergence" in line:
                continue
            if self.ERRORS.search(line):
                raise OffsetError(f"ngspice: {line.strip()} (after '{command}')")
        if paused and not any("condition met: stop" in line for line in lines):
            raise OffsetError(f"the transient ended before its stop (after '{command}')")
        return lines

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()
        if self.process.returncode not in (0, None):
            raise OffsetError(f"ngspice exited with {self.process.returncode}")


# deck

def write_deck(folder, header_path, netlist_path):
    # the summer outputs are nets of the unit itself, named alike in the schematic and the
    # extracted unit
    try:
        unit = "\n".join(own_copies(netlist_path, [UNIT_FILE]))
        nets = UnitNets(netlist_path)
        for name in ("sump", "sumn"):
            nets.net(name)
    except BenchError as error:
        raise OffsetError(str(error)) from error
    units = []
    for k in range(UNITS):
        trims = "\n".join(f"Vt{k}_{i} t{k}_{i} 0 {{{bit} * vdd}}"
                          for i, bit in enumerate(trim_bits(TRIM_START)))
        units.append(UNIT.format(k=k, prev=(k - 1) % UNITS, delay=edge_time(k, 0),
                                 width=PERIOD / 2 - 50e-12, period=PERIOD, trims=trims,
                                 bits=" ".join(f"t{k}_{i}" for i in range(6)),
                                 track_r=LINE_R / 10, track_c=LINE_C * 10))
    text = DECK.format(header=header_path, netlist=netlist_path, unit=unit, vref=VREF_RESET,
                       line_r=LINE_R, line_c=LINE_C,
                       units="".join(units))
    deck = folder / "offset.sp"
    deck.write_text(text)
    return deck


WAVES = (["v(v_ref)"] + [f"v({node}{k})" for node in ("clk", "op", "on", "q", "qb", "d")
                         for k in range(UNITS)])


def edge_time(unit, cycle):
    """Nominal rising edge of a unit's clock (its source's falling edge starts then)."""
    return FIRST_EDGE + unit * PHASE + cycle * PERIOD


# the sequence of searches

@dataclass
class Test:
    unit: int
    segment: str
    cycle: int
    x: float
    previous: int
    decision: int = -1


class Sequence:
    """Trim search with cal asserted, then at each level a trip search for each previous decision.

    step() takes the decision that a unit has just made and the time of the pause, and returns
    the ngspice commands that set up its next decision. Each unit leaves cal right after its own
    last trim decision, so that none waits for the later units' reads, and drops its next
    decision. A level changes once every unit has bracketed both trip points, and only decisions
    whose edge comes LEVEL_SETTLE after the lines have landed count.
    """

    def __init__(self, vdd, vddq, levels, settle=TRIM_SETTLE, count=TRIM_COUNT):
        self.vdd = vdd
        self.vddq = vddq
        self.levels = list(levels.items())
        self.trims = [TrimSearch(settle, count) for _ in range(UNITS)]
        self.segment = "trim"
        self.index = -1
        self.level = VREF_RESET * vddq
        self.landing = None
        self.valid_from = 0.0
        self.trips = {}
        self.guess = {}
        self.found = {}
        self.fraction = None
        self.pending = {}
        self.drop = [0] * UNITS
        self.stuck = [0] * UNITS
        self.last = [-1] * UNITS
        self.reads = 0
        self.tests = []
        self.finished = False

    def codes(self):
        return [search.code for search in self.trims]

    def trim_commands(self, unit, code, old=None):
        return [f"alter vt{unit}_{i} dc = {bit * self.vdd}" for i, bit in enumerate(trim_bits(code))
                if old is None or bit != trim_bits(old)[i]]

    def start_commands(self):
        """Trim codes of the first measurement, in place of code 32."""
        return [command for unit in range(UNITS)
                for command in self.trim_commands(unit, self.trims[unit].code, TRIM_START)]

    def _move_level(self, target, now):
        """Drive the lines past the target for MOVE_TIME, so that they land on it then."""
        fade = np.exp(-MOVE_TIME / (LINE_R * LINE_C))
        boost = (target - self.level * fade) / (1 - fade)
        self.level = target
        self.landing = now + MOVE_TIME
        self.valid_from = self.landing + LEVEL_SETTLE
        return [f"alter vlevel dc = {boost:.9f}"]

    def pause(self, now):
        """Commands at the end of a pause: the level is set once a boost has run its time."""
        if self.landing is None or now < self.landing - PHASE / 2:
            return []
        self.landing = None
        return [f"alter vlevel dc = {self.level:.9f}"]

    def _next_level(self, now):
        self.index += 1
        self.pending = {}
        self.stuck = [0] * UNITS
        self.last = [-1] * UNITS
        self.reads = 0
        if self.trips:
            self.found[self.fraction] = {key: 0.5 * (search.low + search.high)
                                         for key, search in self.trips.items()}
        if self.index == len(self.levels):
            self.finished = True
            return []
        self.segment, fraction = self.levels[self.index]
        self.fraction = fraction

        # each search starts from its trip point at the nearest level measured so far
        guess = {}
        if self.found:
            guess = self.found[min(self.found, key=lambda measured: abs(measured - fraction))]
        step = NEXT_STEP if guess else FIRST_STEP
        resolution = RESOLUTION if self.segment in ROW_LEVELS else LONG_RUN_RESOLUTION
        self.trips = {key: TripSearch(guess.get(key, 0.0), step, resolution)
                      for key in ((k, p) for k in range(UNITS) for p in (0, 1))}
        self.guess = {key: guess.get(key, 0.0) for key in self.trips}
        target = fraction * self.vddq
        if abs(target - self.level) > 1e-6:
            return self._move_level(target, now)
        self.valid_from = now
        return []

    def step(self, unit, cycle, decision, now):
        search = self.trims[unit]
        if not search.done:
            self.tests.append(Test(unit, "trim", cycle, 0.0, -1, decision))
            old = search.code
            code = search.observe(decision)
            commands = [] if code is None else self.trim_commands(unit, code, old)
            if search.done:
                commands.append(f"alter vcal{unit} dc = 0")
                self.drop[unit] = CAL_SETTLE
                if all(other.done for other in self.trims):
                    commands += self._next_level(now)
            return commands

        commands = []
        test = self.pending.pop(unit, None)
        if self.drop[unit] > 0:
            self.drop[unit] -= 1
        elif test is not None and test.segment == self.segment and \
                edge_time(unit, test.cycle) >= self.valid_from:
            test.decision = decision
            self.tests.append(test)
            self.trips[(unit, test.previous)].observe(test.x, decision)
        if not self.trips:
            return commands

        self.reads += 1
        if self.reads > UNITS * MAX_LEVEL_CYCLES:
            raise OffsetError(f"level {self.segment}: the searches took more than "
                              f"{MAX_LEVEL_CYCLES} cycles")
        searches = self.trips.values()
        if all(search.converged or search.tests >= MAX_TESTS for search in searches):
            if not all(search.converged for search in searches):
                raise OffsetError(f"level {self.segment}: a trip search did not bracket "
                                  f"within {MAX_TESTS} tests")
            commands += self._next_level(now)
            if self.finished:
                return commands

        # A search that starts after its sibling has bracketed starts from the sibling's trip
        # and the unit's own hysteresis at the nearest level. A bracketed search tests beyond
        # its far edge, so the unit toggles and the other search runs. The margin doubles while
        # the unit keeps its decision.
        search = self.trips[(unit, decision)]
        sibling = self.trips[(unit, 1 - decision)]
        if search.tests == 0 and sibling.low is not None and sibling.high is not None:
            hysteresis = self.guess[(unit, decision)] - self.guess[(unit, 1 - decision)]
            search.next_x = 0.5 * (sibling.low + sibling.high) + hysteresis
            search.step = NEXT_STEP
        if search.converged:
            self.stuck[unit] = self.stuck[unit] + 1 if decision == self.last[unit] else 0
            margin = NEXT_STEP * 2 ** self.stuck[unit]
            x = min(search.low, search.high) - margin if decision else max(search.low, search.high) + margin
        else:
            self.stuck[unit] = 0
            x = search.next_x
        self.last[unit] = decision
        self.pending[unit] = Test(unit, self.segment, cycle + 1, x, decision)
        commands.append(f"alter vx{unit} dc = {x:.6e}")
        return commands


# ngspice run

def read_decision(pipe, unit, vdd, nodes=("op", "on")):
    """Time of the pause and the unit's decision, None while unresolved. The decision is 1 when
    the first node is low (outp of the sampler, qb of the latch)."""
    names = ["time"] + [f"v({node}{unit})" for node in nodes]
    lines = pipe.send("print " + " ".join(f"{name}[length(time)-1]" for name in names))
    values = {}
    for line in lines:
        found = re.match(r"\s*(time|v\(\w+\d\))\[.*\]\s*=\s*(\S+)", line)
        if found:
            values[found[1]] = number(found[2], found[1])
    if set(values) != set(names):
        raise OffsetError(f"unit {unit}: no {' and '.join(nodes)} in {''.join(lines)!r}")
    return values["time"], decided(values[names[1]], values[names[2]], vdd)


def decided(low_for_one, high_for_one, vdd):
    if abs(low_for_one - high_for_one) < vdd / 2:
        return None
    return int(low_for_one < high_for_one)


def check_clocks(values, vdd):
    """Every clock is low at the operating point. Where ngspice settles on a wrong one, with
    nbias far off, the first clock inverter sits half on."""
    for unit in range(UNITS):
        name = f"clk{unit}"
        if name not in values:
            raise OffsetError(f"no {name} in the operating point")
        if abs(values[name]) > 0.1 * vdd:
            raise OffsetError(f"{name} at {values[name]:.3f} V in the operating point, where every "
                              "clock is low")


def initial_solution(lines):
    """Node voltages of the transient's initial solution, as ngspice prints them."""
    values = {}
    inside = False
    for line in lines:
        if line.startswith("Initial Transient Solution"):
            inside = True
            continue
        words = line.split()
        if inside and len(words) == 2 and re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", words[1]):
            values[words[0].lower()] = number(words[1], words[0])
    return values


def cal_outputs(pipe, vdd):
    """Summer differential outputs (V) at the DC operating point, cal asserted and code 32."""
    pipe.send("op")
    lines = pipe.send("print " + " ".join(f"v(xu{k}.sump)-v(xu{k}.sumn)" for k in range(UNITS)))
    values = [number(found[1], "summer output")
              for found in (re.match(r"\s*v\(xu\d\.sump\)-v\(xu\d\.sumn\)\s*=\s*(\S+)", line)
                            for line in lines) if found]
    if len(values) != UNITS:
        raise OffsetError(f"no summer outputs from the operating point in {''.join(lines)!r}")
    lines = pipe.send("print " + " ".join(f"v(clk{k})" for k in range(UNITS)))
    clocks = {found[1]: number(found[2], found[1])
              for found in (re.match(r"\s*v\((clk\d)\)\s*=\s*(\S+)", line) for line in lines) if found}
    check_clocks(clocks, vdd)
    return values


def simulate(folder, deck, sequence, max_cycles=400):
    """Runs the sequence in one ngspice process; returns the cal outputs before and after."""
    pipe = Pipe(deck, folder)
    try:
        pipe.send("set num_threads=1")
        before = cal_outputs(pipe, sequence.vdd)
        pipe.send("save " + " ".join(WAVES))

        # The transient starts from the operating point at code 32 (at code 0 ngspice finds a
        # wrong one), and the first codes are written a nanosecond ahead of the first edge.
        pipe.send(f"stop when time > {FIRST_EDGE - 1e-9:.6e}")
        lines = pipe.send(f"tran 5p {max_cycles * PERIOD:.4e} 0 {MAX_STEP}", paused=True)
        check_clocks(initial_solution(lines), sequence.vdd)
        for command in sequence.start_commands():
            pipe.send(command)
        for cycle in range(max_cycles):
            for unit in range(UNITS):
                for delay, *nodes in READS:
                    pipe.send("delete all")
                    pipe.send(f"stop when time > {edge_time(unit, cycle) + delay:.6e}")
                    pipe.send("resume", paused=True)
                    now, decision = read_decision(pipe, unit, sequence.vdd, nodes)
                    if decision is not None:
                        break
                else:
                    raise OffsetError(f"unit {unit} cycle {cycle}: neither the sampler nor the "
                                      "latch holds a decision")
                for command in sequence.pause(now) + sequence.step(unit, cycle, decision, now):
                    pipe.send(command)
                if sequence.finished:
                    pipe.send(f"wrdata {folder / 'offset.dat'} " + " ".join(WAVES))
                    return before, restore(pipe, sequence)
        raise OffsetError(f"the searches did not finish within {max_cycles} cycles")
    finally:
        pipe.close()


def restore(pipe, sequence):
    """Sources back to their values at the start, then the same operating point again."""
    pipe.send("delete all")
    pipe.send(f"alter vlevel dc = {VREF_RESET * sequence.vddq:.6f}")
    for unit in range(UNITS):
        pipe.send(f"alter vcal{unit} dc = {sequence.vdd}")
        pipe.send(f"alter vx{unit} dc = 0")
        for command in sequence.trim_commands(unit, TRIM_START):
            pipe.send(command)
    return cal_outputs(pipe, sequence.vdd)


# figures from the waveforms

def load_waves(path):
    if not path.exists():
        raise OffsetError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise OffsetError(f"garbled waveform file {path}: {error}")
    if not np.all(np.isfinite(data)) or data.shape[1] != 2 * len(WAVES) or len(data) < 100:
        raise OffsetError(f"garbled waveform file {path}: shape {data.shape}")
    waves = {"time": data[:, 0]}
    for i, name in enumerate(WAVES):
        waves[name] = data[:, 2 * i + 1]
    return waves


def rising_edge(time, wave, level, near, window=0.3e-9):
    """Time where wave rises through level within window of near."""
    inside = np.nonzero((time > near - window) & (time < near + window))[0]
    for i in inside[:-1]:
        if wave[i] < level <= wave[i + 1]:
            return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])
    raise OffsetError(f"no clock edge near {near * 1e9:.3f} ns")


def nominal_edge(unit, cycle):
    return FIRST_EDGE + unit * PHASE + cycle * PERIOD + 50e-12


def measure_tests(waves, tests, vdd):
    """Each test's d less the threshold at its clock edge, and its decision from the waveform."""
    time = waves["time"]
    measured = []
    for test in tests:
        edge = rising_edge(time, waves[f"v(clk{test.unit})"], vdd / 2, nominal_edge(test.unit, test.cycle))
        decision = None
        for delay, low, high in READS:
            read = edge + delay - 0.1e-9
            decision = decided(np.interp(read, time, waves[f"v({low}{test.unit})"]),
                               np.interp(read, time, waves[f"v({high}{test.unit})"]), vdd)
            if decision is not None:
                break
        if decision != test.decision:
            raise OffsetError(f"unit {test.unit} cycle {test.cycle}: waveform decision {decision} "
                              f"against {test.decision} read during the run")
        x = np.interp(edge, time, waves[f"v(d{test.unit})"]) - np.interp(edge, time, waves["v(v_ref)"])
        measured.append((test, float(x)))
    return measured


def trip_points(measured):
    """Trip point (V) and the overlap of 0s above 1s for each (level, unit, previous decision)."""
    groups = {}
    for test, x in measured:
        if test.segment == "trim":
            continue
        groups.setdefault((test.segment, test.unit, test.previous), []).append((x, test.decision))
    result = {}
    for key, points in groups.items():
        zeros = [x for x, decision in points if decision == 0]
        ones = [x for x, decision in points if decision == 1]
        if not zeros or not ones:
            raise OffsetError(f"{key}: the tests never straddled the trip point")
        top_zero, bottom_one = max(zeros), min(ones)
        result[key] = (0.5 * (top_zero + bottom_one), max(0.0, top_zero - bottom_one))
    return result


def figures(trips, codes, cal_start, cal_end, levels):
    """Printed figures from the trip points; the row takes the row levels alone."""
    result = {}
    row_worst = 0.0
    for segment in levels:
        worst = 0.0
        for unit in range(UNITS):
            after0, _ = trips[(segment, unit, 0)]
            after1, _ = trips[(segment, unit, 1)]
            offset = max(abs(after0), abs(after1))
            result[f"offset_{segment}_u{unit}_mv"] = 1e3 * 0.5 * (after0 + after1)
            result[f"hysteresis_{segment}_u{unit}_mv"] = 1e3 * (after0 - after1)
            worst = max(worst, offset)
        result[f"residual_{segment}_mv"] = 1e3 * worst
        if segment in ROW_LEVELS:
            row_worst = max(row_worst, worst)
    result["residual_mv"] = 1e3 * row_worst
    result["overlap_max_mv"] = 1e3 * max(overlap for _, overlap in trips.values())
    for unit in range(UNITS):
        result[f"trim_code_u{unit}"] = codes[unit]
        result[f"summer_cal_out_u{unit}_mv"] = 1e3 * cal_start[unit]
    result["cal_out_drift_uv"] = 1e6 * max(abs(cal_end[k] - cal_start[k]) for k in range(UNITS))
    return result


# bench

def check_end_margin(codes):
    near_end = [code for code in codes if min(code, 63 - code) < END_MARGIN]
    if near_end:
        raise OffsetError(f"trim codes {near_end} lie within {END_MARGIN} codes of an end, where "
                          "the end codes' first decisions may not be settled")


def headers(folder, corner, seed):
    """Kit header and cells: signoff's when it runs the bench, else written here with mismatch on."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return Path(header).resolve(), Path(netlist).resolve()
    header = folder / "header.spice"
    text = header_text(corner, seed)
    if ".param MC_MM_SWITCH=0" not in text:
        raise OffsetError("the kit header has no mismatch switch to turn on")
    header.write_text(text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"{name}.spice").read_text() for name in CELLS))
    # as signoff runs it, without HSPICE mode (signoff/dq.toml unsets it)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    return header, netlist


def run(folder, corner, seed, vdd, vddq, settle=TRIM_SETTLE, count=TRIM_COUNT, long_run=True):
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = headers(folder, corner, seed)
    deck = write_deck(folder, header, netlist)
    levels = {**ROW_LEVELS, **(LONG_RUN_LEVELS if long_run else {})}
    order = [name for name in ORDER if name in levels]
    sequence = Sequence(vdd, vddq, {name: levels[name] for name in order}, settle, count)
    try:
        cal_start, cal_end = simulate(folder, deck, sequence)
    finally:
        with open(folder / "offset_tests.csv", "w") as handle:
            handle.write("unit,segment,cycle,x_v,previous,decision\n")
            for test in sequence.tests:
                handle.write(f"{test.unit},{test.segment},{test.cycle},{test.x:.6e},"
                             f"{test.previous},{test.decision}\n")

    check_end_margin(sequence.codes())
    waves = load_waves(folder / "offset.dat")
    measured = measure_tests(waves, sequence.tests, vdd)
    trips = trip_points(measured)
    result = figures(trips, sequence.codes(), cal_start, cal_end, order)
    if result["cal_out_drift_uv"] > MAX_DRIFT_UV:
        raise OffsetError(f"the summers' cal outputs moved {result['cal_out_drift_uv']:.1f} uV "
                          "between the first and the last operating point")
    result["cycles"] = max(test.cycle for test in sequence.tests) + 1
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 1))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--settle", type=int, default=TRIM_SETTLE,
                        help="decisions dropped after each trim write of the halvings")
    parser.add_argument("--count", type=int, default=TRIM_COUNT,
                        help="decisions counted for each trim bit")
    parser.add_argument("--row-levels", action="store_true",
                        help="measure the three row levels only, without the long-run levels")
    args = parser.parse_args()
    if not args.dir:
        raise SystemExit("offset: give --dir (or run under signoff, which sets SIGNOFF_DIR)")
    corner = corners()[args.corner]
    vdd = float(os.environ.get("SIGNOFF_VDD") or corner["vdd"])
    vddq = float(os.environ.get("SIGNOFF_VDDQ") or corner["params"]["vddq"])
    start = time.process_time()
    try:
        result = run(Path(args.dir).resolve(), args.corner, args.seed, vdd, vddq, args.settle, args.count,
                     not args.row_levels)
    except OffsetError as error:
        raise SystemExit(f"offset: {error}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = time.process_time() - start + children.ru_utime + children.ru_stime
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
