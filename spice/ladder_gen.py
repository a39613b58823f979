#!/usr/bin/env python3
"""Write spice/ladder.spice, the threshold ladder."""

from pathlib import Path

FIRST = 0.3525
STEP = 0.0065
TAPS = 94

# Every piece of the string is the same poly unit (8.775 ohm at tt), so the
# heads and end effects scale every step alike and the tap ratios hold.
UNIT_W = 12.0
UNIT_L = 2.175
BOTTOM_UNITS = 54          # plus a quarter unit: t0 is 54.25 units above vss
TOP_UNITS = 6              # plus 0.6 unit: vddq is the virtual tap 99.6

SELECTORS = {              # address port, line, first and last tap
    "ref": ("a_ref", "v_ref", 15, 78),
    "hi": ("a_hi", "v_hi", 15, 93),
    "lo": ("a_lo", "v_lo", 0, 78),
}

# Tap-switch widths (um) for each row of eight taps; the row's group switch is
# GROUP_SCALE times wider. At ss the widths hold string plus both switches to
# 480 ohm, and the switches alone to about 165 ohm, because the mux kicks shift a line
# by their mean current times the switch resistance. NMOS alone runs out of drive
# above 0.56 VDDQ and PMOS alone below 0.82 VDDQ, so rows 4 to 8 are transmission gates.
ROWS = {
    0: {"n": 52},
    1: {"n": 76},
    2: {"n": 104},
    3: {"n": 145},
    4: {"n": 172, "pl": 62},
    5: {"nl": 100, "pl": 50},
    6: {"nl": 110, "pl": 55},
    7: {"nl": 80, "pl": 80},
    8: {"nl": 38, "pl": 112},
    9: {"p": 106},
    10: {"p": 90},
    11: {"p": 80},
}
GROUP_SCALE = 2.5

# The NMOS run at L = 0.18 um: at 0.15 um the kit's ff model at -40 C needs gmin
# stepping for every operating point, which made each DC solve about ten times slower.
MODEL = {
    "n": ("sky130_fd_pr__nfet_01v8", 0.18),
    "nl": ("sky130_fd_pr__nfet_01v8_lvt", 0.35),
    "p": ("sky130_fd_pr__pfet_01v8", 0.15),
    "pl": ("sky130_fd_pr__pfet_01v8_lvt", 0.35),
}

# Each decoder line is a NOR of the address literals that mismatch it. Its
# parallel NMOS pull the line off quickly and its series PMOS raise it slowly,
# so the old tap is released before the new one is connected (break before make).
OFF_WIDTH = 20.0
ON_WIDTH = 10.0
ROW_OFF_WIDTH = 12.0
ROW_ON_WIDTH = 8.0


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


def resistor(name, a, b, reason):
    return f"X{name} {a} {b} sky130_fd_pr__res_generic_po w={UNIT_W:g} l={UNIT_L:g} $ {reason}"


def inverter(name, inp, out, n_width, p_width, n_reason, p_reason):
    return [
        mos(f"{name}n", "n", out, inp, "vss", "vss", n_width, n_reason),
        mos(f"{name}p", "p", out, inp, "vdd", "vdd", p_width, p_reason),
    ]


def nor(name, inputs, out, off_width, on_width, off_reason, on_reason):
    lines = [mos(f"{name}n{k}", "n", out, literal, "vss", "vss", off_width, off_reason)
             for k, literal in enumerate(inputs)]
    node = "vdd"
    for k, literal in enumerate(inputs):
        lower = out if k == len(inputs) - 1 else f"{name}_s{k}"
        lines.append(mos(f"{name}p{k}", "p", lower, literal, node, "vdd", on_width, on_reason))
        node = lower
    return lines


def tap_fraction(i):
    return FIRST + STEP * i


