"""Voltage and timing margins: twice the smallest distance from a threshold to a level, and
the width of the bathtub at 1e-12."""

import math

import numpy as np

from .ber import opening, phase_levels, with_jitter
from .eye import thresholds
from .prbs import period
from .sampler import decision_view, distance, levels
from .train_target import optimum, v_mid

SHORTLIST = 20e-12


def asymmetric(worst, middle, w_pu_range, w_pd_range):
    """Best margin with VREF at V_mid and each weight at its own sub-eye centre, clipped to
    the weight range: (margin, T1, T0)."""
    after1 = np.clip(0.5 * (worst["l1"] + worst["h1"]), middle + w_pu_range[0],
                     middle + w_pu_range[1])
    after0 = np.clip(0.5 * (worst["l0"] + worst["h0"]), middle - w_pd_range[1],
                     middle - w_pd_range[0])
    return float(2 * distance(worst, after1, after0)), float(after1), float(after0)


def single(worst, middle, w_range):
    """Best margin with VREF at V_mid and one weight W for both polarities: (margin, W).

    The distances rising with W have the floor a + W and those falling with W the floor
    b - W, so the best W is (b - a)/2 within the range.
    """
    a = min(middle - worst["h1"], worst["l0"] - middle)
    b = min(worst["l1"] - middle, middle - worst["h0"])
    weight = float(np.clip(0.5 * (b - a), w_range[0], w_range[1]))
    return 2 * min(a + weight, b - weight), weight


def margins(slice, bits):
    """Voltage margins (V) at the sampler for asymmetric weights, the best single weight and
    the optimum codes, each with VREF at V_mid.

    The optimum codes come from the pad's own edges, as the training row takes them, and are
    judged here behind the summer's pole like the other two.
    """
    edges, phase = decision_view(slice)
    worst = levels(edges, slice.ui, phase)
    middle = v_mid(edges, slice.ui, phase, bits)[0]
    w_pu = (slice.w_pu_mv.min() * 1e-3, slice.w_pu_mv.max() * 1e-3)
    w_pd = (slice.w_pd_mv.min() * 1e-3, slice.w_pd_mv.max() * 1e-3)
    w_both = (max(w_pu[0], w_pd[0]), min(w_pu[1], w_pd[1]))
    asym, after1, after0 = asymmetric(worst, middle, w_pu, w_pd)
    one, weight = single(worst, middle, w_both)
    codes = optimum(slice, bits)
    code_after1, code_after0 = thresholds(slice, codes)
    return {"asymmetric": asym, "asymmetric_t1": after1, "asymmetric_t0": after0,
            "single": one, "single_w": weight, "v_mid": middle,
            "codes": float(2 * distance(worst, code_after1, code_after0)), "levels": worst}


def timing_margins(slice, bits):
    """Timing margins at 1e-12 with VREF at the optimum code: for the optimum weights, the
    best pair of weights and the best single weight.

    Jitter narrows every bathtub by about the same width, so only the pairs whose noise-only
    opening comes within SHORTLIST of the widest get the full calculation.
    """
    codes = optimum(slice, bits)
    phases, worst = phase_levels(slice)

    def width(w_pu, w_pd, jitter):
        after1, after0 = thresholds(slice, dict(codes, w_pu=w_pu, w_pd=w_pd))
        distances = distance(worst, after1, after0)
        return opening(phases, with_jitter(phases, distances, slice.noise, jitter))

    def widest(pairs):
        rough = {pair: width(*pair, 0.0) for pair in pairs}
        limit = max(rough.values()) - SHORTLIST
        full = {pair: width(*pair, slice.jitter) for pair in pairs if rough[pair] >= limit}
        pair = max(full, key=full.get)
        return full[pair], pair

    pair_width, pair = widest([(a, b) for a in range(16) for b in range(16)])
    single_width, (weight, _) = widest([(w, w) for w in range(16)])
    return {"optimum_s": width(codes["w_pu"], codes["w_pd"], slice.jitter),
            "asymmetric_s": pair_width, "asymmetric_codes": pair,
            "single_s": single_width, "single_code": weight}


def gain_pct(margins):
    """Asymmetric timing margin over the single weight's, less one, in percent."""
    if margins["single_s"] == 0:
        return math.inf if margins["asymmetric_s"] > 0 else 0.0
    return 100 * (margins["asymmetric_s"] / margins["single_s"] - 1)


def asym_margin_gain_pct(slice, bits=None):
    """Timing margin at 1e-12 with asymmetric weights over that with the best single weight,
    less one, in percent, on PRBS7 unless bits are given."""
    return gain_pct(timing_margins(slice, period(7) if bits is None else bits))
