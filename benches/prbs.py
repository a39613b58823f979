#!/usr/bin/env python3
"""PRBS patterns and PWL data sources for the benches."""

import argparse
import sys

# Fibonacci LFSR taps, so every bit obeys b[n] = b[n - a] xor b[n - b]
POLYNOMIALS = {
    7: (7, 6),    # x^7 + x^6 + 1
    15: (15, 14),  # x^15 + x^14 + 1
}


def prbs(order, count, seed=1):
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS{order}")
    high, low = POLYNOMIALS[order]
    mask = (1 << order) - 1
    state = seed & mask
    if state == 0:
        raise ValueError("an LFSR seed of zero never leaves zero")

    # the state holds the last `order` bits, newest in bit 0
    bits = []
    for _ in range(count):
        bit = ((state >> (high - 1)) ^ (state >> (low - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def prbs7(count, seed=0x7F):
    return prbs(7, count, seed)


def prbs15(count, seed=0x7FFF):
    return prbs(15, count, seed)


def with_lead_in(order, count, lead_in, seed=1):
    """Return lead_in + count bits of one continuous PRBS.

    The lead-in is the stretch of the same sequence just before the compared bits, so the
    receiver sees no seam, and bits[lead_in:] starts the compared part.
    """
    return prbs(order, lead_in + count, seed)


def single_one(before, after):
    """One 1 in 0s, for the pull-up pulse response."""
    return [0] * before + [1] + [0] * after


def single_zero(before, after):
    """One 0 in 1s, for the pull-down pulse response."""
    return [1] * before + [0] + [1] * after


def pwl_points(bits, ui, edge, low, high, delay=0.0):
    """(time, value) pairs of an NRZ waveform with linear edges.

    Each edge starts at its bit boundary and lasts `edge` (0 to 100 %). Only the corners of
    each transition are listed, so a long run of equal bits costs nothing.
    """
    if edge <= 0 or edge >= ui:
        raise ValueError("the edge must be shorter than one UI")
    level = {0: low, 1: high}
    points = [(0.0, level[bits[0]])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = delay + index * ui
            points.append((start, level[bits[index - 1]]))
            points.append((start + edge, level[bits[index]]))
    points.append((delay + len(bits) * ui, level[bits[-1]]))
    return points


def _value(value):
    return value if isinstance(value, str) else f"{value:.6g}"


def pwl_source(name, plus, minus, bits, ui, edge, low, high, delay=0.0):
    """An ngspice voltage source line for a bit list.

    Levels may be numbers or parameter expressions such as "{vddq}".
    """
    points = pwl_points(bits, ui, edge, low, high, delay)
    lines = [f"{name} {plus} {minus} PWL("]
    for time, value in points:
        lines.append(f"+ {time:.6e} {_value(value)}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def write_pwl(path, name, plus, minus, bits, ui, edge, low, high, delay=0.0):
    with open(path, "w") as handle:
        handle.write(f"* {len(bits)} bits, UI {ui:.4g} s, edge {edge:.4g} s\n")
        handle.write(pwl_source(name, plus, minus, bits, ui, edge, low, high, delay))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("order", type=int, choices=sorted(POLYNOMIALS))
    parser.add_argument("count", type=int)
    parser.add_argument("--lead-in", type=int, default=0)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--pwl", help="write a PWL source to this file instead of the bits")
    parser.add_argument("--ui", type=float, default=625e-12)
    parser.add_argument("--edge", type=float, default=50e-12)
    parser.add_argument("--low", default="0")
    parser.add_argument("--high", default="{vddq}")
    args = parser.parse_args()

    bits = with_lead_in(args.order, args.count, args.lead_in, args.seed)
    if args.pwl:
        write_pwl(args.pwl, "Vdata", "data", "0", bits, args.ui, args.edge, args.low, args.high)
    else:
        sys.stdout.write("".join(str(bit) for bit in bits) + "\n")


if __name__ == "__main__":
    main()
