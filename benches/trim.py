#!/usr/bin/env python3
"""Input-referred trim step, trim range and trip point with toggling data of one DFE unit."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner import ROOT, header_text  # noqa: E402
import setup  # noqa: E402

CODES = (0, 31, 32, 63)
TIMED_CODES = (0, 32, 63)
UNITS = 4
PERIOD = 2.5e-9
LEAD = 2 * PERIOD
CYCLES = 18
# Steps of up to 20 ps give the same decisions as 10 ps steps at tt, ss and ff in half the
# time. At 40 ps the ff decisions dithered for several cycles around the trip point. The
# looser vntol and abstol of COMMON kept every decision of the extracted unit at ss and took
# 12 % off the timed deck.
SWEEP = 0.25
SWEEP_STEP = 0.0005

# The blocks bench takes the static trips only as the centres of its ramp windows, so it
# sweeps the timed codes alone, at a step that moved each centre by 2 uV at most at tt.
CENTRE_STEP = 0.002

# Device bypass took a quarter off the timed decks of the blocks bench with every decision
# unchanged at tt, ss and ff.
BYPASS = " bypass=1"
WINDOW = 0.006
WIDE_WINDOW = 0.04

# A wide ramp that decides all one way moves its window 1.5 half-widths toward the trip, so
# each window overlaps the last by a quarter and a trip at an edge lands inside the next.
# Four windows reach 220 mV from the static estimate, then the search fails.
WIDE_PASSES = 4
WIDE_SHIFT = 1.5
EDGE = 60e-12
DECIDE = 0.6e-9
LEVEL = 0.70

COMMON = """.include {header}
.include {netlist}
{unit}
.option num_threads=1 klu vntol=1e-5 abstol=1e-10{options}
.csparam vq = {{vddq}}

Vdd vdd 0 {{vdd}}
Vss vss 0 0
Xbias nbias vdd vss bias
Cw_nbias nbias vss 30f $ est. wire, bias to four summers

* threshold lines, ladder output impedance and decoupling
Vref rsrc 0 {{{level} * vddq}}
Rref rsrc v_ref 500
Cref v_ref 0 10p
Vhi hsrc 0 {{{level} * vddq + 0.0975 * vddq}}
Rhi hsrc v_hi 500
Chi v_hi 0 10p
Vlo lsrc 0 {{{level} * vddq - 0.0975 * vddq}}
Rlo lsrc v_lo 500
Clo v_lo 0 10p

Vcal cal 0 0
Vhigh high 0 {{vdd}}
Vlow low 0 0
"""

STATIC_DECK = """* trim: summer output zero at each code, samplers in reset
{common}
Vsweep sweep 0 0
Vck clk 0 0
{units}

.save {vectors}
.control
set num_threads=1
dc vsweep {low} {high} {step}
wrdata {data} {vectors}
.endc
.end
"""

TIMED_DECK = """* trim: trip points for a slow ramp and for toggling data
{common}
* 400 MHz clock, 50 ps edges, through a clock-buffer inverter
Vck ckin 0 PULSE({{vdd}} 0 {delay} 50p 50p {width} {period})
XMckp clk ckin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMckn clk ckin vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_clk clk vss 60f $ est. wire, clock phase line to the sampler
{units}

