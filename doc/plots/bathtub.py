#!/usr/bin/env python3
"""Model bathtub at the sampler for the optimum codes, the widest pair and the best single
weight, all at the VREF that the sequencer trains to."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import ModelError, ber, eye, train_target  # noqa: E402
from model.margin import timing_margins  # noqa: E402
from model.sampler import decision_view  # noqa: E402
from model.slice import load  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("slice", help="slice.json of one corner")
    parser.add_argument("output", nargs="?", help="PNG (default doc/plots/bathtub_CORNER.png)")
    args = parser.parse_args()
    slice = load(args.slice)
    output = (Path(args.output) if args.output
              else ROOT / "doc" / "plots" / f"bathtub_{slice.corner}.png")
    codes = train_target.optimum(slice)
    margins = timing_margins(slice)
    w_pu, w_pd = margins["asymmetric_codes"]
    pair = dict(codes, w_pu=w_pu, w_pd=w_pd)
    single = dict(codes, w_pu=margins["single_code"], w_pd=margins["single_code"])
    centre = decision_view(slice)[1]

    figure, axis = plt.subplots(figsize=(5, 3.2))
    for label, chosen, width in (
            (f"optimum W_PU {codes['w_pu']}, W_PD {codes['w_pd']}", codes, margins["optimum_s"]),
            (f"widest W_PU {w_pu}, W_PD {w_pd}", pair, margins["asymmetric_s"]),
            (f"single W {margins['single_code']}", single, margins["single_s"])):
        phases, _, logs = ber.bathtub(slice, *eye.thresholds(slice, chosen))
        axis.plot((phases - centre) * 1e12, logs.clip(min=-20),
                  label=f"{label}: {width * 1e12:.0f} ps at 1e-12")
    axis.axhline(-12, color="k", linewidth=0.6)
    axis.set_ylim(-20, 0)
    axis.set_xlim(-slice.ui * 0.8e12, slice.ui * 0.8e12)
    axis.set_xlabel("sampling phase from the model's centre (ps)")
    axis.set_ylabel("log10 BER estimate")
    axis.set_title(f"Bathtub at the sampler, model, {slice.corner} ({slice.source})\n"
                   f"VREF {codes['vref']}, trained anchor on PRBS{train_target.TRAINING_PRBS}, "
                   f"noise {slice.noise * 1e3:.1f} mV rms, "
                   f"jitter {slice.jitter * 1e12:.1f} ps rms", fontsize=8)
    axis.legend(fontsize=7, loc="upper center")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=70)
    print(f"wrote {output}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"bathtub.py: {error}", file=sys.stderr)
        sys.exit(1)
