#!/usr/bin/env python3
"""Write the hand-made slices of the logic bench into tests/cases/."""

import copy
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.pda import best_phase  # noqa: E402
from model.slice import load  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP = 5e-12
POINTS = 4001
TAPER = 20e-9
SWING = 0.79
RISE_DELAY = 1.02e-9
FALL_DELAY = 1.0e-9


def edge(delay, tau, middle, slow, bump=0.0, bump_at=0.0, bump_width=1.0):
    """Swing times 1 less a deficit (1-m-s)(1+x)exp(-x) + m e(0.8 ns) + s e(6 ns), x = (t - delay)/tau,
    e(T) an exponential from the arrival tapered to zero at 20 ns, plus an optional Gaussian."""
    t = np.arange(POINTS) * STEP
    late = np.maximum(t - delay, 0.0)
    x = late / tau
    taper = np.clip(1.0 - late / (TAPER - delay), 0.0, 1.0)
    deficit = ((1 - middle - slow) * (1 + x) * np.exp(-x)
               + middle * np.exp(-late / 0.8e-9) * taper + slow * np.exp(-late / 6e-9) * taper)
    response = SWING * (1.0 - deficit) + bump * np.exp(-0.5 * ((t - bump_at) / bump_width) ** 2)
    return np.where(t >= delay, response, 0.0)


# everything but the edges, as a tt slice of the first lane might give it
BASE = {
    "corner": "tt", "source": "model-test", "vdd": 1.8, "vddq": 1.35, "ui": 625e-12,
    "edges": {"step": STEP, "vol": 0.56, "voh": 0.56 + SWING},
    "summer": {"levels_v": {"low": 0.6, "mid": 0.96, "high": 1.32},
               "gain": {"low": 2.0, "mid": 2.0, "high": 2.0},
               "offset_mv": {"low": 1.0, "mid": 0.0, "high": -1.0}, "tau_ps": 32.0},
    "trim": {"lsb_mv": [2.0, 2.0, 2.0, 2.0], "range_mv": 62.0,
             "offset_mv": [7.0, -12.0, 3.5, -4.0]},
    "weights": {"pu_mv": [round(8.8 * c, 1) for c in range(16)],
                "pd_mv": [round(8.8 * c, 1) for c in range(16)]},
    "ladder": {"base": 0.3525, "step": 0.0065, "offset": 15, "taps": 94},
    "line_tau_ns": 5.0, "pipeline_words": 4, "noise_mv_rms": 1.0, "jitter_ps_rms": 2.8,
}


def slice_with(edges, about, latest=None):
    data = copy.deepcopy(BASE)
    data["about"] = about
    data["edges"]["rise"] = [round(float(v), 7) for v in edges[0]]
    data["edges"]["fall"] = [round(float(v), 7) for v in edges[1]]
    data["phase"] = 1.6e-9
    found = load(data)
    # The next bit's edge starts one UI after the earliest delay, and a sample that close to it
    # turns jitter into errors, so the search stops 25 ps short of that instant.
    if latest is None:
        latest = min(RISE_DELAY, FALL_DELAY) + found.ui - 25e-12
    data["phase"] = round(best_phase(found.edges, found.ui, 1.2e-9, latest, 5e-12)[0], 15)
    return data


def main():
    ui = 625e-12
    written = {}

    # slow tail with the long-run levels inside the ladder
    plain = slice_with(
        (edge(RISE_DELAY, 191.7e-12, 0.2, 0.42), edge(FALL_DELAY, 137.1e-12, 0.2, 0.42)),
        "Each edge is the swing times 1 less a deficit (1-m-s)(1+x)exp(-x) + m e(0.8 ns) + "
        "s e(6 ns), x = (t - delay)/tau, e(T) an exponential tapered to zero at 20 ns, with "
        "m = 0.2 and s = 0.42. The rise has delay 1.02 ns and tau 191.7 ps, the fall 1.0 ns and "
        "137.1 ps. The long-run levels lie inside the ladder, and in PRBS7's run of six 0s "
        "every 0 lies lower than the one before it. Written by tb/make_cases.py.")
    written["logic_plain.json"] = plain

    # strong asymmetry, both ways round
    written["logic_asym.json"] = slice_with(
        (edge(FALL_DELAY, 300e-12, 0.2, 0.42), edge(FALL_DELAY, 100e-12, 0.2, 0.42)),
        "The edges of logic_plain.json with a slow rise (tau 300 ps) and a fast fall "
        "(100 ps), both with delay 1.0 ns, so p_PU[1] is about 57 mV and p_PD[1] about 200 mV. "
        "Written by tb/make_cases.py.")
    written["logic_asym_swapped.json"] = slice_with(
        (edge(FALL_DELAY, 100e-12, 0.2, 0.42), edge(FALL_DELAY, 300e-12, 0.2, 0.42)),
        "logic_asym.json with the time constants of the rise and the fall exchanged. Written "
        "by tb/make_cases.py.")

    # closed transition eye at W = 0
    written["logic_closed_w0.json"] = slice_with(
        (edge(RISE_DELAY, 400e-12, 0.3, 0.42), edge(FALL_DELAY, 400e-12, 0.3, 0.42)),
        "The edges of logic_plain.json with tau 400 ps and m = 0.3 on both, so the eye without "
        "DFE is closed while both DFE sub-eyes stay open. These slow edges need the sample "
        "as late as the next bit's arrival. Written by tb/make_cases.py.",
        latest=2.2e-9)

    # The first 0 after a long run of 1s lies above V_HI at the lock setting.
    written["logic_slow_fall.json"] = slice_with(
        (edge(RISE_DELAY, 400e-12, 0.3, 0.42), edge(FALL_DELAY, 450e-12, 0.3, 0.42)),
        "logic_closed_w0.json with a slower fall (tau 450 ps), so the first 0 after PRBS7's run "
        "of seven 1s lies at about 1021 mV, above V_HI at the lock setting (tap 61, 1011 mV). "
        "Written by tb/make_cases.py.",
        latest=2.2e-9)

    # A dip one UI after a falling edge puts the second 0 of a run below the later ones.
    phase = plain["phase"]
    written["logic_run_dip.json"] = slice_with(
        (edge(RISE_DELAY, 191.7e-12, 0.2, 0.42),
         edge(FALL_DELAY, 137.1e-12, 0.2, 0.42, bump=0.14, bump_at=phase + ui,
              bump_width=0.25 * ui)),
        "logic_plain.json with a 140 mV dip of the falling edge at the sampling instant one "
        "UI after the edge, so in PRBS7's run of six 0s the second 0 lies below the sixth. "
        "Written by tb/make_cases.py.")

    for name, data in written.items():
        (CASES / name).write_text(json.dumps(data) + "\n")
        print(f"wrote {CASES / name}")


if __name__ == "__main__":
    main()