.save {vectors}
.control
set num_threads=1
tran 20p {stop}
wrdata {data} {vectors}
.endc
.end
"""


class TrimError(RuntimeError):
    pass


class WindowMiss(TrimError):
    """Every decided cycle of a ramp fell on one side: the trip lies above the window (side
    +1) or below it (side -1)."""

    def __init__(self, side):
        super().__init__(f"trip point {'above' if side > 0 else 'below'} the window")
        self.side = side


def bits(code):
    return " ".join("high" if code >> i & 1 else "low" for i in range(6))


def run(folder, deck_name):
    log = folder / (Path(deck_name).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "rror" in text and "aborted" in text:
        raise TrimError(f"ngspice failed in {folder} (see {log})")


def load(path, columns, stop_name, stop):
    if not path.exists():
        raise TrimError(f"no waveform {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TrimError(f"garbled waveform {path}: {error}")
    if data.shape[1] != 2 * columns or data.shape[0] < 10 or data[-1, 0] < stop - 1e-15:
        raise TrimError(f"short or garbled waveform {path} (want {columns} vectors to {stop_name} {stop:g})")
    return data


def zero_crossing(x, y):
    """x where y first changes sign, linear between samples."""
    sign = np.sign(y)
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    if len(index) != 1:
        raise TrimError(f"summer output crosses zero {len(index)} times in the sweep")
    i = index[0]
    return x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def static_trips(folder, common, codes, level=LEVEL, step=SWEEP_STEP):
    """d - V_REF (V) where the summer output crosses zero, one unit per code."""
    vectors = []
    lines = []
    for code in codes:
        lines += [f"Vd{code} ds{code} 0 {{{level} * vddq}}",
                  f"Es{code} dr{code} ds{code} sweep 0 1",
                  f"Rd{code} dr{code} d{code} 50",
                  f"Xu{code} d{code} v_ref v_hi v_lo high high clk cal {bits(code)} "
                  f"op{code} on{code} q{code} qb{code} vdd vss nbias dfe_unit",
                  f"Cw_op{code} op{code} 0 15f $ est. wire to the next unit",
                  f"Cw_on{code} on{code} 0 15f $ est. wire to the next unit"]
        vectors += [f"v(xu{code}.sump)", f"v(xu{code}.sumn)"]
    folder.mkdir(parents=True, exist_ok=True)
    text = STATIC_DECK.format(common=common, units="\n".join(lines), low=-SWEEP, high=SWEEP,
                              step=step, data=folder / "static.dat",
                              vectors=" ".join(vectors))
    (folder / "static.sp").write_text(text)
    run(folder, "static.sp")
    data = load(folder / "static.dat", len(vectors), "sweep", SWEEP)
    sweep = data[:, 0]
    trips = {}
    for k, code in enumerate(codes):
        diff = data[:, 1 + 4 * k] - data[:, 3 + 4 * k]
        trips[code] = zero_crossing(sweep, diff)
    return trips


def cycle_values(centre, window, cycles, toggle):
    """Level of d in each cycle: a ramp, or a ramp whose odd cycles mirror it about the centre."""
    ramp = centre - window + 2 * window * np.arange(cycles) / (cycles - 1)
    if toggle:
        ramp[1::2] = 2 * centre - ramp[1::2]
    return ramp


def pwl(values, level):
    """d held through each cycle, moved while the clock is low, before the sampling edge."""
    points = [(0.0, values[0])]
    for k, value in enumerate(values):
        start = LEAD + k * PERIOD
        points += [(start - EDGE, points[-1][1]), (start, value)]
    points.append((LEAD + len(values) * PERIOD, values[-1]))
    return " ".join(f"{t:.6g} {{{level} * vddq + {v:.6g}}}" for t, v in points)


def timed_deck(folder, common, centres, window, modes, level):
    """Write and run the timed deck: one unit per code and mode. Returns the plan and the stop."""
    stop = LEAD + (CYCLES + 0.5) * PERIOD
    lines, vectors, plan = [], ["v(clk)"], []
    for code, centre in centres.items():
        for mode in modes:
            name = f"{mode}{code}"
            values = cycle_values(centre, window, CYCLES, mode == "toggle")
            lines += [f"Vd{name} ds{name} 0 PWL({pwl(values, level)})",
                      f"Rd{name} ds{name} d{name} 50",
                      f"Xu{name} d{name} v_ref v_hi v_lo high high clk cal {bits(code)} "
                      f"op{name} on{name} q{name} qb{name} vdd vss nbias dfe_unit",
                      f"Cw_op{name} op{name} 0 15f $ est. wire to the next unit",
                      f"Cw_on{name} on{name} 0 15f $ est. wire to the next unit"]
            vectors += [f"v(op{name})", f"v(on{name})"]
            plan.append((code, mode, values))
    folder.mkdir(parents=True, exist_ok=True)
    text = TIMED_DECK.format(common=common, units="\n".join(lines), delay=PERIOD / 2,
                             width=PERIOD / 2 - 50e-12, period=PERIOD, stop=stop,
                             data=folder / "timed.dat", vectors=" ".join(vectors))
    (folder / "timed.sp").write_text(text)
    run(folder, "timed.sp")
    return plan, stop


def decisions(path, plan, stop):
    """(code, mode, values, ones, settled) per unit of the plan, read at each sampling edge."""
    data = load(path, 1 + 2 * len(plan), "time", stop)
    time = data[:, 0]
    clock = data[:, 1]
    swing = clock.max()
    rising = np.nonzero((clock[1:] > swing / 2) & (clock[:-1] <= swing / 2))[0]
    edges = time[rising]
    edges = edges[(edges > LEAD - PERIOD / 4) & (edges + DECIDE < stop)]
    if len(edges) != CYCLES:
        raise TrimError(f"{len(edges)} sampling edges instead of {CYCLES} in {path.parent}")
    result = []
    for index, (code, mode, values) in enumerate(plan):
        outp = np.interp(edges + DECIDE, time, data[:, 3 + 4 * index])
        outn = np.interp(edges + DECIDE, time, data[:, 5 + 4 * index])
        # A cycle whose input lands within the regeneration's reach of the trip may still be
        # undecided at the read-out, with both outputs high or both still falling together;
        # step_trip accepts that only at the transition itself.
        low_p = outp < swing / 2
        low_n = outn < swing / 2
        settled = low_p != low_n
        result.append((code, mode, values, low_p & settled, settled))
    return result


def timed_trips(folder, common, centres, window, modes=("ramp", "toggle"), level=LEVEL):
    """Trip points (V at d, against V_REF) per code: slow ramp, toggling after a 1, toggling after a 0."""
    plan, stop = timed_deck(folder, common, centres, window, modes, level)
    return trips_of(decisions(folder / "timed.dat", plan, stop), folder)


def trips_of(runs, folder):
    """Trip points per code from the decisions of a timed deck's units."""
    trips = {}
    for code, mode, values, ones, settled in runs:
        try:
            if mode == "ramp":
                trips.setdefault(code, {})["ramp"] = step_trip(values, ones, True, settled)
            else:
                # even cycles rise through the trip after a 1, odd cycles fall through it after a 0
                trips.setdefault(code, {})["after1"] = step_trip(
                    values[0::2], ones[0::2], True, settled[0::2])
                trips[code]["after0"] = step_trip(values[1::2], ones[1::2], False, settled[1::2])
        except TrimError as error:
            raise TrimError(f"code {code} {mode}: {error} in {folder}")
    return trips


