#!/usr/bin/env python3
"""CPU time of each bench run in a sign-off folder, from the cpu_s line its command printed."""

import re
import sys
from pathlib import Path


def main():
    folder = Path(sys.argv[1])
    logs = sorted(folder.glob("spec/*/*/command.log")) + sorted(folder.glob("faults/*/run/spec/*/*/command.log"))
    if not logs:
        print(f"cpu_report: no bench logs under {folder}")
        return 1
    total = 0.0
    print(f"{'bench':<10} {'run':<28} {'CPU s':>8}")
    for log in logs:
        match = re.search(r"^cpu_s = ([0-9.eE+-]+)$", log.read_text(errors="replace"), re.M)
        bench, run = log.parent.parent.name, log.parent.name
        if "faults" in log.parts:
            run = f"{run}, fault {log.parts[log.parts.index('faults') + 1]}"
        if match:
            seconds = float(match.group(1))
            total += seconds
            print(f"{bench:<10} {run:<28} {seconds:>8.0f}")
        else:
            print(f"{bench:<10} {run:<28} no figure (the run failed or timed out)")
    print(f"{'all':<10} {'':<28} {total:>8.0f}  ({total / 60:.1f} CPU-minutes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
