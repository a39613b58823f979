#!/usr/bin/env python3
"""Two-unit DFE loop: CK_k edge to the selected weight settled at summer k+1."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner import corners, header_text  # noqa: E402
from run_deck import cell_text  # noqa: E402
from setup import UNIT_BLOCKS, UNIT_FILE, BenchError, UnitNets, bench_netlist  # noqa: E402
from steps import cpu_seconds  # noqa: E402
from trim import TrimError, ramp_trips  # noqa: E402

LEAVES = ("bias", *UNIT_BLOCKS)

# The bias block is not part of the drawn unit, so signoff/dfe_unit.toml supplies only
# dfe_unit and the deck takes the real bias from spice/bias.spice itself.
OWN_PARTS = ("spice/bias.spice", UNIT_FILE)

PERIOD = 2.5e-9
UI = PERIOD / 4
CYCLES = 6
SETTLE = 0.05

# A 5 ps maximum step and the looser vntol and abstol of COMMON gave the same loop_ps as a
# 2 ps step on the extracted unit at ss (542.95 ps, rise 0.5 ps apart) for 37 % of the CPU.
MAX_STEP = 5e-12

# summer k output at CK_k: half the eye row less the gain times the residual offset row
HALF_EYE = 0.040
RESIDUAL = 0.010
TRIM_CODES = (0, 32, 63)
FEEDBACK_WIRE = "40f"
WINDOW = 1.05e-9

# Unit k+1 samples 1.1 ns after unit k here, not one UI, because its sampler kicks the
# summer output when it fires. Until then it sits in reset, exactly the load that summer
# k+1 settles into in the lane.
SAMPLE_DELAY = 1.1e-9

# A transmission-gate half counts as conducting above this much gate drive, a little
# under the lvt threshold with body effect.
VT_ON = 0.4

BREAKDOWN = ("sampler_ps", "select_switch_ps", "vth_settle_ps", "summer_settle_ps")

# waveforms: name, the unit's instance in the deck (none for a deck net) and the net in the
# schematic unit
PROBES = (("ckk", None, "ckk"), ("ckn", None, "ckn"),
          ("kp", "xk", "sump"), ("kn", "xk", "sumn"), ("np", "xn", "sump"), ("nn", "xn", "sumn"),
          ("hi_on", "xn", "xmux.hi_on"), ("lo_on", "xn", "xmux.lo_on"),
          ("ref_on", "xn", "xmux.ref_on"), ("ref_pg", "xn", "xmux.ref_pg"),
          ("v_ref", None, "v_ref"), ("v_hi", None, "v_hi"), ("v_lo", None, "v_lo"),
          ("opk", None, "opk"), ("onk", None, "onk"), ("vth", "xn", "vth"),
          ("hi_pg", "xn", "xmux.hi_pg"))
WAVES = tuple(name for name, _, _ in PROBES)

# ladder taps at the reset VREF and both weights at code 15
TAP_REF = 0.3525 + 0.0065 * 53
TAP_HI = 0.3525 + 0.0065 * 68
TAP_LO = 0.3525 + 0.0065 * 38

COMMON = """.include {header}
.include {netlist}
.option num_threads=1 klu vntol=1e-5 abstol=1e-10

Vdd vdd 0 {{vdd}}
Vss vss 0 0

Xbias nbias vdd vss bias
Cw_nbias nbias vss 30f $ est. wire, bias to four summers

* threshold lines, ladder output impedance and decoupling
Vref rsrc 0 {{{ref} * vddq}}
Rref rsrc v_ref 500
Cref v_ref 0 10p
Vhi hsrc 0 {{{hi} * vddq}}
Rhi hsrc v_hi 500
Chi v_hi 0 10p
Vlo lsrc 0 {{{lo} * vddq}}
Rlo lsrc v_lo 500
Clo v_lo 0 10p

