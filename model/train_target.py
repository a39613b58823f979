"""The training optimum: V_mid and the VREF anchor by step 3's rule, weights at the sub-eye
centres."""

import math

import numpy as np

from . import ModelError
from .pda import pattern_levels, run_levels, worst_eyes
from .prbs import period

RUN = 5
TRAINING_PRBS = 15
VREF_CODES = 64


def training_pattern():
    """One period of the pattern that the sequencer trains on."""
    return period(TRAINING_PRBS)


def run_classes(bits, run=RUN):
    """Masks of a periodic pattern's 0s after run or more 0s and 1s after run or more 1s."""
    bits = np.asarray(bits, dtype=int)
    history = np.stack([np.roll(bits, k) for k in range(1, run + 1)])
    zeros = (bits == 0) & np.all(history == 0, axis=0)
    ones = (bits == 1) & np.all(history == 1, axis=0)
    return zeros, ones


def v_mid(edges, ui, phase, bits):
    """(V_mid, low anchor, high anchor): the highest 0 after five or more 0s, the lowest 1
    after five or more 1s over the periodic pattern, and their midpoint."""
    levels = pattern_levels(edges, bits, ui, phase)
    zeros, ones = run_classes(bits)
    if not zeros.any() or not ones.any():
        raise ModelError(f"the pattern has no run of {RUN + 1} zeros or of {RUN + 1} ones")
    low = float(levels[zeros].max())
    high = float(levels[ones].min())
    return 0.5 * (low + high), low, high


def v_mid_exact(edges, ui, phase):
    """(V_mid, low anchor, high anchor) by the same rule over every bit stream."""
    low, high = run_levels(edges, ui, phase, RUN)
    return 0.5 * (low + high), low, high


def anchor(slice, low, high):
    """VREF code of step 3 from the two long-run levels, with the failing tap of each search.

    With ideal decisions V_LO stepping down first fails a 0 at the highest tap below the low
    level, and V_HI stepping up first fails a 1 at the lowest tap above the high level. The
    code is the midpoint of the two taps rounded up, (low + high + 1) >> 1, which can sit one
    code from the tap nearest V_mid. A search that runs off the string stops on its end tap,
    and a midpoint off the VREF range takes the end code; both are flagged clipped, as in the
    sequencer.
    """
    def position(level):
        if not math.isfinite(level):
            raise ModelError(f"long-run level {level} is not a number")
        return (level / slice.vddq - slice.tap_base) / slice.tap_step

    low_tap = math.ceil(position(low)) - 1
    high_tap = math.floor(position(high)) + 1
    clipped = low_tap < 0 or high_tap > slice.taps - 1
    low_tap, high_tap = max(low_tap, 0), min(high_tap, slice.taps - 1)
    code = (low_tap + high_tap + 1) // 2 - slice.tap_offset
    clipped = clipped or not 0 <= code < VREF_CODES
    code = min(max(code, 0), VREF_CODES - 1)
    return {"code": code, "low_tap": low_tap, "high_tap": high_tap, "clipped": clipped}


def pattern_eyes(edges, ui, phase, bits):
    """Sub-eyes of a periodic pattern's own bits after a 1 and after a 0, as worst_eyes."""
    bits = np.asarray(bits, dtype=int)
    levels = pattern_levels(edges, bits, ui, phase)
    previous = np.roll(bits, 1)
    result = {}
    for bit, name in ((1, "after1"), (0, "after0")):
        ones = levels[(previous == bit) & (bits == 1)]
        zeros = levels[(previous == bit) & (bits == 0)]
        if not ones.size or not zeros.size:
            raise ModelError(f"the pattern has no 1 or no 0 {name.replace('after', 'after a ')}")
        low_one, high_zero = float(ones.min()), float(zeros.max())
        result[name] = {"low_one": low_one, "high_zero": high_zero,
                        "eye": low_one - high_zero, "centre": 0.5 * (low_one + high_zero)}
    return result


def nearest_code(table_mv, target_mv):
    """Code whose measured weight lies nearest the target; ties go to the lower code."""
    table_mv = np.asarray(table_mv, dtype=float)
    return int(np.argmin(np.abs(table_mv - target_mv)))


def optimum(slice, bits=None):
    """Optimum VREF, W_PU and W_PD codes at D_RX (the pad) at the slice's phase, with p[1]/2
    beside them, on the training pattern unless bits are given.

    VREF is the anchor code of step 3. The weights centre the worst-case sub-eyes over every
    bit stream. The centres of the pattern's own sub-eyes, which a scan on that pattern alone
    would find, are given too.
    """
    edges, ui, phase = slice.edges, slice.ui, slice.phase
    bits = training_pattern() if bits is None else bits
    middle, low, high = v_mid(edges, ui, phase, bits)
    taps = anchor(slice, low, high)
    eyes = worst_eyes(edges, ui, phase)
    w_pu_mv = (eyes["after1"]["centre"] - middle) * 1e3
    w_pd_mv = (middle - eyes["after0"]["centre"]) * 1e3
    pattern = pattern_eyes(edges, ui, phase, bits)
    p_pu = edges.pulse("up", ui, phase, 2)
    p_pd = edges.pulse("down", ui, phase, 2)
    w_pu = nearest_code(slice.w_pu_mv, w_pu_mv)
    w_pd = nearest_code(slice.w_pd_mv, w_pd_mv)
    return {
        "vref": taps["code"],
        "low_tap": taps["low_tap"],
        "high_tap": taps["high_tap"],
        "anchor_clipped": taps["clipped"],
        "w_pu": w_pu,
        "w_pd": w_pd,
        "v_mid": middle,
        "low_anchor": low,
        "high_anchor": high,
        "w_pu_mv": w_pu_mv,
        "w_pd_mv": w_pd_mv,
        "p_pu1_half_mv": float(0.5e3 * p_pu[1]),
        "p_pd1_half_mv": float(0.5e3 * p_pd[1]),
        "w_pu_half_code": nearest_code(slice.w_pu_mv, 0.5e3 * p_pu[1]),
        "w_pd_half_code": nearest_code(slice.w_pd_mv, 0.5e3 * p_pd[1]),
        "w_pu_pattern_mv": (pattern["after1"]["centre"] - middle) * 1e3,
        "w_pd_pattern_mv": (middle - pattern["after0"]["centre"]) * 1e3,
        "w_pu_clipped": not slice.w_pu_mv.min() <= w_pu_mv <= slice.w_pu_mv.max(),
        "w_pd_clipped": not slice.w_pd_mv.min() <= w_pd_mv <= slice.w_pd_mv.max(),
        "pad_eyes": eyes,
    }
