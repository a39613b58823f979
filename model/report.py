"""Model figures of one corner as name = number lines."""

import argparse
import sys

import numpy as np

from . import ModelError
from .ber import estimate
from .eye import pattern_eye
from .margin import free_timing_margins, gain_pct, margins, timing_margins
from .prbs import period
from .sampler import decision_view, levels
from .slice import load
from .train_target import TRAINING_PRBS, optimum

# the lane sends PRBS7, four periods so that every unit sees every history
LANE_PRBS = 7
LANE_PERIODS = 4


def figures(slice):
    """Every figure on the training pattern, but the pattern eye on the lane's own."""
    best = optimum(slice)
    pad = best["pad_eyes"]
    edges, instant = decision_view(slice)
    sampler = levels(edges, slice.ui, instant)
    voltage = margins(slice)
    rate = estimate(slice)
    timing = timing_margins(slice)
    free = free_timing_margins(slice)
    lane = pattern_eye(slice, best, period(LANE_PRBS) * LANE_PERIODS)
    p_pu = slice.edges.pulse("up", slice.ui, slice.phase, 3)
    p_pd = slice.edges.pulse("down", slice.ui, slice.phase, 3)
    return {
        "phase_ps": slice.phase * 1e12,
        "pad_eye_after1_mv": pad["after1"]["eye"] * 1e3,
        "pad_eye_after0_mv": pad["after0"]["eye"] * 1e3,
        "pad_centre_after1_v": pad["after1"]["centre"],
        "pad_centre_after0_v": pad["after0"]["centre"],
        "sampler_eye_after1_mv": (sampler["l1"] - sampler["h1"]) * 1e3,
        "sampler_eye_after0_mv": (sampler["l0"] - sampler["h0"]) * 1e3,
        "p_pu0_mv": p_pu[0] * 1e3, "p_pu1_mv": p_pu[1] * 1e3, "p_pu2_mv": p_pu[2] * 1e3,
        "p_pd0_mv": p_pd[0] * 1e3, "p_pd1_mv": p_pd[1] * 1e3, "p_pd2_mv": p_pd[2] * 1e3,
        "v_mid_v": best["v_mid"],
        "low_anchor_v": best["low_anchor"],
        "high_anchor_v": best["high_anchor"],
        "anchor_low_tap": best["low_tap"],
        "anchor_high_tap": best["high_tap"],
        "anchor_clipped": int(best["anchor_clipped"]),
        "optimum_vref": best["vref"],
        "optimum_w_pu": best["w_pu"],
        "optimum_w_pd": best["w_pd"],
        "optimum_w_pu_mv": best["w_pu_mv"],
        "optimum_w_pd_mv": best["w_pd_mv"],
        "optimum_w_pu_clipped": int(best["w_pu_clipped"]),
        "optimum_w_pd_clipped": int(best["w_pd_clipped"]),
        "pattern_w_pu_mv": best["w_pu_pattern_mv"],
        "pattern_w_pd_mv": best["w_pd_pattern_mv"],
        "p_pu1_half_mv": best["p_pu1_half_mv"],
        "p_pd1_half_mv": best["p_pd1_half_mv"],
        "p_pu1_half_code": best["w_pu_half_code"],
        "p_pd1_half_code": best["w_pd_half_code"],
        "summer_out_eye_prbs7_mv": lane["eye_mv"],
        "margin_asym_mv": voltage["asymmetric"] * 1e3,
        "margin_single_mv": voltage["single"] * 1e3,
        "margin_single_weight_mv": voltage["single_w"] * 1e3,
        "margin_codes_mv": voltage["codes"] * 1e3,
        "ber_log10": rate["ber_log10"],
        "ber_distance_mv": rate["distance_v"] * 1e3,
        "sigma_noise_mv": rate["sigma_noise_v"] * 1e3,
        "sigma_jitter_ps": rate["sigma_jitter_s"] * 1e12,
        "timing_margin_optimum_ps": timing["optimum_s"] * 1e12,
        "timing_margin_asym_ps": timing["asymmetric_s"] * 1e12,
        "timing_margin_asym_w_pu": timing["asymmetric_codes"][0],
        "timing_margin_asym_w_pd": timing["asymmetric_codes"][1],
        "timing_margin_single_ps": timing["single_s"] * 1e12,
        "timing_margin_single_code": timing["single_code"],
        "asym_margin_gain_pct": gain_pct(timing),
        "asym_margin_gain_optimum_pct": gain_pct(dict(timing, asymmetric_s=timing["optimum_s"])),
        "free_timing_margin_asym_ps": free["asymmetric_s"] * 1e12,
        "free_timing_margin_asym_vref": free["asymmetric_codes"][0],
        "free_timing_margin_single_ps": free["single_s"] * 1e12,
        "free_timing_margin_single_vref": free["single_codes"][0],
        "free_timing_margin_single_code": free["single_codes"][1],
        "asym_margin_gain_free_pct": gain_pct(free),
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.report")
    parser.add_argument("slice", help="slice.json of one corner")
    args = parser.parse_args(argv)
    slice = load(args.slice)
    print(f"# model figures at {slice.corner} ({slice.source}): V_mid and VREF by the anchor "
          f"step on PRBS{TRAINING_PRBS}, pattern eye on PRBS{LANE_PRBS}; pad_* at D_RX, "
          f"sampler_* and the margins at the sampler (input-referred), summer_out_* "
          f"differential")
    for name, value in figures(slice).items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ModelError as error:
        print(f"model.report: {error}", file=sys.stderr)
        sys.exit(1)
