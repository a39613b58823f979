#!/usr/bin/env python3
"""Kit header for one corner, the same sections that signoff passes in $SIGNOFF_HEADER."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dq.limits.toml"


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


# Crossings that the specification's ranges allow, run once outside CI
CROSSED = {
    "slow_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high",
                  "params": {"vddq": 1.2825}},
    "fast_hot_low": {"process": "ff", "vdd": 1.71, "temp": 105, "res": "low", "cap": "low",
                     "params": {"vddq": 1.2825}},
    "ss_rc_low": {"process": "ss", "vdd": 1.71, "temp": 105, "res": "low", "cap": "low",
                  "params": {"vddq": 1.2825}},
    "ff_rc_high": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high",
                   "params": {"vddq": 1.4175}},
}


def crossed_header_text(name, seed=1):
    return header_text(name, seed, CROSSED[name])


def header_text(name, seed=1, corner=None):
    corner = corner or corners()[name]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    combined = f"{pdk}/sky130A/libs.tech/combined"
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    parts = [
        f"* {name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{cap}.spice",
    ]
    for model in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        parts.append(f".include {combined}/continuous/models_{model}.spice")
    parts += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        parts.append(f".param {key}={value}")
    return "\n".join(parts) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(corners()))
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    sys.stdout.write(header_text(args.corner, args.seed))


if __name__ == "__main__":
    main()
