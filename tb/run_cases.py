#!/usr/bin/env python3
"""The logic bench: the cocotb cases with the model in the loop and the Icarus reset test."""

import argparse
import copy
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import sim  # noqa: E402

RESET_SOURCES = [path.name for path in sim.SOURCES]
# simulations run side by side, at most one a core
JOBS = 3
CASE = re.compile(r"^@cocotb\.test\(\)\nasync def (\w+)\(dut\):", re.M)

# Cases kept although they fail, each with the checks it is expected to fail and the reason.
# They are printed and not counted in the failures, unless they fail some other check or fail
# without naming their checks (an exception or a crash).
LISTED_MISSES = {
    "r4_train_ff_prbs7": (("not_clipped", "w_pu", "w_pd"),
                          "training on PRBS7 clips the high search at ff (ff-anchor-clip)"),
    "r4_train_ff_calibrated": (("not_clipped",),
                               "the high search raises its clipped flag on the ff slice of the "
                               "calibrated driver, with every code on its optimum "
                               "(ff-anchor-clip)"),
    "l10_second_zero_below_last_prbs7": (("low_anchor",),
                                         "on PRBS7 the sixth 0 of the dip is never classed "
                                         "(anchor-run-dip)"),
}

# Short cases run one after another in one simulator, which saves a start-up each.
SHARED = [
    ["offset_beyond_trim", "r1_prbs7_sent_as_prbs15", "r1_one_error_counted_once",
     "r1_lost_lock_and_reseed", "r11_writes_during_traffic"],
    ["s8_timeout_offset", "s8_timeout_lock", "s8_timeout_anchor", "s8_timeout_w_pu",
     "s8_timeout_w_pd", "s8_timeout_selftest"],
]


def verdict(name, outcome):
    """("pass", "listed miss" or "FAIL", and what to print after the name)."""
    if outcome.passed:
        return "pass", ""
    failed = outcome.failed_checks
    if name in LISTED_MISSES:
        expected, reason = LISTED_MISSES[name]
        if failed and set(failed) <= set(expected):
            return "listed miss", f"{reason}, fails {' '.join(failed)}"
    if failed:
        return "FAIL", f"fails {' '.join(failed)}"
    return "FAIL", outcome.message.splitlines()[0] if outcome.message else "no message"


def simulations(wanted):
    """The cases in groups, one group a simulator, each group in declared order."""
    groups = []
    placed = set()
    for name in wanted:
        if name in placed:
            continue
        group = next(([n for n in wanted if n in shared] for shared in SHARED if name in shared),
                     [name])
        groups.append(group)
        placed.update(group)
    return groups


def declared_cases(root=ROOT):
    names = CASE.findall((root / "tb" / "cases.py").read_text())
    if not names:
        raise sim.SimError("tb/cases.py declares no case")
    return names


def reset_test(folder, root=ROOT):
    """Icarus reset test; True when it passes, raises when it could not run."""
    sim.require_tools()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    sources = [str(root / "rtl" / name) for name in RESET_SOURCES] + [str(root / "tb" / "reset_tb.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources],
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise sim.SimError(f"iverilog failed on the reset test:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise sim.SimError(f"vvp failed on the reset test:\n{run.stderr}")
    checks = re.search(r"^reset_checks = (\d+)$", run.stdout, re.M)
    unknown = re.search(r"^reset_unknown = (\d+)$", run.stdout, re.M)
    if not checks or not unknown:
        raise sim.SimError("the reset test printed no result")
    if int(checks.group(1)) < 1000:
        raise sim.SimError(f"the reset test made only {checks.group(1)} checks")
    return int(unknown.group(1)) == 0


def run_group(names, runner, image, folder, root):
    """Cases in one simulator and folder, on the shared image."""
    # each thread sets up its own copy, because the runner keeps its settings on itself
    found = sim.run(copy.copy(runner), "cases", folder, {}, testcase=list(names), root=root,
                    image=image)
    if list(found) != list(names):
        raise sim.SimError(f"cases {names} ran as {list(found)} (log in {folder})")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "build" / "logic" / "cases"),
                        help="run folder")
    parser.add_argument("--root", default=str(ROOT), help="tree whose rtl/ and tb/ are run")
    parser.add_argument("--case", action="append", help="run only this cocotb case")
    parser.add_argument("--jobs", type=int, default=min(JOBS, len(os.sched_getaffinity(0))),
                        help="simulations at a time")
    args = parser.parse_args()
    folder = Path(args.dir).resolve()
    root = Path(args.root).resolve()
    if folder.exists():
        shutil.rmtree(folder)

    pool = ThreadPoolExecutor(max_workers=max(args.jobs, 1))
    try:
        declared = declared_cases(root)
        unknown = [name for name in args.case or [] if name not in declared]
        if unknown:
            raise sim.SimError(f"no such case: {unknown}")
        wanted = [name for name in declared if not args.case or name in args.case]
        image = folder / "build"
        runner = sim.build(image, root)
        reset = pool.submit(reset_test, folder / "reset", root)
        groups = [pool.submit(run_group, names, runner, image, folder / "cases" / names[0], root)
                  for names in simulations(wanted)]
        found = {}
        for job in groups:
            found.update(job.result())
        outcomes = {"icarus_reset": sim.Outcome(reset.result(), (), "the reset test failed")}
        outcomes.update((name, found[name]) for name in wanted)
    except Exception as error:
        pool.shutdown(cancel_futures=True)
        print(f"run_cases.py: {error}", file=sys.stderr)
        return 1
    pool.shutdown()

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    verdicts = {name: verdict(name, outcome) for name, outcome in outcomes.items()}
    for name, (kind, detail) in verdicts.items():
        print(f"# {kind} {name}" + (f": {detail}" if detail else ""))
    print(f"failures = {sum(kind == 'FAIL' for kind, _ in verdicts.values())}")
    print(f"listed_misses = {sum(kind == 'listed miss' for kind, _ in verdicts.values())}")
    print(f"cases = {len(outcomes)}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