Vcal cal 0 0
Vhigh high 0 {{vdd}}
Vlow low 0 0
"""

GAIN_DECK = """* summer gain at the anchor, for the loop drive level
{common}
Vd dsrc 0 {{{ref} * vddq}}
Rd dsrc d 50
Vck clk 0 0
Xu d v_ref v_hi v_lo high high clk cal low low low low low high op on q qb vdd vss nbias dfe_unit
.csparam vq = {{vddq}}

.control
set num_threads=1
let centre = {ref} * vq
let low = centre - 0.02
let high = centre + 0.02
dc vd $&low $&high 0.001
let diff = v(xu.{sump}) - v(xu.{sumn})
let slope = deriv(diff)
let gain = -1
meas dc gain find slope at=$&centre
if gain < 0
  echo "loop: no summer gain"
  quit 2
end
echo "gain = $&gain"
.endc
.end
"""

LOOP_DECK = """* two-unit DFE loop, unit k trim code {code}
{common}
* summer k alone, alternating every CK_k cycle
Vdk dks 0 PULSE({{{ref} * vddq + {centre} - {drive}}} {{{ref} * vddq + {centre} + {drive}}} {data_delay} 60p 60p {data_width} {data_period})
Rdk dks dk 50

* summer k+1 at the anchor
Vdn dns 0 {{{ref} * vddq}}
Rdn dns dn 50

* clocks through clock-buffer inverters, 50 ps edges at the source
Vckk ckks 0 PULSE({{vdd}} 0 {delay_k} 50p 50p {width} {period})
XMckkp ckk ckks vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMckkn ckk ckks vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vckn ckns 0 PULSE({{vdd}} 0 {delay_n} 50p 50p {width} {period})
XMcknp ckn ckns vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcknn ckn ckns vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* unit k, its own mux held in reset
Xk dk v_ref v_hi v_lo high high ckk cal {bits} opk onk qk qbk vdd vss nbias dfe_unit

* feedback wire from unit k to the mux of unit k+1
Cw_fbp opk 0 {wire} $ est. wire, 200 um M3, unit 3 back to unit 0
Cw_fbn onk 0 {wire} $ est. wire, 200 um M3, unit 3 back to unit 0

* unit k+1, trim at the electrical zero
Xn dn v_ref v_hi v_lo opk onk ckn cal {zero} opn onn qn qbn vdd vss nbias dfe_unit
Cw_opn opn 0 {wire} $ est. wire to the next unit
Cw_onn onn 0 {wire} $ est. wire to the next unit

