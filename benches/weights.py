#!/usr/bin/env python3
"""hookback-dq weights bench: the ladder's lines at every weight code and the thresholds at D_RX."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from setup import (TAP_OFFSET, VREF_RESET, TRIM_MID, BenchError, Setup, bus, run_deck,  # noqa: E402
                   supplies, trim_bits)
from steps import cpu_seconds  # noqa: E402
from sweeps import read_columns, zero_crossing  # noqa: E402

CODES = range(16)

# The threshold sweeps are centred on the mux output, so a threshold is found within this
# much offset of the selected line whichever line the selects pick. A unit whose offset
# lies beyond the narrow sweep is swept again over the wide one.
WEIGHT_SWEEPS = ((0.024, 0.002), (0.3, 0.002))

# The line's tail is fitted from 5 ns after a write until its error is 2 % of the step.
LINE_RUN = 80e-9
LINE_SKIP = 5e-9
LINE_FLOOR = 0.02


def ladder_deck(setup, folder, settle=True):
    """The real ladder alone: its three lines at every weight code, VREF at its reset code,
    then (with settle) a one-step VREF write for the line's settling."""
    anchor = TAP_OFFSET + VREF_RESET
    lines = [
        f"* hookback-dq blocks: ladder lines at every weight code, {setup.corner}",
        setup.includes([]),
        "",
        supplies(),
        "Vvddqr vddq_ref 0 {vddq}",
        "",
        "* tap addresses from the logic; a_ref0 toggles at 1 ns in the transient only",
    ]
    addresses = []
    for name in ("a_ref", "a_hi", "a_lo"):
        for net, value in bus(name, anchor, 7):
            level = "{vdd}" if value else "0"
            if net == "a_ref0":
                swing = "{-vdd}" if value else "{vdd}"
                lines.append(f"V{net} {net}_dc 0 {level}")
                lines.append(f"V{net}_write {net} {net}_dc PULSE(0 {swing} 1n 100p 100p 1 2)")
            else:
                lines.append(f"V{net} {net} 0 {level}")
            addresses.append(net)
    lines += [
        f"xladder vddq_ref vdd vss {' '.join(addresses)} v_ref v_hi v_lo ladder",
        "Cw_v_ref v_ref vss 80f $ est. wire, 400 um M3 along four muxes",
        "Cw_v_hi v_hi vss 80f $ est. wire, 400 um M3 along four muxes",
        "Cw_v_lo v_lo vss 80f $ est. wire, 400 um M3 along four muxes",
        "* four muxes on each line, their vth in reset on v_ref",
        "Cmux_ref v_ref vss 60f $ est. four reset switch halves and vth",
        "Cmux_hi v_hi vss 40f $ est. four weight switches, off",
        "Cmux_lo v_lo vss 40f $ est. four weight switches, off",
        "",
        "* KLU, and Newton iterations enough that no operating point falls back to gmin",
        "* stepping, took 15 % off this deck with the same lines and time constant.",
        ".options klu itl1=400",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    vdd = setup.vdd
    for code in CODES:
        for name, address in (("a_hi", anchor + code), ("a_lo", anchor - code)):
            lines += [f"alter v{net} = {vdd if value else 0}" for net, value in bus(name, address, 7)]
        lines += ["op", f"wrdata {folder / f'lines_code{code}.txt'} v(v_ref) v(v_hi) v(v_lo)"]
    if settle:
        lines += [
            f"tran 200p {LINE_RUN * 1e9:g}n 0 200p",
            f"wrdata {folder / 'line.txt'} v(v_ref)",
            f"alter va_ref0 = {0 if anchor & 1 else vdd}",
            "op",
            f"wrdata {folder / 'line_final.txt'} v(v_ref) v(v_hi)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_lines(folder):
    """(v_ref, v_hi, v_lo) of the ladder at every weight code."""
    result = {}
    for code in CODES:
        path = Path(folder) / f"lines_code{code}.txt"
        if not path.exists():
            raise BenchError(f"no ladder operating point {path}")
        try:
            values = np.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError as error:
            raise BenchError(f"garbled ladder operating point {path}: {error}") from error
        if values.shape != (1, 4) or not np.all(np.isfinite(values)):
            raise BenchError(f"{path} holds {values.shape} values, expected one line of four")
        result[code] = tuple(float(v) for v in values[0, 1:])
    return result


def threshold_deck(setup, folder, lines, sweep):
    """One unit with its selects held as a resolved previous decision, its lines at the
    ladder's outputs for each code through the ladder's output impedance.

    For each code a threshold is swept at d after a 1 (selp low) and after a 0 (seln low),
    each sweep centred on the unit's vth, so it is found whichever line the selects pick.
    """
    ref, high, low = lines[0]
    deck = [
        f"* hookback-dq blocks: thresholds at D_RX for every weight code, {setup.corner}",
        setup.includes(["spice/dfe_unit.spice"]),
        "",
        supplies(),
        "xbias nbias vdd vss bias",
        "Cw_nbias nbias vss 30f $ est. wire, bias to ckbuf and four summers",
        "",
        "* ladder lines, its 500 ohm output and decoupling",
        f"Vref_src ref_src 0 {ref:.9g}",
        "Rref ref_src v_ref 500",
        "Cref v_ref vss 10p",
        f"Vhi_src hi_src 0 {high:.9g}",
        "Rhi hi_src v_hi 500",
        "Chi v_hi vss 10p",
        f"Vlo_src lo_src 0 {low:.9g}",
        "Rlo lo_src v_lo 500",
        "Clo v_lo vss 10p",
        "",
        "* previous decision on the selects, as the sampler outputs hold it",
        "Vselp selp 0 0",
        "Vseln seln 0 {vdd}",
        "Cw_selp selp vss 15f $ est. wire, 70 um M2 from the previous unit",
        "Cw_seln seln vss 15f $ est. wire, 70 um M2 from the previous unit",
        f"Vd d_src 0 {ref:.6g}",
        "Rd d_src d 50",
        f"xu d v_ref v_hi v_lo selp seln vss vss {trim_bits(TRIM_MID)} outp outn q qb vdd vss "
        "nbias dfe_unit",
        "Cw_fbp outp vss 15f $ est. wire to the next unit",
        "Cw_fbn outn vss 15f $ est. wire to the next unit",
        "",
        "* The SR latch holds with both inputs high, so each operating point starts it on",
        "* one side rather than in gmin stepping through its balanced state.",
        ".nodeset v(q)=0 v(qb)={vdd}",
        "",
        "* KLU took 40 % off the sweeps, every threshold the same to a picovolt",
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    vdd = setup.vdd
    for code in CODES:
        ref, high, low = lines[code]
        deck += [f"alter vref_src = {ref:.9g}", f"alter vhi_src = {high:.9g}",
                 f"alter vlo_src = {low:.9g}"]
        for previous, selp, seln in ((1, 0, vdd), (0, vdd, 0)):
            deck += [
                f"alter vselp = {selp}",
                f"alter vseln = {seln}",
                "op",
                f"let start = v(xu.vth) - {sweep[0]}",
                f"let stop = v(xu.vth) + {sweep[0]}",
                f"dc vd $&start $&stop {sweep[1]}",
                "let diff = v(xu.sump) - v(xu.sumn)",
                f"wrdata {folder / f'prev{previous}_code{code}.txt'} diff",
            ]
    deck += [".endc", ".end"]
    return "\n".join(deck) + "\n"


def thresholds(folder):
    """T(prev, c) in V for prev 1 and 0 and every code, from the sweeps in folder."""
    table = {1: [], 0: []}
    for previous in (1, 0):
        for code in CODES:
            x, y = read_columns(Path(folder) / f"prev{previous}_code{code}.txt", 2)
            table[previous].append(zero_crossing(x, y))
    return table


def weight_tables(table):
    """W_PU(c) = T(1, c) - T(0, 0) and W_PD(c) = T(0, 0) - T(0, c), in mV."""
    for previous in (1, 0):
        values = table.get(previous)
        if values is None or len(values) != len(CODES):
            raise BenchError(f"threshold table after a {previous} is missing or short")
        if not all(np.isfinite(values)):
            raise BenchError(f"threshold table after a {previous} holds a non-finite value")
    base = table[0][0]
    pu = [1e3 * (value - base) for value in table[1]]
    pd = [1e3 * (base - value) for value in table[0]]
    return pu, pd


def weight_figures(pu, pd):
    """The specification's weight figures from both tables (mV)."""
    if len(pu) != len(CODES) or len(pd) != len(CODES):
        raise BenchError("a weight table does not hold 16 codes")
    steps = np.concatenate([np.diff(pu), np.diff(pd)])
    return {"w_zero_mv": max(abs(pu[0]), abs(pd[0])),
            "w_full_mv": min(pu[-1], pd[-1]),
            "w_step_min_mv": float(steps.min()),
            "w_step_max_mv": float(steps.max())}


def line_tau(time, value, start, final):
    """Time constant of the threshold line's tail after a code write at start.

    The tap decoders and switches kick the line in the first nanoseconds, so the fit starts
    LINE_SKIP after the write and ends where the error falls below LINE_FLOOR of the step.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise BenchError("garbled line record")
    before = value[time <= start]
    if before.size < 2 or time[-1] < start + LINE_SKIP + 10e-9:
        raise BenchError("line record is too short")
    step = before[-1] - final
    if abs(step) < 1e-3:
        raise BenchError("the threshold line does not step")
    error = (value - final) / step
    window = (time >= start + LINE_SKIP) & (error > LINE_FLOOR)
    if window.sum() < 5 or np.any(error[time >= start + LINE_SKIP][:window.sum()] <= 0):
        raise BenchError("the threshold line settles too early or overshoots its tap")
    slope = np.polyfit(time[window], np.log(error[window]), 1)[0]
    if slope >= 0:
        raise BenchError("the threshold line does not settle")
    return float(-1.0 / slope)


def ladder_lines(setup, settle=True):
    """The lines at every code, and with settle the line's time constant in ns (else None)."""
    folder = Path(setup.folder) / "ladder"
    folder.mkdir(parents=True, exist_ok=True)
    run_deck(folder, "ladder", ladder_deck(setup, folder, settle))
    if not settle:
        return read_lines(folder), None
    time, line = read_columns(folder / "line.txt", 2)
    final = np.loadtxt(folder / "line_final.txt", skiprows=1, ndmin=2)
    if final.shape != (1, 3) or not np.all(np.isfinite(final)):
        raise BenchError(f"garbled final line level in {folder}")
    # the write starts its 100 ps address edge at 1 ns
    return read_lines(folder), 1e9 * line_tau(time, line, 1.05e-9, float(final[0, 1]))


def weight_tables_at(setup, lines):
    """Weight tables and figures of one unit on the ladder's lines."""
    for sweep in WEIGHT_SWEEPS:
        folder = Path(setup.folder) / f"weights_{int(round(sweep[0] * 1e3))}mv"
        folder.mkdir(parents=True, exist_ok=True)
        run_deck(folder, "weights", threshold_deck(setup, folder, lines, sweep))
        try:
            table = thresholds(folder)
            break
        except BenchError:
            if sweep == WEIGHT_SWEEPS[-1]:
                raise
    pu, pd = weight_tables(table)
    return {"pu_mv": pu, "pd_mv": pd, "thresholds": table, **weight_figures(pu, pd)}


def weights_with_lines(setup, settle=True):
    """The ladder's lines, then the weight tables on them: (tables and figures, line time
    constant in ns or None)."""
    lines, tau = ladder_lines(setup, settle)
    return weight_tables_at(setup, lines), tau


def figures_of(weights):
    figures = {name: weights[name]
               for name in ("w_zero_mv", "w_full_mv", "w_step_min_mv", "w_step_max_mv")}
    for code in CODES:
        figures[f"w_pu_c{code}_mv"] = weights["pu_mv"][code]
    for code in CODES:
        figures[f"w_pd_c{code}_mv"] = weights["pd_mv"][code]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/weights/CORNER)")
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["weights"]:
        argv = argv[1:]
    args = parser.parse_args(argv)

    # one ngspice run at a time: the lines first, then the thresholds on them
    try:
        setup = Setup(args.corner, args.dir, tag="weights")
        start = cpu_seconds()
        lines, _ = ladder_lines(setup, settle=False)
        middle = cpu_seconds()
        weights = weight_tables_at(setup, lines)
    except Exception as error:
        print(f"weights.py: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    figures = figures_of(weights)
    figures["cpu_ladder_s"] = middle - start
    figures["cpu_weights_s"] = cpu_seconds() - middle
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"note: {setup.source}, corner {setup.corner}, run folder {setup.folder}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