def string():
    lines = ["* string"]
    node = "vss"
    for k in range(BOTTOM_UNITS):
        lines.append(resistor(f"Rb{k}", node, f"sb{k + 1}", "unit, below t0"))
        node = f"sb{k + 1}"
    for k in range(4):
        lines.append(resistor(f"Rq{k}", node, "t0", "unit, four in parallel make the quarter"))
    for i in range(TAPS - 1):
        lines.append(resistor(f"Rt{i}", f"t{i}", f"t{i + 1}", "unit, one step"))
    node = f"t{TAPS - 1}"
    for k in range(TOP_UNITS):
        lines.append(resistor(f"Ru{k}", node, f"su{k + 1}", "unit, above t93"))
        node = f"su{k + 1}"
    lines += [
        resistor("Rf0", node, "vddq", "unit across 1.5 units makes 0.6"),
        resistor("Rf1", node, "sf1", "unit, series part of the 1.5"),
        resistor("Rf2", "sf1", "vddq", "unit, two in parallel make the 0.5"),
        resistor("Rf3", "sf1", "vddq", "unit, two in parallel make the 0.5"),
    ]
    return lines


def mismatch(prefix, port, bit, value):
    """The literal that is high when address bit `bit` differs from `value`."""
    return f"{prefix}_an{bit}" if value else f"{port}{bit}"


def selector(prefix, port, line, first, last):
    taps = range(first, last + 1)
    rows = sorted({i // 8 for i in taps})
    lines = [f"* selector {prefix}: taps {first} to {last} onto {line}"]

    lines.append("* address complements")
    for bit in range(7):
        lines += inverter(f"{prefix}_ai{bit}", f"{port}{bit}", f"{prefix}_an{bit}", 2.0, 4.0,
                          "drives half the NOR inputs", "drives half the NOR inputs")

    lines.append("* column lines (c high turns NMOS on, cb low turns PMOS on)")
    for column in range(8):
        inputs = [mismatch(prefix, port, bit, (column >> bit) & 1) for bit in range(3)]
        lines += nor(f"{prefix}_cd{column}", inputs, f"{prefix}_c{column}", OFF_WIDTH, ON_WIDTH,
                     "releases 1.7 pF of switch gates fast", "series, charges the gates slowly")
        lines += inverter(f"{prefix}_ci{column}", f"{prefix}_c{column}", f"{prefix}_cb{column}",
                          ON_WIDTH / 4, 1.5 * OFF_WIDTH,
                          "weak, turns PMOS switches on slowly", "strong, turns PMOS switches off fast")

    lines.append("* row lines")
    for row in rows:
        inputs = [mismatch(prefix, port, bit + 3, (row >> bit) & 1) for bit in range(4)]
        lines += nor(f"{prefix}_rd{row}", inputs, f"{prefix}_r{row}", ROW_OFF_WIDTH, ROW_ON_WIDTH,
                     "releases one group switch fast", "series, charges the group gate slowly")
        if any(kind.startswith("p") for kind in ROWS[row]):
            lines += inverter(f"{prefix}_ri{row}", f"{prefix}_r{row}", f"{prefix}_rb{row}",
                              ROW_ON_WIDTH / 4, 1.5 * ROW_OFF_WIDTH,
                              "weak, turns the PMOS group switch on slowly",
                              "strong, turns the PMOS group switch off fast")

    for row in rows:
        bus = f"{prefix}_bus{row}"
        row_taps = [i for i in taps if i // 8 == row]
        low, high = tap_fraction(row_taps[0]), tap_fraction(row_taps[-1])
        lines.append(f"* row {row}, taps {row_taps[0]} to {row_taps[-1]} "
                     f"({low:.3f} to {high:.3f} VDDQ)")
        for kind, width in ROWS[row].items():
            gate, bulk = ((f"{prefix}_r{row}", "vss") if kind.startswith("n")
                          else (f"{prefix}_rb{row}", "vddq"))
            lines.append(mos(f"{prefix}_g{row}{kind}", kind, line, gate, bus, bulk,
                             GROUP_SCALE * width, f"group switch, {GROUP_SCALE:g}x the tap switch"))
        for i in row_taps:
            for kind, width in ROWS[row].items():
                gate, bulk = ((f"{prefix}_c{i % 8}", "vss") if kind.startswith("n")
                              else (f"{prefix}_cb{i % 8}", "vddq"))
                lines.append(mos(f"{prefix}_t{i}{kind}", kind, bus, gate, f"t{i}", bulk, width,
                                 f"row {row} tap switch, path within 480 ohm at ss"))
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
    target = Path(__file__).resolve().parent / "ladder.spice"
    target.write_text(netlist())