.save {vectors}
.control
set num_threads=1
tran 2p {stop} 0 {max_step}
wrdata {data} {vectors}
.endc
.end
"""


def bits(code):
    return " ".join("high" if code >> i & 1 else "low" for i in range(6))


class LoopError(RuntimeError):
    pass


def deck_cells(netlist, folder):
    """The netlist with the bench's own copies of what it lacks, and the unit's net names."""
    try:
        cells = bench_netlist(netlist, OWN_PARTS, Path(folder) / "loop_cells.spice")
        return cells, UnitNets(cells)
    except BenchError as error:
        raise LoopError(str(error)) from error


def vectors(nets):
    """The wrdata list in the order of WAVES. A net that the netlist lacks stops the bench."""
    try:
        return " ".join(f"v({instance}.{nets.net(net)})" if instance else f"v({net})"
                        for _, instance, net in PROBES)
    except BenchError as error:
        raise LoopError(f"cannot probe the loop: {error}") from error


def run_ngspice(folder, deck_name):
    log = folder / (Path(deck_name).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "rror" in text and "aborted" in text:
        raise LoopError(f"ngspice failed in {folder} (see {log})")
    return text


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising:
        index = index[~above[index]]
    else:
        index = index[above[index]]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def conducting(gate_n, gate_p, tap):
    """Either half of a transmission gate with more than VT_ON of drive."""
    return (gate_n - tap > VT_ON) | (tap - gate_p > VT_ON)


def first_crossing(time, wave, level, rising, start, stop):
    found = crossings(time, wave, level, rising)
    found = found[(found > start) & (found < stop)]
    return found[0] if len(found) else None


def analyse(folder, vdd, vddq):
    path = folder / "loop.dat"
    if not path.exists():
        raise LoopError(f"no waveform in {folder}")
    raw = np.loadtxt(path, ndmin=2)
    stop = CYCLES * PERIOD + PERIOD / 2
    if raw.shape[1] != 2 * len(WAVES) or raw[-1, 0] < 0.999 * stop:
        raise LoopError(f"short or garbled waveform in {folder}")

    # resample on a 0.5 ps grid
    time = np.arange(0, raw[-1, 0], 0.5e-12)
    wave = {name: np.interp(time, raw[:, 0], raw[:, 2 * i + 1]) for i, name in enumerate(WAVES)}
    summer_k = wave["kp"] - wave["kn"]
    summer_n = wave["np"] - wave["nn"]
    vth = wave["vth"]

    edges = crossings(time, wave["ckk"], vdd / 2, rising=True)
    edges = edges[edges > 2 * PERIOD]
    if len(edges) < CYCLES - 3:
        raise LoopError(f"too few CK_k edges in {folder}")

    # The step is taken from the reset level, summer k+1 with vth at V_REF, so that a mux
    # that has not finished its reset cannot widen the tolerance. The first CK_k edge
    # follows the operating point, where vth sits exactly at V_REF.
    first = crossings(time, wave["ckk"], vdd / 2, rising=True)
    if not len(first) or abs(np.interp(first[0], time, vth - wave["v_ref"])) > 1e-3:
        raise LoopError(f"vth is not at V_REF at the first CK_k edge in {folder}")
    reset_level = np.interp(first[0], time, summer_n)

    loop, drive, steps, parts, residue = [], [], [], [], []
    for edge in edges:
        if edge + WINDOW > time[-1]:
            continue
        window = (time >= edge) & (time <= edge + WINDOW)
        final = np.interp(edge + WINDOW, time, summer_n)
        step = final - reset_level
        if abs(step) < 0.02:
            raise LoopError(f"summer k+1 did not step at {edge * 1e9:.3f} ns in {folder}")
        residue.append(np.interp(edge, time, vth - wave["v_ref"]))
        outside = np.abs(summer_n[window] - final) > SETTLE * abs(step)
        last = time[window][np.nonzero(outside)[0][-1]]
        loop.append(last - edge)
        drive.append(np.interp(edge, time, summer_k))
        steps.append(step)

        # breakdown: sampler, select and switch, vth settle, summer settle
        select = wave["onk"] if step > 0 else wave["opk"]
        fall = first_crossing(time, select, vdd / 2, False, edge, edge + WINDOW)
        vth_start = np.interp(edge, time, vth)
        vth_final = np.interp(edge + WINDOW, time, vth)
        vth_half = first_crossing(time, vth, (vth_start + vth_final) / 2, vth_final > vth_start,
                                  edge, edge + WINDOW)
        vth_out = np.abs(vth[window] - vth_final) > SETTLE * abs(vth_final - vth_start)
        vth_settled = time[window][np.nonzero(vth_out)[0][-1]]
        if fall is None or vth_half is None:
            raise LoopError(f"no select or vth edge at {edge * 1e9:.3f} ns in {folder}")
        parts.append((fall - edge, vth_half - fall, vth_settled - vth_half, last - vth_settled))
    if len(loop) < 3 or not (min(steps) < 0 < max(steps)):
        raise LoopError(f"both step directions not seen in {folder}")
    # mux k+1 must change its weight at every CK_k edge
    switches = sum(1 for a, b in zip(steps, steps[1:]) if a * b < 0)
    if switches != len(steps) - 1:
        raise LoopError(f"mux k+1 held its weight in {len(steps) - 1 - switches} cycles in {folder}")
    worst = int(np.argmax(loop))

    settled = time > PERIOD
    # the weight-high pmos hangs on its own gate behind the interlock, the weight-low pmos on seln
    hi = conducting(wave["hi_on"], wave["hi_pg"], wave["v_hi"])
    lo = conducting(wave["lo_on"], wave["onk"], wave["v_lo"])
    ref = conducting(wave["ref_on"], wave["ref_pg"], wave["v_ref"])
    overlap = np.sum(hi & lo & settled) * 0.5e-12
    # one count per select edge
    ref_overlap = np.sum(ref & (hi | lo) & settled) * 0.5e-12 / max(1, len(loop))

    # threshold lines where unit k+1 samples in the lane, one UI after CK_k
    samples = edges + UI
    samples = samples[samples < time[-1]]
    disturbance = max(
        np.max(np.abs(np.interp(samples, time, wave[line]) - level * vddq))
        for line, level in (("v_ref", TAP_REF), ("v_hi", TAP_HI), ("v_lo", TAP_LO)))
    return {"loop_ps": 1e12 * max(loop),
            "loop_rise_ps": 1e12 * max(t for t, s in zip(loop, steps) if s > 0),
            "loop_fall_ps": 1e12 * max(t for t, s in zip(loop, steps) if s < 0),
            "sampler_ps": 1e12 * parts[worst][0], "select_switch_ps": 1e12 * parts[worst][1],
            "vth_settle_ps": 1e12 * parts[worst][2], "summer_settle_ps": 1e12 * parts[worst][3],
            "summer_k_mv": 1e3 * min(abs(v - np.mean(drive)) for v in drive),
            "mux_switches": switches,
            "reset_residue_mv": 1e3 * max(abs(r) for r in residue),
            "step_mv": 1e3 * min(abs(s) for s in steps),
            "select_overlap_ps": 1e12 * overlap, "ref_overlap_ps": 1e12 * ref_overlap,
            "line_disturbance_mv": 1e3 * disturbance}


def overdrive_of(summer_gain):
    """Drive at summer k's output for the loop decks (V): half the eye less the residual."""
    if not 0.5 < summer_gain < 10:
        raise LoopError(f"summer gain {summer_gain} out of reason")
    overdrive = HALF_EYE - summer_gain * RESIDUAL
    if overdrive <= 0:
        raise LoopError(f"no overdrive left at summer gain {summer_gain}")
    return overdrive


