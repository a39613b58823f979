#!/usr/bin/env python3
"""Train the RTL sequencer on the behavioural receiver of one slice.json."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

import sim  # noqa: E402

# words counted per measurement: eight PRBS7 periods, or one PRBS15 period
WINDOW = {7: 64, 15: 2048}

REQUIRED = ("vref", "w_pu", "w_pd", "trims", "timeouts", "flags", "anchors", "cycles",
            "self_test_range")


def train(slice_path, out, trace=None, folder=None, prbs=15, seed=1, window=None,
          word_by_word=False):
    """Run the training and return its result; raises on any failure to finish."""
    from model.slice import load

    window = window or WINDOW[prbs]
    if not 1 <= window <= 4095:
        raise sim.SimError(f"a window of {window} words does not fit the WINDOW register")
    slice_path = Path(slice_path).resolve()
    load(slice_path)
    folder = Path(folder or ROOT / "build" / "logic" / "train").resolve()
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    settings = {"DQ_SLICE": slice_path, "DQ_OUT": out, "DQ_PRBS": prbs, "DQ_SEED": seed,
                "DQ_WINDOW": window, "DQ_AHEAD": 0 if word_by_word else 1,
                "DQ_TRACE": Path(trace).resolve() if trace else ""}
    runner = sim.build(folder / "sim")
    outcome = sim.run(runner, "training", folder / "sim", settings)
    if "train_slice" not in outcome or not outcome["train_slice"].passed:
        raise sim.SimError(f"the training simulation failed (log in {folder / 'sim'})")
    if not out.is_file():
        raise sim.SimError(f"the training simulation wrote no {out}")
    result = json.loads(out.read_text())
    missing = [key for key in REQUIRED if key not in result]
    if missing:
        raise sim.SimError(f"{out} lacks {missing}")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slice", required=True, help="slice.json of one corner")
    parser.add_argument("--out", required=True, help="train.json to write")
    parser.add_argument("--trace", help="CSV of codes and error counts per measurement")
    parser.add_argument("--dir", help="run folder (default build/logic/train)")
    parser.add_argument("--prbs", type=int, choices=(7, 15), default=15)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--window", type=int, help="16-bit words per measurement "
                        "(default 64 for PRBS7, 2048 for PRBS15)")
    parser.add_argument("--word-by-word", action="store_true",
                        help="call the receiver on every word instead of planning the words "
                        "ahead (the slow reference)")
    args = parser.parse_args()
    try:
        result = train(args.slice, args.out, args.trace, args.dir, args.prbs, args.seed,
                       args.window, args.word_by_word)
    except Exception as error:
        print(f"train.py: {error}", file=sys.stderr)
        return 1
    for key in ("vref", "w_pu", "w_pd", "timeouts", "cycles"):
        print(f"{key} = {result[key]}")
    print("trims = " + " ".join(str(t) for t in result["trims"]))
    print(f"anchor_low_tap = {result['anchors']['low']}")
    print(f"anchor_high_tap = {result['anchors']['high']}")
    print(f"self_test_range = {result['self_test_range'][0]} {result['self_test_range'][1]}")
    raised = [name for name, on in result["flags"].items() if on]
    print("flags = " + (" ".join(raised) if raised else "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
