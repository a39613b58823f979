#!/usr/bin/env python3
"""hookback-dq receiver benches: `blocks` measures the blocks and runs the model, `weights`
measures the weight tables alone, `lane` also trains the sequencer and runs PRBS7 through the
whole transistor slice, and `lane2g` does the same at 2.0 Gb/s."""

import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

MODES = {"blocks": ("blocks", []), "weights": ("weights", []), "lane": ("lane", []),
         "lane2g": ("lane", ["--rate", "2.0"])}


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in MODES:
        print(f"usage: rx.py {{{'|'.join(MODES)}}} [options]", file=sys.stderr)
        return 2
    mode = sys.argv[1]
    module, options = MODES[mode]
    bench = importlib.import_module(module)
    sys.argv = [f"rx.py {mode}"] + options + sys.argv[2:]
    return bench.main()


if __name__ == "__main__":
    sys.exit(main())