def code_figures(header, netlist, folder, vdd, vddq, summer_gain, code, centre):
    """Loop figures with unit k at one trim code, driven about its trip point centre (V)."""
    folder = Path(folder)
    overdrive = overdrive_of(summer_gain)
    cells, nets = deck_cells(netlist, folder / f"trim{code}")
    common = COMMON.format(header=Path(header).resolve(), netlist=cells,
                           ref=TAP_REF, hi=TAP_HI, lo=TAP_LO)
    run_folder = folder / f"trim{code}"
    run_folder.mkdir(parents=True, exist_ok=True)
    deck = LOOP_DECK.format(
        common=common, code=code, ref=TAP_REF, drive=overdrive / summer_gain, bits=bits(code),
        zero=bits(32), centre=centre, data_delay=0, data_width=PERIOD - 60e-12,
        data_period=2 * PERIOD, delay_k=PERIOD / 2, delay_n=PERIOD / 2 + SAMPLE_DELAY,
        width=PERIOD / 2 - 50e-12, period=PERIOD, wire=FEEDBACK_WIRE,
        stop=CYCLES * PERIOD + PERIOD / 2, max_step=MAX_STEP, data=run_folder / "loop.dat",
        vectors=vectors(nets))
    (run_folder / "loop.sp").write_text(deck)
    run_ngspice(run_folder, "loop.sp")
    return {**analyse(run_folder, vdd, vddq), "source": nets.source}