def window_search(centres, window, ramp, passes=WIDE_PASSES):
    """Slow-ramp trip per code, moving the window of a code whose ramp misses its trip.

    ramp(attempt, centres) runs one ramp per code about its centre and returns
    {code: (values, ones, settled)}. Only the codes still without a trip are run again.
    """
    centres = dict(centres)
    found = {}
    for attempt in range(passes):
        pending = {code: centre for code, centre in centres.items() if code not in found}
        runs = ramp(attempt, pending)
        if set(runs) != set(pending):
            raise TrimError(f"ramp pass {attempt} ran codes {sorted(runs)}, not {sorted(pending)}")
        for code, (values, ones, settled) in runs.items():
            try:
                found[code] = step_trip(values, ones, True, settled)
            except WindowMiss as miss:
                centres[code] += miss.side * WIDE_SHIFT * window
            except TrimError as error:
                raise TrimError(f"code {code} ramp, pass {attempt}: {error}")
        if len(found) == len(centres):
            return found
    missed = ", ".join(f"code {code} beyond {1e3 * centres[code]:+.0f} mV"
                       for code in sorted(centres) if code not in found)
    raise TrimError(f"no trip in {passes} windows of +-{1e3 * window:.0f} mV: {missed}")


def wide_trips(folder, common, centres, level):
    """Slow-ramp trips in the wide window, each pass in its own folder."""
    def ramp(attempt, pending):
        where = folder / f"wide{attempt}"
        plan, stop = timed_deck(where, common, pending, WIDE_WINDOW, ("ramp",), level)
        return {code: (values, ones, settled)
                for code, _, values, ones, settled in decisions(where / "timed.dat", plan, stop)}
    return window_search(centres, WIDE_WINDOW, ramp)


