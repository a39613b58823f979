#!/usr/bin/env python3
"""Write spice/ladder.spice, the threshold ladder."""

import sys
from pathlib import Path

FIRST = 0.3525
STEP = 0.0065
TAPS = 94

# The kit's generic poly resistor has no head term (R = rsh * l / w), so a long
# piece holds the ratio of as many unit pieces, and only the taps need nodes.
UNIT_W = 12.0
UNIT_L = 2.175
BOTTOM_UNITS = 54.25       # t0 sits 54.25 units above vss
TOP_UNITS = 6.6            # vddq is the virtual tap 99.6

SELECTORS = {              # address port, line, first and last tap
    "ref": ("a_ref", "v_ref", 15, 78),
    "hi": ("a_hi", "v_hi", 15, 93),
    "lo": ("a_lo", "v_lo", 0, 78),
}

# Taps are switched in three levels: a tap onto its row of eight (address bits 0
# to 2), a row onto its bank of four rows (bits 3 and 4), a bank onto the line
# (bits 5 and 6). Every switch is one device, except the middle bank's, which
# carries 0.56 to 0.76 VDDQ and is a transmission gate. Plain NMOS runs out of
# drive above 0.56 VDDQ at ss, so rows 4 and 5 (up to 0.65 VDDQ) use low-threshold
# NMOS. Row 6 (from 0.66 VDDQ) uses low-threshold PMOS, and the rows above plain
# PMOS, whose shorter length gives more drive per width from 0.71 VDDQ up.
ROWS = {                   # device kind, tap switch width (um)
    0: ("n", 60), 1: ("n", 85), 2: ("n", 120), 3: ("n", 180),
    4: ("nl", 150), 5: ("nl", 200),
    6: ("pl", 300), 7: ("p", 200), 8: ("p", 160),
    9: ("p", 150), 10: ("p", 130), 11: ("p", 120),
}
ROW_SCALE = 2.5            # row switch against its row's tap switch
BANKS = {                  # device kinds and widths (um) of each bank switch
    0: {"n": 1000},
    1: {"nl": 600, "pl": 1000},
    2: {"p": 800},
}

# The NMOS run at L = 0.18 um: at 0.15 um the kit's ff model at -40 C needs gmin
# stepping for every operating point, which made each DC solve about ten times slower.
MODEL = {
    "n": ("sky130_fd_pr__nfet_01v8", 0.18),
    "nl": ("sky130_fd_pr__nfet_01v8_lvt", 0.18),
    "p": ("sky130_fd_pr__pfet_01v8", 0.15),
    "pl": ("sky130_fd_pr__pfet_01v8_lvt", 0.35),
}

# Each select line is a NOR of the address literals that mismatch it. Its
# parallel NMOS pull the line off quickly and its series PMOS raise it slowly,
# and the inverters for PMOS switches are skewed the other way, so at every
# level the old switch opens before the new one closes (break before make).
# A bank switch gate is about 2 pF, so the slow edges still end within a few ns.
OFF_WIDTH = 40.0
ON_WIDTH = 20.0
SKEW_ON = 8.0              # inverter NMOS, turns PMOS switches on
SKEW_OFF = 60.0            # inverter PMOS, turns them off


def mos(name, kind, drain, gate, source, bulk, width, reason):
    model, length = MODEL[kind]
    fingers = max(1, round(width / 5.0))
    if fingers > 1 and fingers % 2:
        fingers += 1
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    return (f"X{name} {drain} {gate} {source} {bulk} {model} w={width:g} l={length:g} nf={fingers} "
            f"ad={drains * finger * 0.29:.4g} as={sources * finger * 0.29:.4g} "
            f"pd={2 * drains * (finger + 0.29):.4g} ps={2 * sources * (finger + 0.29):.4g} $ {reason}")


def resistor(name, a, b, units, reason):
    return (f"X{name} {a} {b} sky130_fd_pr__res_generic_po w={UNIT_W:g} l={units * UNIT_L:.6g} "
            f"$ {reason}")


def inverter(name, inp, out, n_width, p_width, reason):
    return [
        mos(f"{name}n", "n", out, inp, "vss", "vss", n_width, reason),
        mos(f"{name}p", "p", out, inp, "vdd", "vdd", p_width, reason),
    ]


def nor(name, inputs, out, reason):
    lines = [mos(f"{name}n{k}", "n", out, literal, "vss", "vss", OFF_WIDTH,
                 "parallel, releases the switch gates fast")
             for k, literal in enumerate(inputs)]
    node = "vdd"
    for k, literal in enumerate(inputs):
        lower = out if k == len(inputs) - 1 else f"{name}_s{k}"
        lines.append(mos(f"{name}p{k}", "p", lower, literal, node, "vdd", ON_WIDTH,
                         f"series, {reason}"))
        node = lower
    return lines


def tap_fraction(i):
    return FIRST + STEP * i