def combine(by_code, summer_gain, trip):
    """Worst of the per-code figures: the loop time and breakdown of the slowest code."""
    worst = {}
    for code in sorted(by_code, key=lambda code: by_code[code]["loop_ps"]):
        figures = by_code[code]
        # the breakdown is that of the slowest code
        worst.update({name: figures[name] for name in BREAKDOWN})
        for name, value in figures.items():
            if name in BREAKDOWN or name == "source":
                continue
            if name in ("summer_k_mv", "step_mv", "mux_switches"):
                worst[name] = min(worst.get(name, value), value)
            else:
                worst[name] = max(worst.get(name, value), value)
    worst["overdrive_mv"] = 1000 * overdrive_of(summer_gain)
    return {"loop_ps": worst["loop_ps"],
            "by_code": {code: figures["loop_ps"] for code, figures in by_code.items()},
            "source": next(iter(by_code.values()))["source"],
            "select_overlap_ps": worst["select_overlap_ps"],
            "trip_mv": {code: 1000 * value for code, value in trip.items()},
            **{name: value for name, value in worst.items()
               if name not in ("loop_ps", "select_overlap_ps")}}


def loop_figures(header, netlist, folder, vdd, vddq, summer_gain, codes=TRIM_CODES):
    """loop_ps per trim code of unit k, worst of both directions, and the select overlap."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    overdrive_of(summer_gain)
    cells, _ = deck_cells(netlist, folder)

    # unit k is driven about its own slow-ramp trip point at each code
    try:
        trip = ramp_trips(header, cells, folder / "trips", codes, TAP_REF)
    except TrimError as error:
        raise LoopError(f"trip points: {error}")
    by_code = {code: code_figures(header, netlist, folder, vdd, vddq, summer_gain, code,
                                  trip[code])
               for code in codes}
    return combine(by_code, summer_gain, trip)


def summer_gain_at_anchor(folder, header, netlist):
    """DC slope of summer k's output at the anchor, for the command line."""
    cells, nets = deck_cells(netlist, folder)
    try:
        outputs = {"sump": nets.net("sump"), "sumn": nets.net("sumn")}
    except BenchError as error:
        raise LoopError(str(error)) from error
    common = COMMON.format(header=Path(header).resolve(), netlist=cells,
                           ref=TAP_REF, hi=TAP_HI, lo=TAP_LO)
    (folder / "loop_gain.sp").write_text(GAIN_DECK.format(common=common, ref=TAP_REF, **outputs))
    text = run_ngspice(folder, "loop_gain.sp")
    gains = [line.split("=")[1] for line in text.splitlines() if line.startswith("gain = ")]
    try:
        return float(gains[-1])
    except (IndexError, ValueError):
        raise LoopError(f"no summer gain from {folder / 'loop_gain.log'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--codes", type=int, nargs="+", default=list(TRIM_CODES),
                        help="trim codes of unit k")
    args = parser.parse_args()
    if not args.dir:
        raise SystemExit("loop: give --dir")
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header:
        header = folder / "header.spice"
        header.write_text(header_text(args.corner))
    if not netlist:
        netlist = folder / "cells.spice"
        netlist.write_text(cell_text(LEAVES))
    corner = corners()[args.corner]
    vdd = float(os.environ.get("SIGNOFF_VDD", corner["vdd"]))
    vddq = float(os.environ.get("SIGNOFF_VDDQ", corner["params"]["vddq"]))

    try:
        gain = summer_gain_at_anchor(folder, header, netlist)
        figures = loop_figures(header, netlist, folder, vdd, vddq, gain, tuple(args.codes))
    except LoopError as error:
        raise SystemExit(f"loop: {error}")
    print(f"summer_gain = {gain:.3f}")
    for code, value in figures["by_code"].items():
        print(f"loop_ps_trim{code} = {value:.1f}")
        print(f"trip_code{code}_mv = {figures['trip_mv'][code]:.2f}")
    for name in ("loop_ps", "loop_rise_ps", "loop_fall_ps", "sampler_ps", "select_switch_ps",
                 "vth_settle_ps", "summer_settle_ps", "select_overlap_ps", "ref_overlap_ps",
                 "line_disturbance_mv", "reset_residue_mv", "overdrive_mv", "summer_k_mv", "step_mv",
                 "mux_switches"):
        print(f"{name} = {figures[name]:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"note: {figures['source']}, corner {args.corner}, run folder {folder}", file=sys.stderr)


if __name__ == "__main__":
    main()
