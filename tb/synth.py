#!/usr/bin/env python3
"""Synthesise dq_logic with Yosys (read_slang) and fail on any latch."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

from sim import SOURCES  # noqa: E402

# read_slang turns an always_comb that misses a branch into a loop through its own output
# rather than a $dlatch, so a logic loop counts as a latch too.
LATCH = re.compile(r"Latch inferred|\$dlatch|\$_DLATCH|\$adlatch|\$_SR_|found logic loop")


class SynthError(Exception):
    pass


def synthesise(folder, root=ROOT):
    """Run Yosys; returns (cell count, flop count); raises on a failed run or a latch."""
    if shutil.which("yosys") is None:
        raise SynthError("yosys is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "yosys.log"
    sources = " ".join(str(root / "rtl" / path.name) for path in SOURCES)
    script = f"read_slang {sources} --top dq_logic; synth -top dq_logic; stat"
    run = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script],
                         capture_output=True, text=True)
    if run.returncode != 0 or not log.is_file():
        raise SynthError(f"yosys failed:\n{run.stdout}{run.stderr}")
    text = log.read_text()
    latches = [line.strip() for line in text.splitlines() if LATCH.search(line)]
    if latches:
        raise SynthError("latches or logic loops in the netlist: " + "; ".join(latches[:5]))
    if "=== dq_logic ===" not in text:
        raise SynthError(f"no statistics in {log}")
    last = text.rsplit("=== dq_logic ===", 1)[1]
    cells = re.search(r"^\s+(\d+) cells$", last, re.M)
    if not cells:
        raise SynthError(f"no cell count in {log}")
    flops = sum(int(n) for n in re.findall(r"^\s+(\d+)\s+\$_\w*DFF\w*\s*$", last, re.M))
    return int(cells.group(1)), flops


def main():
    folder = ROOT / "build" / "logic" / "synth"
    try:
        cells, flops = synthesise(folder)
    except SynthError as error:
        print(f"synth.py: {error}", file=sys.stderr)
        return 1
    print(f"cells = {cells}")
    print(f"flops = {flops}")
    print("latches = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
