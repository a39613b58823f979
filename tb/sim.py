"""Build dq_logic for Icarus and run cocotb test modules on it."""

import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"

# The model's few matrix products gain nothing from BLAS threads, which would only spin beside
# the simulator, so every bench process and simulator keeps one.
os.environ["OPENBLAS_NUM_THREADS"] = "1"

SOURCES = [ROOT / "rtl" / name for name in
           ("dq_pkg.sv", "word2to1.sv", "prbs_check.sv", "regs.sv", "train.sv", "dq_logic.sv")]
TOP = "dq_bench"


# A case whose named checks fail raises AssertionError with this text and the names.
FAILED_CHECKS = "failed checks:"


class SimError(Exception):
    pass


@dataclass(frozen=True)
class Outcome:
    """One case's result: passed, or the named checks it failed (none when it failed otherwise,
    such as by an exception or a crash)."""
    passed: bool
    failed_checks: tuple = ()
    message: str = ""


def require_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimError(f"{tool} is not on PATH")


def build(folder, root=ROOT):
    """Compile the RTL and the cocotb top into folder; returns the runner."""
    from cocotb_tools.runner import get_runner

    require_tools()
    sources = [root / "rtl" / path.name for path in SOURCES] + [root / "tb" / "dq_bench.sv"]
    for path in sources:
        if not path.is_file():
            raise SimError(f"missing source {path}")
    runner = get_runner("icarus")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner.build(sources=[str(p) for p in sources], hdl_toplevel=TOP,
                 build_dir=str(folder), always=True, timescale=("1ns", "1ps"),
                 log_file=str(folder / "build.log"))
    return runner


def run(runner, module, folder, settings, testcase=None, root=ROOT, image=None):
    """Run one cocotb module in folder, on the build in image (default folder).

    Returns {test name: Outcome} from its results file."""
    folder = Path(folder).resolve()
    image = Path(image).resolve() if image else folder
    results = folder / f"{module}.results.xml"
    if results.exists():
        results.unlink()
    paths = [str(root / "tb"), str(root)]
    if os.environ.get("PYTHONPATH"):
        paths.append(os.environ["PYTHONPATH"])
    environment = {"PYTHONPATH": os.pathsep.join(paths), "PYTHONHASHSEED": "0"}
    environment.update({key: str(v) for key, v in settings.items()})
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, testcase=testcase,
                    build_dir=str(image), test_dir=str(folder), results_xml=str(results),
                    extra_env=environment, seed=1, log_file=str(folder / f"{module}.log"))
    except SystemExit as error:
        raise SimError(f"the simulator of {module} exited with {error.code}") from error
    except Exception as error:
        if not results.is_file():
            raise SimError(f"{module} did not run: {error}") from error
    return outcomes(results)


def outcomes(path):
    """{test name: Outcome} from a results file."""
    if not Path(path).is_file():
        raise SimError(f"no results file {path}")
    tree = ElementTree.parse(path)
    found = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        failure = case.find("failure")
        error = case.find("error")
        if failure is None and error is None:
            found[name] = Outcome(True)
            continue
        entry = failure if failure is not None else error
        message = entry.get("message") or ""
        checks = ()
        if (failure is not None and entry.get("type") == "AssertionError"
                and message.startswith(FAILED_CHECKS)):
            checks = tuple(message[len(FAILED_CHECKS):].split())
        found[name] = Outcome(False, checks, message)
    if not found:
        raise SimError(f"{path} lists no test")
    return found


if __name__ == "__main__":
    sys.exit("sim.py is a module; use tb/train.py or tb/run_cases.py")