def step_trip(values, ones, rising, settled=None):
    """Mid-point between the last settled level on one side and the first on the other; at most
    one unsettled cycle, between them."""
    settled = np.ones(len(values), bool) if settled is None else np.asarray(settled, bool)
    if np.count_nonzero(~settled) > 1:
        raise TrimError("more than one undecided cycle")
    ones = np.asarray(ones, bool)
    miss = window_miss(values, ones, settled)
    if miss:
        raise WindowMiss(miss)
    decided = (ones if rising else ~ones) & settled
    if decided[0] or not decided[-1] or not settled[0]:
        raise TrimError("trip point outside the window")
    first = int(np.argmax(decided))
    if not np.all(decided[first:]):
        raise TrimError("decisions flip more than once along the ramp")
    last = first - 1 if settled[first - 1] else first - 2
    unsettled = np.nonzero(~settled)[0]
    if last < 0 or not settled[last] or decided[last] or np.any((unsettled <= last) | (unsettled >= first)):
        raise TrimError("undecided cycle away from the trip")
    return (values[last] + values[first]) / 2


def window_miss(values, ones, settled):
    """-1 when every decided cycle of a ramp is a 1 (trip below the window), +1 when every one is
    a 0 (trip above it), else 0. An undecided cycle is allowed only at the end nearest the trip."""
    unsettled = np.nonzero(~settled)[0]
    if unsettled.size > 1 or not settled.any():
        return 0
    if np.all(ones[settled]):
        side = -1
    elif not np.any(ones[settled]):
        side = +1
    else:
        return 0
    if unsettled.size:
        low_end = 0 if values[0] < values[-1] else len(values) - 1
        near = low_end if side < 0 else len(values) - 1 - low_end
        if unsettled[0] != near:
            return 0
    return side


def common_text(header_path, netlist_path, level, options=""):
    unit = "\n".join(setup.own_copies(Path(netlist_path).resolve(), [setup.UNIT_FILE]))
    return COMMON.format(header=Path(header_path).resolve(), netlist=Path(netlist_path).resolve(),
                         unit=unit, level=level, options=options)


def ramp_runs(folder, common, centres, window, level):
    """One slow ramp per code about its centre: {code: (values, ones, settled)}."""
    plan, stop = timed_deck(folder, common, centres, window, ("ramp",), level)
    return {code: (values, ones, settled)
            for code, _, values, ones, settled in decisions(folder / "timed.dat", plan, stop)}


def ramp_search(folder, common, centres, level):
    """Slow-ramp trip per code in the narrow window about its centre: ({code: V}, coarse codes).

    A code that the narrow ramp misses is found by the wide search and ramped narrow again
    about that trip. A unit whose decisions carry more history than the narrow ramp allows
    can miss again: its first cycle, with no decision before it, trips on the other side of
    a window that the wide ramp, rising after a run of 0s, placed correctly. Such a code
    keeps the wide ramp's trip, at its coarser steps, and is listed as coarse.
    """
    trips, missed, coarse = {}, {}, []
    for code, (values, ones, settled) in ramp_runs(folder / "ramp", common, centres, WINDOW,
                                                    level).items():
        try:
            trips[code] = step_trip(values, ones, True, settled)
        except TrimError:
            missed[code] = centres[code]
    if missed:
        wide = wide_trips(folder, common, missed, level)
        again = folder / "ramp_again"
        for code, (values, ones, settled) in ramp_runs(again, common, wide, WINDOW, level).items():
            try:
                trips[code] = step_trip(values, ones, True, settled)
            except TrimError:
                trips[code] = wide[code]
                coarse.append(code)
    return trips, sorted(coarse)


def static_and_ramp(folder, common, codes, level, centres_only=False):
    """Static estimate at every trim code (or, centres_only, at the given codes on a coarser
    sweep), then the slow-ramp trips of the given codes."""
    if centres_only:
        static = static_trips(folder / "static", common, sorted(codes), level, CENTRE_STEP)
    else:
        static = static_trips(folder / "static", common, sorted(set(CODES) | set(codes)), level)
    ramp, coarse = ramp_search(folder, common, {code: static[code] for code in codes}, level)
    return static, ramp, coarse


def ramp_trips(header_path, netlist_path, folder, codes, level):
    """Slow-ramp trip point at d against V_REF (V) per trim code, V_REF at level x VDDQ."""
    common = common_text(header_path, netlist_path, level)
    return static_and_ramp(Path(folder), common, codes, level)[1]


