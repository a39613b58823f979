#!/usr/bin/env python3
"""Each block's shortest bench at the crossed corners, judged against the block budgets."""

import argparse
import json
import math
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner import CROSSED, ROOT, crossed_header_text  # noqa: E402
from run_deck import cell_text  # noqa: E402

BENCHES = ROOT / "benches"
JOBS = 2
LONGEST = ("ladder", "deser")

CROSSING_NAMES = {
    "slow_cold": "slow and cold",
    "fast_hot_low": "fast and hot at low supply",
    "ss_rc_low": "slow devices, low resistors and capacitors",
    "ff_rc_high": "fast devices, high resistors and capacitors",
}


class CrossedError(RuntimeError):
    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = figures or {}


# one deck in its own folder

NUMBER = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def figures_of(text):
    """name = number lines of an ngspice log; the last value of a name wins."""
    found = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def run_deck(deck, folder, header, cells, extra=(), timeout=3600):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cell_text(cells))
    for path in (deck, *extra):
        shutil.copy(path, folder / Path(path).name)
    log = folder / "ngspice.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    # A failed measure leaves its figure out, and the judge fails the missing figure.
    errors = [line.strip() for line in text.splitlines()
              if (re.match(r"\s*(error|ERROR)\b", line) and "measure" not in line)
              or "aborted" in line or "timestep too small" in line]
    figures = figures_of(text)
    if result.returncode != 0 or errors:
        said = [line.strip() for line in text.splitlines() if line.lower().startswith(("error", "summer:", "sampler:", "tb_"))]
        reason = (errors or said or [f"exit code {result.returncode}"])[0]
        raise CrossedError(f"{Path(deck).name}: {reason}", figures)
    return figures


# the blocks

def termpad(folder, header, corner):
    return run_deck(BENCHES / "tb_termpad.sp", folder, header, ["term", "pad"])


def bias(folder, header, corner):
    return run_deck(BENCHES / "tb_bias.sp", folder, header, ["bias"])


def ckpath(folder, header, corner):
    import ckpath as bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kit.spice").write_text(header)
    (folder / "blocks.spice").write_text(cell_text(bench.CELLS))
    figures = bench.clock_figures(folder / "kit.spice", folder / "blocks.spice", folder / "figures",
                                  corner["vdd"])
    return {name: value for name, value in figures.items() if isinstance(value, (int, float))}


def ladder(folder, header, corner):
    import tb_ladder
    figures = run_deck(BENCHES / "tb_ladder.sp", folder, header, ["ladder", "bias", "wmux", "summer"])
    missing = [name for name in tb_ladder.FIGURES if name not in figures]
    if missing:
        raise CrossedError(f"tb_ladder.sp: missing {', '.join(missing)}", figures)
    if figures["settle_worst_ns"] > tb_ladder.SETTLE_WINDOW_NS - 2:
        raise CrossedError("tb_ladder.sp: a line did not settle inside the window", figures)
    return figures


def summer(folder, header, corner):
    return run_deck(BENCHES / "unit_tb_summer.sp", folder, header, ["bias", "summer", "sampler"])


def sampler(folder, header, corner):
    return run_deck(BENCHES / "unit_tb_sampler.sp", folder, header,
                    ["bias", "sampler", "wmux", "srlatch"])


def loop(folder, header, corner):
    import loop as bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cell_text(bench.LEAVES))
    gain = bench.summer_gain_at_anchor(folder, folder / "header.spice", folder / "cells.spice")
    figures = bench.loop_figures(folder / "header.spice", folder / "cells.spice", folder, corner["vdd"],
                                 corner["params"]["vddq"], gain)
    result = {name: value for name, value in figures.items() if isinstance(value, (int, float))}
    result.update({f"loop_code{code}_ps": value for code, value in figures["by_code"].items()})
    result["summer_gain_anchor"] = gain
    return result


def deser(folder, header, corner):
    return run_deck(BENCHES / "tb_deser.sp", folder, header, ["deser"])


