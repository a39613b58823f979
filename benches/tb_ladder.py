#!/usr/bin/env python3
"""Run benches/tb_ladder.sp at one corner, check its figures and add the device count."""

import argparse
import math
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_deck import ROOT, run  # noqa: E402

DECK = ROOT / "benches" / "tb_ladder.sp"
FIGURES = [
    "tap_error_mv", "rout_ref_ohm", "rout_hi_ohm", "rout_lo_ohm", "rout_ohm", "decoupling_pf",
    "settle_ns", "settle_worst_ns", "bbm_overlap_ps", "bbm_gap_ps", "bbm_lines_on",
    "kick_ref_mv", "kick_hi_mv", "kick_lo_mv", "kick_mv", "shift_hi_mv", "shift_lo_mv",
    "ivddq_ma", "pvddq_mw", "pvdd_uw",
]
SETTLE_WINDOW_NS = 100.0


def fail(folder, message):
    raise SystemExit(f"tb_ladder: {message} (run folder {folder})")


def device_count(netlist):
    """Instances inside .subckt ladder, split into MOS, resistors and capacitors."""
    body = netlist.split(".subckt ladder", 1)[1].split(".ends ladder", 1)[0]
    models = re.findall(r"^X\S+\s.*?(sky130_fd_pr__\w+)", body, flags=re.M)
    return {
        "devices": len(models),
        "devices_mos": sum("fet" in model for model in models),
        "devices_res": sum("res_" in model for model in models),
        "devices_cap": sum("cap_" in model for model in models),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None, help="run folder (default build/ladder/<corner>)")
    parser.add_argument("--ladder", default="ladder", help="ladder netlist (default spice/ladder.spice)")
    args = parser.parse_args()
    folder = Path(args.dir or ROOT / "build" / "ladder" / args.corner)

    # the lines carry the real loads of four weight muxes and summers
    text = run(DECK, args.corner, folder, [args.ladder, "bias", "wmux", "summer"])
    errors = [line for line in text.splitlines()
              if line.lstrip().startswith("Error") or "checkvalid" in line
              or "source stepping failed" in line or "too small" in line]
    if errors:
        fail(folder, f"ngspice reported: {errors[0].strip()}")

    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        fail(folder, f"missing figures {', '.join(missing)}")
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        fail(folder, f"non-finite figures {', '.join(bad)}")
    if figures["settle_worst_ns"] > SETTLE_WINDOW_NS - 2:
        fail(folder, "a line did not settle inside the window")
    if figures["bbm_lines_on"] < 1:
        fail(folder, "no decoder line ever turned on")

    figures.update(device_count((folder / "cells.spice").read_text()))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = cpu.ru_utime + cpu.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
