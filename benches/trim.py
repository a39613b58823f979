#!/usr/bin/env python3
"""Input-referred trim step and range of one DFE unit at d."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner import ROOT, header_text  # noqa: E402

CODES = (0, 31, 32, 63)
PERIOD = 2.5e-9
CYCLES = 14
SPAN = 0.2
FINE = 0.015
LEAD = 2 * PERIOD

DECK = """* trim sweep: four units, one ramp on d
.include {header}
.include {netlist}
.include {unit}
.option num_threads=1
.csparam vq = {{vddq}}

Vdd vdd 0 {{vdd}}
Vss vss 0 0

* nbias stand-in
Ibias vdd nbias 50u
XMref nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold lines, ladder impedance
Vref rsrc 0 {{0.70 * vddq}}
Rref rsrc v_ref 500
Cref v_ref 0 10p
Vhi hsrc 0 {{0.70 * vddq + 0.0975 * vddq}}
Rhi hsrc v_hi 500
Chi v_hi 0 10p
Vlo lsrc 0 {{0.70 * vddq - 0.0975 * vddq}}
Rlo lsrc v_lo 500
Clo v_lo 0 10p


* 400 MHz clock, 50 ps edges, through a clock-buffer inverter
Vck ckin 0 PULSE({{vdd}} 0 {delay} 50p 50p {width} {period})
XMckp clk ckin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMckn clk ckin vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

Vcal cal 0 0
Vhigh high 0 {{vdd}}
Vlow low 0 0
{units}

.control
set num_threads=1
tran 10p {stop}
wrdata {data} {vectors}
.endc
.end
"""


def bits(code):
    return " ".join("high" if code >> i & 1 else "low" for i in range(6))


def write_deck(folder, header_path, netlist_path, ramps):
    codes = list(ramps)
    units = []
    vectors = ["v(clk)"]
    stop = LEAD + CYCLES * PERIOD
    for code in codes:
        low, high = ramps[code]
        units.append(f"Vd{code} ds{code} 0 PWL(0 {{0.70 * vddq + {low}}} {LEAD} "
                     f"{{0.70 * vddq + {low}}} {stop} {{0.70 * vddq + {high}}})")
        units.append(f"Rd{code} ds{code} d{code} 50")
        units.append(f"Xu{code} d{code} v_ref v_hi v_lo high high clk cal {bits(code)} "
                     f"op{code} on{code} q{code} qb{code} vdd vss nbias dfe_unit")
        units.append(f"Cw_op{code} op{code} 0 40f")
        units.append(f"Cw_on{code} on{code} 0 40f")
        vectors += [f"v(d{code})", f"v(op{code})", f"v(on{code})"]
    text = DECK.format(header=header_path, netlist=netlist_path,
                       unit=ROOT / "spice" / "dfe_unit.spice", lead=LEAD,
                       stop=stop, delay=PERIOD / 2, width=PERIOD / 2 - 50e-12, period=PERIOD, units="\n".join(units),
                       data=folder / "trim.dat", vectors=" ".join(vectors))
    deck = folder / "trim.sp"
    deck.write_text(text)
    return deck


def run(folder, deck):
    log = folder / "trim.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "rror" in text and "aborted" in text:
        raise RuntimeError(f"ngspice failed in {folder} (see {log})")


def offsets(folder, ramps):
    codes = list(ramps)
    path = folder / "trim.dat"
    if not path.exists():
        raise RuntimeError(f"no waveform from the trim deck in {folder}")
    data = np.loadtxt(path, ndmin=2)
    stop = LEAD + CYCLES * PERIOD
    if data.shape[1] != 2 * (1 + 3 * len(codes)) or data[-1, 0] < 0.999 * stop:
        raise RuntimeError(f"short or garbled waveform in {folder}")
    time = data[:, 0]

    # decisions 600 ps after each rising clock edge
    edges = PERIOD / 2 + np.arange(CYCLES + 2) * PERIOD + 25e-12
    edges = edges[(edges > LEAD) & (edges + 0.6e-9 < stop)]
    result = {}
    for k, code in enumerate(codes):
        d = data[:, 3 + 6 * k]
        outp = np.interp(edges + 0.6e-9, time, data[:, 5 + 6 * k])
        outn = np.interp(edges + 0.6e-9, time, data[:, 7 + 6 * k])
        swing = max(outp.max(), outn.max())
        ones = outp < swing / 2
        zeros = outn < swing / 2
        if np.any(ones & zeros) or not np.all(ones | zeros):
            raise RuntimeError(f"unit {code}: undecided cycle in {folder}")
        if ones[0] or not ones[-1]:
            raise RuntimeError(f"unit {code}: offset outside {ramps[code]} V in {folder}")
        first = int(np.argmax(ones))
        level = np.interp(edges[first - 1:first + 1], time, d)
        centre = np.interp(LEAD, time, d) - ramps[code][0]
        result[code] = 1000 * (level.mean() - centre)
    return result


def trim_offsets(header_path, netlist_path, folder, codes=CODES):
    """Offset at d in mV for each trim code, a coarse ramp and then a fine one."""
    folder = Path(folder)
    header_path = Path(header_path).resolve()
    netlist_path = Path(netlist_path).resolve()
    ramps = {code: (-SPAN, SPAN) for code in codes}
    for stage in ("coarse", "fine"):
        stage_folder = folder / stage
        stage_folder.mkdir(parents=True, exist_ok=True)
        deck = write_deck(stage_folder, header_path, netlist_path, ramps)
        run(stage_folder, deck)
        offset = offsets(stage_folder, ramps)
        ramps = {code: (value / 1000 - FINE, value / 1000 + FINE) for code, value in offset.items()}
    return offset


def trim_figures(header_path, netlist_path, folder):
    offset = trim_offsets(header_path, netlist_path, folder)
    lsb = abs(offset[63] - offset[0]) / 63
    side_low = abs(offset[0] - offset[32])
    side_high = abs(offset[63] - offset[32])
    return {"trim_lsb_mv": lsb, "trim_range_mv": min(side_low, side_high),
            **{f"offset_code{code}_mv": value for code, value in offset.items()}}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header:
        header = folder / "header.spice"
        header.write_text(header_text(args.corner))
    if not netlist:
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join((ROOT / "spice" / f"{name}.spice").read_text()
                                     for name in ("wmux", "summer", "sampler", "srlatch")))
    try:
        figures = trim_figures(header, netlist, folder)
    except RuntimeError as error:
        raise SystemExit(f"trim: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
