"""Pattern eye at the summer output for given codes, as the lane measures it."""

import numpy as np

from . import ModelError
from .pda import pattern_levels, single_pole
from .slice import UNITS, load

# budget terms per side, input-referred (V)
LINE_LOADING = 2e-3
LOOP_RESIDUE = 6e-3


def thresholds(slice, codes):
    """T1 = V_REF + W_PU(c) after a 1 and T0 = V_REF - W_PD(c) after a 0, from the tables."""
    for key in ("vref", "w_pu", "w_pd"):
        if key not in codes:
            raise ModelError(f"codes have no {key}")
    vref, w_pu, w_pd = (int(codes[key]) for key in ("vref", "w_pu", "w_pd"))
    if not 0 <= vref <= 63 or not 0 <= w_pu <= 15 or not 0 <= w_pd <= 15:
        raise ModelError(f"codes out of range: VREF {vref}, W_PU {w_pu}, W_PD {w_pd}")
    v_ref = slice.tap(slice.tap_offset + vref)
    return v_ref + slice.w_pu_mv[w_pu] * 1e-3, v_ref - slice.w_pd_mv[w_pd] * 1e-3


def summer_edges(slice):
    """Edge responses seen at the summer output, before its gain."""
    return single_pole(slice.edges, slice.summer_tau)


def pattern_eye(slice, codes, bits, phase=None):
    """Eye of each unit at the summer output over a periodic pattern, and the worst of them.

    Bit n goes to unit n mod 4 and is compared with the threshold that the sent bit before it
    selects. The summer output is sampled tau after the pad phase, where the lane places its
    clock, and each side loses the line loading and the loop residue of the budget. The
    result is differential (mV), with the summer's DC gain at each threshold.
    """
    slice = load(slice)
    bits = np.asarray(bits, dtype=int)
    if bits.size < 2 * UNITS or bits.size % UNITS:
        raise ModelError(f"a pattern of {bits.size} bits does not split into {UNITS} units")
    phase = slice.phase if phase is None else float(phase)
    after1, after0 = thresholds(slice, codes)
    levels = pattern_levels(summer_edges(slice), bits, slice.ui, phase + slice.summer_tau)
    previous = np.roll(bits, 1)
    threshold = np.where(previous == 1, after1, after0)
    gain = np.array([slice.summer_at(slice.summer_gain, t) for t in (after0, after1)])[previous]
    output = gain * (levels - threshold)
    margin = gain * (LINE_LOADING + LOOP_RESIDUE)
    units = []
    for unit in range(UNITS):
        mine = np.arange(bits.size) % UNITS == unit
        ones = mine & (bits == 1)
        zeros = mine & (bits == 0)
        if not ones.any() or not zeros.any():
            raise ModelError(f"unit {unit} sees no 1 or no 0 in the pattern")
        low = np.min(output[ones] - margin[ones])
        high = np.max(output[zeros] + margin[zeros])
        units.append(float((low - high) * 1e3))
    return {"eye_mv": min(units), "units": units}
