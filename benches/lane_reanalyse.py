#!/usr/bin/env python3
"""Lane figures of a raw file from a copy of a lane run's long deck, with that run's own plan."""

import argparse
import json
import sys
from pathlib import Path
from types import SimpleNamespace

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner  # noqa: E402
import lane  # noqa: E402
import prbs  # noqa: E402
import spiceraw  # noqa: E402


def plan_of(run):
    """The plan a finished lane run used, from its summary and slice files."""
    summary = json.loads((run / "lane_summary.json").read_text())
    parameters = json.loads((run / "slice.json").read_text())
    table = corner.corners()[summary["corner"]]
    ladder = parameters["ladder"]
    plan = {"codes": lane.lane_codes(summary["codes"], ladder), "ladder": ladder,
            "launch_delay": float(summary["figures"]["launch_delay_ps"]) * 1e-12,
            "ui": summary["ui"], "sample_zero": summary["sample_zero"]}

    # channel delay as the lane takes it, from the pulse edges at VREF
    vddq = table["params"]["vddq"]
    v_ref = lane.tap_voltage(ladder, vddq, plan["codes"]["a_ref"])
    edges = parameters["edges"]
    plan["channel_delay"] = 0.5 * (lane.edge_crossing(edges, v_ref - edges["vol"], "rise")
                                   + lane.edge_crossing(edges, edges["voh"] - v_ref, "fall"))
    return summary, plan, table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the lane run that wrote the deck")
    parser.add_argument("raw", help="raw file of the copied deck")
    args = parser.parse_args()

    run, raw = Path(args.run), Path(args.raw)
    summary, plan, table = plan_of(run)
    if summary["compared"] != lane.COMPARED or summary["lead_in"] != lane.LEAD_IN:
        raise SystemExit(f"{run} compared other bits than this lane bench")
    setup = SimpleNamespace(vdd=table["vdd"], vddq=table["params"]["vddq"], folder=str(raw.parent))
    bits = prbs.prbs7(lane.LEAD_IN + lane.COMPARED + lane.TAIL)
    result = lane.analyse(setup, spiceraw.read(raw), bits, plan, lane.COMPARED)

    print(f"prbs7_errors = {result['errors']}")
    print(f"eye_mv = {result['eye'] * 1e3:.6g}")
    for unit, eye in sorted(result["eyes"].items()):
        print(f"eye_mv_unit{unit} = {eye['eye'] * 1e3:.6g}")
    print(f"latency_ui = {result['latency']:.6g}")
    print(f"energy_pj_per_bit = {result['energy'] * 1e12:.6g}")
    print(f"thr_disturb_mv = {result['disturbance'] * 1e3:.6g}")


if __name__ == "__main__":
    main()
