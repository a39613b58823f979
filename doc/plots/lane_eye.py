#!/usr/bin/env python3
"""Summer-output eye of each DFE unit from a lane run folder (lane.raw, lane_summary.json)."""

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spiceraw  # noqa: E402


def main():
    folder = Path(sys.argv[1])
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "plots" / "lane_eye_tt.png"
    summary = json.loads((folder / "lane_summary.json").read_text())
    data = spiceraw.read(folder / "lane.raw")
    time = data["time"]
    ui = summary["ui"]
    figure, axes = plt.subplots(2, 2, figsize=(6, 4.2), sharex=True, sharey=True)
    grid = np.linspace(-ui, ui, 161)
    for unit, axis in enumerate(axes.flat):
        diff = data[f"v(xrx.xu{unit}.sump)"] - data[f"v(xrx.xu{unit}.sumn)"]
        for n in range(summary["unit_first"][unit], summary["lead_in"] + summary["compared"], 4):
            centre = summary["sample_zero"] + n * ui
            trace = np.interp(centre + grid, time, diff)
            axis.plot(grid * 1e12, trace * 1e3, color="tab:blue", alpha=0.15, linewidth=0.7)
        axis.axvline(0, color="k", linewidth=0.6)
        axis.axhline(0, color="k", linewidth=0.6)
        eye = float(summary["figures"][f"eye_mv_unit{unit}"])
        axis.set_title(f"unit {unit}: eye {eye:.0f} mV", fontsize=9)
        axis.grid(alpha=0.3)
    figure.supxlabel("time from sampling edge (ps)", fontsize=9)
    figure.supylabel("summer output (mV, diff.)", fontsize=9)
    codes = summary["codes"]
    figure.suptitle(f"Summer-output eyes after DFE, {summary['corner']}, {summary['source']}\n"
                    f"VREF {codes['vref']}, W_PU {codes['w_pu']}, W_PD {codes['w_pd']}, "
                    f"{summary['compared']} PRBS7 bits", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=70)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
