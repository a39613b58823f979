#!/usr/bin/env python3
"""Codes and error counts of every training measurement, from a tb/train.py --trace CSV."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
COLUMNS = ["index", "step", "vref", "w_pu", "w_pd", "a_ref", "a_hi", "a_lo", "err_total",
           "err_after1", "err_after0", "err_run0", "err_run1"]
STEPS = {"offset": "1 offset", "lock": "2 lock", "anchor": "3 anchor", "w_pu": "4 W_PU",
         "w_pd": "5 W_PD", "selftest": "6 self-test"}


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no measurement")
    missing = [name for name in COLUMNS if name not in rows[0]]
    if missing:
        raise ValueError(f"{path} lacks the columns {missing}")
    steps = [row["step"] for row in rows]
    numbers = {name: np.array([int(row[name]) for row in rows]) for name in COLUMNS
               if name != "step"}
    return steps, numbers


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", help="CSV written by tb/train.py --trace")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="", help="corner and source of the slice")
    args = parser.parse_args()
    steps, data = read(args.trace)
    index = data["index"]

    figure, (codes, errors) = plt.subplots(2, 1, figsize=(8, 4.6), sharex=True)
    codes.step(index, data["vref"], where="post", label="VREF", color="tab:blue")
    codes.step(index, data["w_pu"], where="post", label="W_PU", color="tab:red")
    codes.step(index, data["w_pd"], where="post", label="W_PD", color="tab:green")
    anchor = np.array([s == "anchor" for s in steps])
    codes.plot(index[anchor], data["a_lo"][anchor] - 15, ".", markersize=3, color="tab:purple",
               label="V_LO tap - 15 (anchor)")
    codes.plot(index[anchor], data["a_hi"][anchor] - 15, ".", markersize=3, color="tab:orange",
               label="V_HI tap - 15 (anchor)")
    codes.set_ylabel("code")
    codes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))

    for name, color in (("err_total", "0.6"), ("err_after1", "tab:red"),
                        ("err_after0", "tab:green"), ("err_run0", "tab:purple"),
                        ("err_run1", "tab:orange")):
        seen = data[name] > 0
        errors.plot(index[seen], data[name][seen], ".", markersize=3, color=color, label=name[4:])
    errors.set_yscale("log")
    errors.set_ylabel("errors in the window")
    errors.set_xlabel("measurement (zero counts not drawn)")
    errors.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))

    # step boundaries, short steps labelled one line higher
    start = 0
    short = 0
    for i in range(1, len(steps) + 1):
        if i == len(steps) or steps[i] != steps[start]:
            for axis in (codes, errors):
                axis.axvline(index[start] - 0.5, color="k", linewidth=0.5, alpha=0.5)
            height = 1.02
            if i - start < 0.05 * len(steps):
                height += 0.09 * (short % 2)
                short += 1
            codes.text((index[start] + index[i - 1]) / 2, height,
                       STEPS.get(steps[start], steps[start]),
                       transform=codes.get_xaxis_transform(), ha="center", fontsize=7)
            start = i
    for axis in (codes, errors):
        axis.grid(alpha=0.3)
    figure.suptitle(f"Training trace, model in the loop {args.title}".strip(), fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
