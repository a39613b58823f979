#!/usr/bin/env python3
"""Route dq_logic through the stock OpenROAD flow (sky130hd) and print its slack and violations."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
sys.path.insert(0, str(ROOT / "tb"))

from sim import SOURCES  # noqa: E402
RESULTS = Path("results/sky130hd/dq_logic/base")
REPORTS = Path("reports/sky130hd/dq_logic/base")
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
# Detailed routing gains little past four threads.
MAX_CORES = 4

# Liberty and RC scale of each corner. The platform extracts at nominal RC, and the kit's
# max and min RC lie about 10 % either side of it.
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", 1.1),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", 0.9),
}

NUMBER = re.compile(r"^\s*(\w+) = (\S+)\s*$", re.M)


class FlowError(Exception):
    pass


def figures(text, names, source):
    """The 'name = number' lines of a report; every name must be there once, as a number."""
    found = {}
    for name, value in NUMBER.findall(text):
        if name not in names:
            continue
        if name in found:
            raise FlowError(f"{source}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]):
            raise FlowError(f"{source}: {name} = {value} is not a number")
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{source}: no {', '.join(missing)}")
    return found


def slack(text, name, source):
    """One slack in ns; a path group with nothing constrained reads as a huge number."""
    value = figures(text, [name], source)[name]
    if abs(value) > 1e3:
        raise FlowError(f"{source}: {name} = {value:g}, so no path was timed")
    return value


def route_drc(text, source):
    """Violations in the detailed router's report (one 'violation type:' line each)."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0:
        raise FlowError(f"{source}: not empty, but no violation could be read")
    return count


def router_total(text, source):
    """The router's own final count: the last 'Number of violations = N' in its log."""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError(f"{source}: the detailed router printed no violation count")
    return int(counts[-1])


def antennas(text, source):
    """Nets that break the antenna rule, from check_antennas."""
    found = re.findall(r"Found (\d+) net violations", text)
    if len(found) != 1:
        raise FlowError(f"{source}: no single antenna summary (found {len(found)})")
    return int(found[0])


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run(command, log, **settings):
    environment = dict(os.environ, **{key: str(value) for key, value in settings.items()})
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                              env=environment, cwd=log.parent)
    if done.returncode != 0:
        tail = "".join(read(log).splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} exited with {done.returncode}; see {log}\n{tail}")
    return read(log)


def require_tools():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for tool in ("make", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")


def cores():
    """Threads of the flow: NUM_CORES when set, else the cores this process may use (as
    nproc counts them), at most four."""
    setting = os.environ.get("NUM_CORES")
    if setting is None:
        return min(len(os.sched_getaffinity(0)), MAX_CORES)
    if not setting.isdigit() or int(setting) < 1:
        raise FlowError(f"NUM_CORES = {setting!r} is not a thread count")
    return min(int(setting), MAX_CORES)


def flow(work, threads):
    """The stock flow from the RTL to 6_final.gds in work."""
    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"DQ_ROOT={ROOT}", f"NUM_CORES={threads}",
         "VERILOG_FILES=" + " ".join(str(path) for path in SOURCES), "finish"],
        work / "flow.log")
    gds = work / RESULTS / "6_final.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise FlowError(f"the flow wrote no {gds}")


def corner(work, name, routing):
    """Our own timing of 6_final.odb at one corner, and with routing its antennas and nets."""
    liberty, scale = CORNERS[name]
    folder = work / f"sta_{name}"
    folder.mkdir()
    text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "report.tcl")],
               folder / "report.log",
               DQ_LIBERTY=Path(os.environ["PDK_ROOT"], LIBERTY, liberty),
               DQ_ODB=work / RESULTS / "6_final.odb", DQ_SDC=FLOW / "constraint.sdc",
               DQ_RCX=Path(os.environ["FLOW_HOME"], "platforms/sky130hd/rcx_patterns.rules"),
               DQ_RC_SCALE=scale, DQ_DIR=folder, DQ_ROUTING=int(routing))
    source = folder / "report.log"
    result = {"setup": slack(text, "setup_slack_ns", source),
              "hold": slack(text, "hold_slack_ns", source),
              "word_setup": slack(text, "word_setup_slack_ns", source),
              "word_hold": slack(text, "word_hold_slack_ns", source)}
    if routing:
        result.update(figures(text, ["unrouted_nets", "cells", "core_area_um2"], source))
        result["antennas"] = antennas(text, source)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, help="run folder (default build/flow)")
    parser.add_argument("--no-flow", action="store_true",
                        help="check the routed block already in the run folder")
    args = parser.parse_args()
    work = args.dir or (Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR")
                        else ROOT / "build" / "flow")
    work = work.resolve()
    start = time.monotonic()
    try:
        require_tools()
        if not args.no_flow:
            if work.exists():
                shutil.rmtree(work)
            work.mkdir(parents=True)
            flow(work, cores())
        for name in CORNERS:
            if (work / f"sta_{name}").exists():
                shutil.rmtree(work / f"sta_{name}")
        slow = corner(work, "slow", routing=True)
        fast = corner(work, "fast", routing=False)
        drc_report = work / REPORTS / "5_route_drc.rpt"
        drc = route_drc(read(drc_report), drc_report)
        route_log = work / "logs/sky130hd/dq_logic/base/5_2_route.log"
        total = router_total(read(route_log), route_log)
        if total != drc:
            raise FlowError(f"the router counted {total} violations and its report holds {drc}")
    except FlowError as error:
        print(f"flow/run.py: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    unrouted = int(slow["unrouted_nets"])
    antenna = slow["antennas"]
    print(f"setup_slack_ns = {slow['setup']:.4f}")
    print(f"hold_slack_ns = {fast['hold']:.4f}")
    print(f"violations = {drc + antenna + unrouted}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"unrouted_nets = {unrouted}")
    print(f"setup_slack_fast_ns = {fast['setup']:.4f}")
    print(f"hold_slack_slow_ns = {slow['hold']:.4f}")
    print(f"word_setup_slack_ns = {slow['word_setup']:.4f}")
    print(f"word_hold_slack_ns = {fast['word_hold']:.4f}")
    print(f"cells = {int(slow['cells'])}")
    print(f"core_area_um2 = {slow['core_area_um2']:.0f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
