#!/usr/bin/env python3
"""Run one ngspice deck at one corner in its own folder, outside signoff."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner import ROOT, header_text  # noqa: E402


def cell_text(names):
    text = []
    for name in names:
        path = ROOT / "spice" / f"{name}.spice"
        if not path.exists():
            path = ROOT / name
        text.append(path.read_text())
    return "\n".join(text)


def run(deck, corner, folder, cells, seed=1, timeout=3600):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text(corner, seed))
    (folder / "cells.spice").write_text(cell_text(cells))
    shutil.copy(deck, folder / Path(deck).name)
    log = folder / "ngspice.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "Error" in text and "simulation(s) aborted" in text:
        raise SystemExit(f"ngspice failed in {folder} (see {log})")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True, help="run folder, one per worker")
    parser.add_argument("--cells", nargs="*", default=[],
                        help="block names under spice/ (or paths) written to cells.spice")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    text = run(args.deck, args.corner, args.dir, args.cells, args.seed)
    for line in text.splitlines():
        if " = " in line and not line.startswith(("*", "Warning")):
            print(line.strip())


if __name__ == "__main__":
    main()
