"""The VREF range over which the behavioural receiver decides its whole pattern right."""

import numpy as np

UNITS = 4
VREF_CODES = 64


def open_codes(receiver, bits, w_pu, w_pd, trims):
    """VREF codes at which every bit of the pattern is decided right, without noise or jitter.

    Bit n is compared with T1 after a sent 1 and with T0 after a sent 0. T1 is the tap of
    VREF + W_PU plus the W_PU table's error and T0 the tap of VREF - W_PD less the W_PD
    table's error, as in Receiver.threshold. A bit is right when its level less the threshold,
    plus the unit's offset at that threshold (its own offset, its trim and the summer's drift),
    has the bit's sign. Every unit must decide every bit right, because a pattern of odd
    length passes each bit through all four units in turn.
    """
    s = receiver.slice
    bits = np.asarray(bits, dtype=int)
    levels = np.asarray(receiver.levels, dtype=float)
    if bits.shape != levels.shape:
        raise ValueError(f"{bits.size} bits against {levels.size} levels")
    if len(trims) != UNITS:
        raise ValueError(f"{len(trims)} trims for {UNITS} units")
    sent_one = np.roll(bits, 1) == 1
    pu_error = receiver.weight_error(receiver.pu_errors, w_pu)
    pd_error = receiver.weight_error(receiver.pd_errors, w_pd)

    codes = []
    for vref in range(VREF_CODES):
        a_ref = s.tap_offset + vref
        if a_ref + w_pu > s.taps - 1 or a_ref - w_pd < 0:
            continue
        after1 = s.tap(a_ref + w_pu) + pu_error
        after0 = s.tap(a_ref - w_pd) - pd_error
        threshold = np.where(sent_one, after1, after0)
        right = True
        for unit in range(UNITS):
            offset = np.where(sent_one, receiver.offset(unit, trims[unit], after1),
                              receiver.offset(unit, trims[unit], after0))
            decided = levels - threshold + offset > 0
            right = right and bool(np.all(decided == (bits == 1)))
        if right:
            codes.append(vref)
    return codes


def open_range(receiver, bits, vref, w_pu, w_pd, trims):
    """(lowest, highest) of the unbroken run of open VREF codes that holds vref, or None when
    vref itself is not open. The self-test walks out from the trained VREF in the same way."""
    if not 0 <= vref < VREF_CODES:
        raise ValueError(f"VREF {vref} is not a code")
    codes = set(open_codes(receiver, bits, w_pu, w_pd, trims))
    if vref not in codes:
        return None
    low = high = vref
    while low - 1 in codes:
        low -= 1
    while high + 1 in codes:
        high += 1
    return low, high