def tx(folder, header, corner):
    # the driver is calibrated for the crossing, as a DRAM's ZQ calibration would do there
    import txcal

    name = next(key for key, value in CROSSED.items() if value is corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(header)
    return txcal.run_driver(folder, folder / "corner.spice", txcal.calibration(name))


# block: (bench, runner, checks). A check is (figure, low, high, budget); None leaves a side open.
BLOCKS = {
    "term, pad": ("tb_termpad.sp", termpad, [
        ("r_term", 51.0, 69.0, "60 ohm +- 15 %"),
        ("c_esd_ff", 180.0, 220.0, "200 fF +- 10 % at 0.95 V"),
    ]),
    "bias": ("tb_bias.sp", bias, [
        ("iref_ua", 10.0, None, "starts from the supply ramp (a stalled core sits under 1 uA)"),
        ("t_start_ns", None, None, "information, time to 40 uA"),
        ("p_bias_mw", None, None, "information (0.2 mW at tt)"),
    ]),
    "ckbuf, ckdiv": ("ckpath.py (tb_ckpath.sp)", ckpath, [
        ("duty_ck_pct", 49.0, 51.0, "ckbuf duty 50 +- 1 % at half swing"),
        ("duty_ckb_pct", 49.0, 51.0, "ckbuf duty 50 +- 1 % at half swing"),
        ("hop_error_ps", None, 10.0, "ckdiv hops 625 +- 10 ps"),
        ("jitter_ckbuf_ps_rms", None, 1.4, "ckbuf 1.4 ps rms"),
        ("jitter_ckdiv_ps_rms", None, 1.4, "ckdiv 1.4 ps rms"),
    ]),
    "ladder": ("tb_ladder.sp", ladder, [
        ("rout_ohm", None, 500.0, "output impedance 500 ohm or less"),
        ("decoupling_pf", 10.0, None, "10 pF or more per line"),
        ("kick_mv", None, 2.0, "loading 2 mV"),
        ("bbm_overlap_ps", None, 0.0, "tap decoders break before make"),
        ("settle_worst_ns", None, 98.0, "every line settles inside the bench's 100 ns window"),
        ("tap_error_mv", None, None, "information"),
    ]),
    "summer": ("unit_tb_summer.sp", summer, [
        ("gain_low", 1.5, 3.0, "gain 1.5 to 3, long-run low level"),
        ("gain_mid", 1.5, 3.0, "gain 1.5 to 3, V_mid"),
        ("gain_high", 1.5, 3.0, "gain 1.5 to 3, long-run high level"),
        ("tau_low_ps", None, 65.0, "time constant 65 ps"),
        ("tau_mid_ps", None, 65.0, "time constant 65 ps"),
        ("tau_high_ps", None, 65.0, "time constant 65 ps"),
        ("offset_mid_mv", None, None, "information"),
    ]),
    "sampler, srlatch": ("unit_tb_sampler.sp", sampler, [
        ("clk_to_out_40mv_ps", None, 350.0, "sampler and latch 350 ps (latency budget)"),
        ("clk_to_out_5mv_ps", None, None, "information"),
        ("startup_line_current_ua", None, None, "information, V_HI to V_LO through a balanced start"),
    ]),
    "wmux, loop": ("loop.py", loop, [
        ("loop_ps", None, 560.0, "loop_delay row 560 ps (design target 520 ps)"),
        ("select_overlap_ps", None, 0.0, "selects break before make"),
    ]),
    "deser": ("tb_deser.sp", deser, [
        ("word_bits_wrong", None, 0.0, "no wrong word bit"),
        ("nibble_setup_slack_ps", 0.0, None, "nibble capture setup"),
        ("nibble_hold_slack_ps", 0.0, None, "nibble capture hold"),
        ("deser_latency_ps", None, 1875.0, "deserialiser 3 UI (latency budget)"),
        ("dynamic_droop_mv", None, 180.0, "dynamic nodes drift under a tenth of VDD over the longest hold"),
        ("dynamic_retention_ns", 25.0, None, "dynamic nodes hold ten times the longest hold, 2.5 ns"),
    ]),
    "bench TX": ("txcal.py (tb_tx.sp)", tx, [
        ("tx_pu_ohm", 57.0, 63.0, "bench part, 60 ohm +- 5 % at 0.7 VDDQ"),
        ("tx_pd_ohm", 38.0, 42.0, "bench part, 40 ohm +- 5 % at 0.7 VDDQ"),
        ("tx_rise_ps", 108.0, 132.0, "bench part, 120 ps +- 10 %"),
        ("tx_fall_ps", 72.0, 88.0, "bench part, 80 ps +- 10 %"),
    ]),
}


def judge(checks, figures, error):
    """Rows of (figure, value, budget, verdict) for one block at one crossing."""
    rows = []
    for figure, low, high, budget in checks:
        value = figures.get(figure)
        if low is None and high is None:
            rows.append((figure, value, budget, "-" if value is not None else "not measured"))
        elif value is None or not math.isfinite(value):
            rows.append((figure, value, budget, f"fail: {error}" if error else "fail: not measured"))
        elif (low is not None and value < low) or (high is not None and value > high):
            rows.append((figure, value, budget, "fail"))
        else:
            rows.append((figure, value, budget, "pass"))
    return rows


def run_job(crossing, block, folder):
    bench, runner, _ = BLOCKS[block]
    header = crossed_header_text(crossing)
    started = time.time()
    try:
        figures, error = runner(folder, header, CROSSED[crossing]), None
    except Exception as problem:  # every failure is a result here, kept in the table
        figures = getattr(problem, "figures", {})
        said = (str(problem).splitlines() or [""])[0].replace(f"{ROOT}/", "")
        error = f"{type(problem).__name__}: {said[:160]}"
    return {"crossing": crossing, "block": block, "bench": bench, "figures": figures,
            "error": error, "wall_s": time.time() - started}


def table(results):
    lines = []
    for crossing in CROSSED:
        corner = CROSSED[crossing]
        lines += ["", f"### {CROSSING_NAMES[crossing]} ({crossing})", "",
                  f"{corner['process']} devices, VDD {corner['vdd']} V, VDDQ {corner['params']['vddq']} V, "
                  f"{corner['temp']} C, resistors and capacitors {corner['res']}.", "",
                  "| block | bench | figure | value | limit or budget | result |",
                  "|---|---|---|---|---|---|"]
        for result in sorted((result for result in results if result["crossing"] == crossing),
                             key=lambda result: list(BLOCKS).index(result["block"])):
            for figure, value, budget, verdict in judge(BLOCKS[result["block"]][2], result["figures"],
                                                        result["error"]):
                shown = "-" if value is None else f"{value:.4g}"
                lines.append(f"| {result['block']} | {result['bench']} | {figure} | {shown} | "
                             f"{budget} | {verdict} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="only write the tables again from this crossed.json")
    parser.add_argument("--dir", default=str(ROOT / "build" / "crossed"), help="run folder")
    parser.add_argument("--crossing", nargs="*", default=list(CROSSED), choices=list(CROSSED))
    parser.add_argument("--block", nargs="*", default=list(BLOCKS), choices=list(BLOCKS))
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    args = parser.parse_args()
    if args.table:
        sys.stdout.write(table(json.loads(Path(args.table).read_text())))
        return
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # the ladder's decks run longest (17 to 26 minutes at the cold crossings), so they start first
    work = sorted(((crossing, block) for crossing in args.crossing for block in args.block),
                  key=lambda item: (LONGEST.index(item[1]) if item[1] in LONGEST else len(LONGEST),
                                    CROSSED[item[0]]["temp"] > 0))
    names = {block: re.sub(r"\W+", "_", block).strip("_") for block in BLOCKS}
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run_job, crossing, block, folder / crossing / names[block])
                   for crossing, block in work]
        results = [future.result() for future in futures]

    (folder / "crossed.json").write_text(json.dumps(results, indent=1))
    text = table(results)
    (folder / "crossed.md").write_text(text)
    sys.stdout.write(text)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    failed = sum(verdict.startswith("fail") for result in results
                 for *_, verdict in judge(BLOCKS[result["block"]][2], result["figures"], result["error"]))
    print(f"\nfailures = {failed}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