def string():
    lines = ["* string"]
    lines.append(resistor("Rb", "vss", "t0", BOTTOM_UNITS, "54.25 units below t0"))
    for i in range(TAPS - 1):
        lines.append(resistor(f"Rt{i}", f"t{i}", f"t{i + 1}", 1, "one step, 8.8 ohm at tt"))
    lines.append(resistor("Ru", f"t{TAPS - 1}", "vddq", TOP_UNITS, "6.6 units above t93"))
    return lines


def literal(prefix, port, bit, value):
    """The literal that is high when address bit `bit` differs from `value`."""
    return f"{prefix}_an{bit}" if value else f"{port}{bit}"


def decoder(prefix, port, level, bits, count, complements):
    """One-hot select lines of a level, and their complements where PMOS switches hang."""
    lines = []
    for value in range(count):
        inputs = [literal(prefix, port, bit, (value >> k) & 1) for k, bit in enumerate(bits)]
        lines += nor(f"{prefix}_{level}d{value}", inputs, f"{prefix}_{level}{value}",
                     "charges the switch gates slowly")
        if value in complements:
            lines += inverter(f"{prefix}_{level}i{value}", f"{prefix}_{level}{value}",
                              f"{prefix}_{level}b{value}", SKEW_ON, SKEW_OFF,
                              "skewed, turns PMOS switches on slowly and off fast")
    return lines


def gate(prefix, level, index, kind):
    """Gate and bulk of a switch of the given kind on a level's select line."""
    if kind.startswith("n"):
        return f"{prefix}_{level}{index}", "vss"
    return f"{prefix}_{level}b{index}", "vddq"


def selector(prefix, port, line, first, last):
    taps = list(range(first, last + 1))
    rows = sorted({i // 8 for i in taps})
    banks = sorted({row // 4 for row in rows})
    pmos_rows = [row for row in rows if ROWS[row][0].startswith("p")]
    lines = [f"* selector {prefix}: taps {first} to {last} onto {line}"]

    lines.append("* address complements")
    for bit in range(7):
        lines += inverter(f"{prefix}_ai{bit}", f"{port}{bit}", f"{prefix}_an{bit}", 6.0, 12.0,
                          "drives four NOR gates")

    lines.append("* select lines: columns (bits 0 to 2), rows in a bank (3, 4), banks (5, 6)")
    lines += decoder(prefix, port, "c", (0, 1, 2), 8, set(range(8)) if pmos_rows else set())
    lines += decoder(prefix, port, "r", (3, 4), 4, {row % 4 for row in pmos_rows})
    lines += decoder(prefix, port, "k", (5, 6), max(banks) + 1,
                     {bank for bank in banks if any(k.startswith("p") for k in BANKS[bank])})

    for bank in banks:
        bus = f"{prefix}_bank{bank}"
        low = tap_fraction(max(first, 32 * bank))
        high = tap_fraction(min(last, 32 * bank + 31))
        lines.append(f"* bank {bank} ({low:.3f} to {high:.3f} VDDQ)")
        for kind, width in BANKS[bank].items():
            switch_gate, bulk = gate(prefix, "k", bank, kind)
            lines.append(mos(f"{prefix}_k{bank}{kind}", kind, line, switch_gate, bus, bulk, width,
                             "bank switch, carries every tap of the bank"))
        for row in [row for row in rows if row // 4 == bank]:
            kind, width = ROWS[row]
            row_bus = f"{prefix}_row{row}"
            switch_gate, bulk = gate(prefix, "r", row % 4, kind)
            lines.append(mos(f"{prefix}_r{row}", kind, bus, switch_gate, row_bus, bulk,
                             ROW_SCALE * width, f"row {row} switch, {ROW_SCALE:g}x its taps"))
            for i in [i for i in taps if i // 8 == row]:
                switch_gate, bulk = gate(prefix, "c", i % 8, kind)
                lines.append(mos(f"{prefix}_t{i}", kind, row_bus, switch_gate, f"t{i}", bulk,
                                 width, "tap switch, path within 500 ohm at ss"))
    return lines


def netlist():
    ports = ["vddq", "vdd", "vss"]
    for port, *_ in SELECTORS.values():
        ports += [f"{port}{bit}" for bit in range(7)]
    ports += ["v_ref", "v_hi", "v_lo"]

    lines = [
        "* Generated by spice/ladder_gen.py; edit the generator, not this file.",
        f".subckt ladder {' '.join(ports)}",
    ]
    lines += string()
    for prefix, (port, line, first, last) in SELECTORS.items():
        lines += selector(prefix, port, line, first, last)
    lines.append("* decoupling")
    for line in ("v_ref", "v_hi", "v_lo"):
        lines.append(f"XCd_{line} {line} vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=10 "
                     f"$ MIM, 11.2 pF at the low-cap corner")
    lines.append(".ends ladder")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent / "ladder.spice"
    target.write_text(netlist())
