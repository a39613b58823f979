"""Voltage and timing margins at the sampler: twice the smallest distance from a threshold to a
level, and the width of the bathtub at 1e-12."""

import math

import numpy as np

from . import ModelError
from .ber import jitter_opening, log10_rate, opening, phase_levels
from .eye import thresholds
from .sampler import decision_view, distance, levels
from .slice import CODES
from .train_target import VREF_CODES, optimum

JITTER_SLACK = 0.05e-12


def asymmetric(worst, middle, w_pu_range, w_pd_range):
    """Best margin with VREF at middle and each weight at its own sub-eye centre, clipped to
    the weight range: (margin, T1, T0)."""
    after1 = np.clip(0.5 * (worst["l1"] + worst["h1"]), middle + w_pu_range[0],
                     middle + w_pu_range[1])
    after0 = np.clip(0.5 * (worst["l0"] + worst["h0"]), middle - w_pd_range[1],
                     middle - w_pd_range[0])
    return float(2 * distance(worst, after1, after0)), float(after1), float(after0)


def single(worst, middle, w_range):
    """Best margin with VREF at middle and one weight W for both polarities: (margin, W).

    The distances rising with W have the floor a + W and those falling with W the floor
    b - W, so the best W is (b - a)/2 within the range.
    """
    a = min(middle - worst["h1"], worst["l0"] - middle)
    b = min(worst["l1"] - middle, middle - worst["h0"])
    weight = float(np.clip(0.5 * (b - a), w_range[0], w_range[1]))
    return 2 * min(a + weight, b - weight), weight


def margins(slice, bits=None):
    """Voltage margins (V) at the sampler for asymmetric weights, the best single weight and
    the optimum codes, each with VREF at the trained anchor on the training pattern unless
    bits are given.

    The optimum codes come from the pad's own edges, as the training row takes them, and are
    judged here behind the summer's pole like the other two.
    """
    edges, phase = decision_view(slice)
    worst = levels(edges, slice.ui, phase)
    codes = optimum(slice, bits)
    v_ref = slice.tap(slice.tap_offset + codes["vref"])
    w_pu = (slice.w_pu_mv.min() * 1e-3, slice.w_pu_mv.max() * 1e-3)
    w_pd = (slice.w_pd_mv.min() * 1e-3, slice.w_pd_mv.max() * 1e-3)
    w_both = (max(w_pu[0], w_pd[0]), min(w_pu[1], w_pd[1]))
    asym, after1, after0 = asymmetric(worst, v_ref, w_pu, w_pd)
    one, weight = single(worst, v_ref, w_both)
    code_after1, code_after0 = thresholds(slice, codes)
    return {"asymmetric": asym, "asymmetric_t1": after1, "asymmetric_t0": after0,
            "single": one, "single_w": weight, "vref": codes["vref"], "v_ref": v_ref,
            "codes": float(2 * distance(worst, code_after1, code_after0)), "levels": worst}


# timing margins at 1e-12

def threshold_pair(slice, codes):
    """(T1, T0) of codes (VREF, W_PU, W_PD)."""
    vref, w_pu, w_pd = codes
    return thresholds(slice, {"vref": vref, "w_pu": w_pu, "w_pd": w_pd})


def bathtub_width(slice, codes, jitter=None):
    """Width of the bathtub at 1e-12 at the sampler for codes (VREF, W_PU, W_PD)."""
    phases, worst = phase_levels(slice)
    distances = distance(worst, *threshold_pair(slice, codes))
    jitter = slice.jitter if jitter is None else jitter
    return jitter_opening(phases, distances, slice.noise, jitter)


def widest(slice, candidates):
    """Widest bathtub at 1e-12 over candidate codes (VREF, W_PU, W_PD): (width, codes).

    Jitter only narrows a bathtub, so the candidates are judged with their jitter in the
    order of their noise-only widths, until that width falls below the best found. Codes that
    give the same two thresholds are judged once, and ties go to the first candidate.
    """
    if not candidates:
        raise ModelError("no candidate codes")
    first = {}
    for codes in candidates:
        pair = tuple(round(value, 9) for value in threshold_pair(slice, codes))
        first.setdefault(pair, codes)
    phases, worst = phase_levels(slice)
    after1, after0 = (np.array(side)[:, None] for side in zip(*first))
    distances = np.minimum.reduce([worst["l1"] - after1, after1 - worst["h1"],
                                   worst["l0"] - after0, after0 - worst["h0"]])
    rough = np.array([opening(phases, logs) for logs in log10_rate(distances, slice.noise)])
    best_width, best = -1.0, None
    for k in np.argsort(-rough, kind="stable"):
        if rough[k] < best_width:
            break
        width = jitter_opening(phases, distances[k], slice.noise, slice.jitter)
        if width > rough[k] + JITTER_SLACK:
            raise ModelError(f"jitter widened a bathtub from {rough[k] * 1e12:.2f} ps to "
                             f"{width * 1e12:.2f} ps")
        if width > best_width or (width == best_width and k < best):
            best_width, best = width, k
    return best_width, list(first.values())[best]


def timing_margins(slice, bits=None, vref=None):
    """Timing margins at 1e-12 at the sampler with VREF shared: for the optimum weights, the
    best pair of weights and the best single weight.

    VREF is the anchor that the sequencer trains to on the training pattern (step 3's rule,
    its rounding), unless bits or a VREF code are given.
    """
    codes = optimum(slice, bits)
    vref = codes["vref"] if vref is None else int(vref)
    pair_width, pair = widest(slice, [(vref, a, b) for a in range(CODES) for b in range(CODES)])
    single_width, one = widest(slice, [(vref, w, w) for w in range(CODES)])
    return {"vref": vref,
            "optimum_s": bathtub_width(slice, (vref, codes["w_pu"], codes["w_pd"])),
            "asymmetric_s": pair_width, "asymmetric_codes": pair[1:],
            "single_s": single_width, "single_code": one[1]}


def free_timing_margins(slice):
    """Timing margins at 1e-12 at the sampler with each side at its own best VREF: the best
    pair of weights and the best single weight, each with its codes (VREF, W_PU, W_PD)."""
    pair_width, pair = widest(slice, [(v, a, b) for v in range(VREF_CODES)
                                      for a in range(CODES) for b in range(CODES)])
    single_width, one = widest(slice, [(v, w, w) for v in range(VREF_CODES)
                                       for w in range(CODES)])
    return {"asymmetric_s": pair_width, "asymmetric_codes": pair,
            "single_s": single_width, "single_codes": one}


def gain_pct(margins):
    """Asymmetric timing margin over the single weight's, less one, in percent."""
    if margins["single_s"] == 0:
        return math.inf if margins["asymmetric_s"] > 0 else 0.0
    return 100 * (margins["asymmetric_s"] / margins["single_s"] - 1)


def asym_margin_gain_pct(slice, bits=None, vref=None):
    """Timing margin at 1e-12 with the best pair of weights over that with the best single
    weight, less one, in percent, both at the VREF that the sequencer trains to."""
    return gain_pct(timing_margins(slice, bits, vref))


def asym_margin_gain_free_pct(slice):
    """The same gain with VREF free for both, each at its own best VREF. No pattern enters,
    because the levels are the worst case over every bit stream."""
    return gain_pct(free_timing_margins(slice))
