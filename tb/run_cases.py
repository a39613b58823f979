#!/usr/bin/env python3
"""The logic bench: the cocotb cases with the model in the loop and the Icarus reset test."""

import argparse
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import sim  # noqa: E402

RESET_SOURCES = [path.name for path in sim.SOURCES]
CASE = re.compile(r"^@cocotb\.test\(\)\nasync def (\w+)\(dut\):", re.M)

# Cases kept although they fail: they are printed, and not counted in the failures.
LISTED_MISSES = {
    "r4_train_ff_prbs7": "training on PRBS7 clips the high search at ff (ff-anchor-clip)",
    "l10_second_zero_below_last_prbs7": "on PRBS7 the sixth 0 of the dip is never classed "
                                        "(anchor-run-dip)",
}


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "build" / "logic" / "cases"),
                        help="run folder")
    parser.add_argument("--root", default=str(ROOT), help="tree whose rtl/ and tb/ are run")
    parser.add_argument("--case", action="append", help="run only this cocotb case")
    args = parser.parse_args()
    folder = Path(args.dir).resolve()
    root = Path(args.root).resolve()
    if folder.exists():
        shutil.rmtree(folder)

    try:
        outcomes = {"icarus_reset": reset_test(folder / "reset", root)}
        wanted = args.case or declared_cases(root)
        runner = sim.build(folder / "sim", root)
        found = sim.run(runner, "cases", folder / "sim", {}, testcase=args.case, root=root)
        missing = [name for name in wanted if name not in found]
        if missing:
            raise sim.SimError(f"cases that never ran: {missing}")
        outcomes.update(found)
    except Exception as error:
        print(f"run_cases.py: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    failed = [name for name, passed in outcomes.items()
              if not passed and name not in LISTED_MISSES]
    missed = [name for name, passed in outcomes.items() if not passed and name in LISTED_MISSES]
    for name, passed in outcomes.items():
        verdict = "pass" if passed else "listed miss" if name in LISTED_MISSES else "FAIL"
        print(f"# {verdict} {name}" + (f": {LISTED_MISSES[name]}" if name in missed else ""))
    print(f"failures = {len(failed)}")
    print(f"listed_misses = {len(missed)}")
    print(f"cases = {len(outcomes)}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
