"""PRBS7 and PRBS15 from Fibonacci LFSRs, b[n] = b[n-a] xor b[n-b]."""

from . import ModelError

TAPS = {7: (7, 6), 15: (15, 14)}


def prbs(order, count, seed=None):
    if order not in TAPS:
        raise ModelError(f"no PRBS{order}")
    high, low = TAPS[order]
    mask = (1 << order) - 1
    state = mask if seed is None else seed & mask
    if state == 0:
        raise ModelError("an LFSR seed of zero never leaves zero")
    bits = []
    for _ in range(count):
        bit = ((state >> (high - 1)) ^ (state >> (low - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def period(order):
    """One whole period of the pattern."""
    return prbs(order, (1 << order) - 1)