def trip_search(header_path, netlist_path, folder, centres_only=True):
    """Static and slow-ramp trip points (V) of the timed codes at 0.70 VDDQ. With
    centres_only the static trips are those of the timed codes alone, on a coarser sweep."""
    common = common_text(header_path, netlist_path, LEVEL, BYPASS)
    static, ramp, coarse = static_and_ramp(Path(folder), common, TIMED_CODES, LEVEL,
                                           centres_only)
    return {"static": static, "ramp": ramp, "coarse": coarse}


def trim_figures(header_path, netlist_path, folder, trips=None):
    """Trim step and range at d, and trip points with toggling data, at 0.70 VDDQ.

    trips, from trip_search, is searched here when not given. The four units of the slice are
    one schematic, so each figure comes from one instance and stands for all four units until
    mismatch is applied.
    """
    folder = Path(folder)
    trips = trips or trip_search(header_path, netlist_path, folder, False)
    static, ramp_v = trips["static"], trips["ramp"]
    ramp = {code: 1000 * ramp_v[code] for code in TIMED_CODES}
    range_low = ramp[0] - ramp[32]
    range_high = ramp[32] - ramp[63]
    if range_low <= 0 or range_high <= 0:
        raise TrimError(f"trim runs the wrong way: {ramp}")
    lsb = (ramp[0] - ramp[63]) / 63

    # Toggle trips that lie outside the narrow window about the ramp trip are a result of
    # the circuit (a hysteresis beyond 6 mV), not a broken deck: they are left out and the
    # error is returned, so the trim step and range still reach the model.
    common = common_text(header_path, netlist_path, LEVEL, BYPASS)
    where = folder / "toggle"
    plan, stop = timed_deck(where, common, ramp_v, WINDOW, ("toggle",), LEVEL)
    runs = decisions(where / "timed.dat", plan, stop)
    try:
        timed = trips_of(runs, where)
    except TrimError as error:
        timed, toggle_error = {}, str(error)
    else:
        toggle_error = None
    toggle = {code: 1000 * max(abs(timed[code]["after1"] - ramp_v[code]),
                               abs(timed[code]["after0"] - ramp_v[code]))
              for code in timed}
    figures = {"toggle_error": toggle_error,
               "coarse_codes": list(trips.get("coarse", [])),
               "lsb_mv": [lsb] * UNITS,
               "range_mv": min(range_low, range_high),
               "range_low_mv": range_low,
               "range_high_mv": range_high,
               "toggle_vs_ramp_mv": toggle,
               "trip_mv": ramp,
               "trip_static_mv": {code: 1000 * value for code, value in static.items()},
               "trip_after1_mv": {code: 1000 * timed[code]["after1"] for code in timed},
               "trip_after0_mv": {code: 1000 * timed[code]["after0"] for code in timed}}
    # the middle step needs code 31, which the blocks bench's centres leave out
    if 31 in static:
        figures["mid_step_mv"] = 1000 * (static[31] - static[32])
    return figures


def cells(folder):
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / "spice" / f"{name}.spice").read_text()
                              for name in ("bias", "wmux", "summer", "sampler", "srlatch")))
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.dir:
        raise SystemExit("trim: give --dir")
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header:
        header = folder / "header.spice"
        header.write_text(header_text(args.corner))
    if not netlist:
        netlist = cells(folder)
    try:
        figures = trim_figures(header, netlist, folder)
    except TrimError as error:
        raise SystemExit(f"trim: {error}")
    for unit, value in enumerate(figures["lsb_mv"]):
        print(f"trim_lsb_unit{unit}_mv = {value:.3f}")
    for name in ("range_mv", "range_low_mv", "range_high_mv", "mid_step_mv"):
        print(f"trim_{name} = {figures[name]:.3f}")
    for name in ("toggle_vs_ramp_mv", "trip_mv", "trip_static_mv", "trip_after1_mv",
                 "trip_after0_mv"):
        for code, value in figures[name].items():
            print(f"{name.replace('_mv', '')}_code{code}_mv = {value:.3f}")
    if figures["coarse_codes"]:
        print(f"note: ramp trips of codes {figures['coarse_codes']} from the wide pass",
              file=sys.stderr)
    if figures["toggle_error"]:
        print(f"note: no toggle trips, {figures['toggle_error']}", file=sys.stderr)


if __name__ == "__main__":
    main()
