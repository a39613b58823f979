#!/usr/bin/env python3
"""Summer headroom at the long-run high level with the trim at its ends."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from setup import THRESHOLD_LINES, BenchError, Setup, run_deck, supplies  # noqa: E402
from steps import cpu_seconds  # noqa: E402
from sweeps import read_columns, slope_at, zero_crossing  # noqa: E402

# The blocks bench puts the long-run high level at 0.919, 0.920 and about 0.906 VDDQ at tt, ss
# and ff, so the bench takes 0.925 VDDQ, above it at every corner.
HIGH_LEVEL = 0.925
ABOVE = 0.030
REACH = 0.040

CODES = tuple(range(64))
MIDDLE = 32
# wide enough for the trip at either end of the trim with a load off by half its value
SWEEP = 0.25
SWEEP_STEP = 0.001

PAIR_MODEL = "sky130_fd_pr__nfet_03v3_nvt"
MARGIN_LINE = re.compile(r"^margin (\d+) (\d+) (\S+)$", re.M)


def pair_devices(nets):
    """(probe path, input) of every finger of the summer pair in the netlist simulated:
    the pair's vth device drains into sump, its d device into sumn."""
    if nets.flat:
        drains = {nets.net("sump"): "vth", nets.net("sumn"): "d"}
        prefix, elements = "xu.", nets.parts["dfe_unit"][1]
    else:
        drains = {"outp": "vth", "outn": "d"}
        prefix, elements = "xu.xsum.", nets.parts["summer"][1]
    found = []
    for line in elements:
        words = [word.lower() for word in line.split() if "=" not in word]
        if len(words) < 6 or words[-1] != PAIR_MODEL:
            continue
        side = drains.get(words[1]) or drains.get(words[3])
        if side is None:
            raise BenchError(f"summer pair device {words[0]} drains into neither output")
        found.append((f"@m.{prefix}{words[0]}.m{PAIR_MODEL}", side))
    if {side for _, side in found} != {"vth", "d"}:
        raise BenchError("the netlist has no summer pair on both outputs")
    return found


def headroom_deck(setup, folder, level, devices):
    """One unit with its mux and sampler in reset. At each trim code, a DC sweep of d about
    the level, then the operating point with d and the lines 30 mV above it."""
    sump, sumn = setup.unit_nets.net("sump"), setup.unit_nets.net("sumn")
    lines = [
        f"* hookback-dq summer headroom, {setup.corner}",
        setup.includes(["spice/dfe_unit.spice"]),
        "",
        supplies(),
        "xbias nbias vdd vss bias",
        "Cw_nbias nbias vss 30f $ est. wire, bias to ckbuf and four summers",
        THRESHOLD_LINES.format(ref=f"{level:.6g}"),
        "* data through 50 ohm",
        f"Vd d_src 0 DC {level:.6g}",
        "Rd d_src d 50",
        *[f"Vt{bit} trim{bit} vss 0" for bit in range(6)],
        "xu d v_ref v_hi v_lo vdd vdd vss vss trim0 trim1 trim2 trim3 trim4 trim5 outp outn q qb "
        "vdd vss nbias dfe_unit",
        "Cw_fbp outp vss 15f $ est. wire to the next unit",
        "Cw_fbn outn vss 15f $ est. wire to the next unit",
        "",
        ".csparam vq_core = {vdd}",
        ".options sparse",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code in CODES:
        lines += [f"alter vt{bit} = {'$&vq_core' if code >> bit & 1 else 0}" for bit in range(6)]
        lines += [
            f"alter vref_src = {level:.6g}",
            f"dc vd {level - SWEEP:.6g} {level + SWEEP:.6g} {SWEEP_STEP:.3g}",
            f"let diff = v(xu.{sump}) - v(xu.{sumn})",
            f"wrdata {folder / f'sweep_{code}.txt'} diff",
            f"alter vref_src = {level + ABOVE:.6g}",
            f"alter vd = {level + ABOVE:.6g}",
            "op",
        ]
        # Vds is taken unsigned because the extraction may name either end the drain. Each
        # figure is held in a variable and echoed at the end, so that no ngspice note on
        # convergence lands inside a line.
        for index, (path, _) in enumerate(devices):
            lines += [f"let margin = abs({path}[vds]) - {path}[vdsat]",
                      f"set margin_{code}_{index} = \"$&margin\""]
    for code in CODES:
        lines += [f"echo \"margin {code} {index} $margin_{code}_{index}\""
                  for index in range(len(devices))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_margins(text, devices):
    """{code: {input: smallest Vds - Vdsat (V)}} from the deck's log."""
    margins = {}
    for code, index, value in MARGIN_LINE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"unreadable margin {value!r} at trim code {code}") from None
        side = devices[int(index)][1]
        entry = margins.setdefault(int(code), {})
        entry[side] = min(entry.get(side, number), number)
    missing = [code for code in CODES if set(margins.get(code, {})) != {"vth", "d"}]
    if missing:
        raise BenchError(f"no saturation margin at trim codes {missing[:5]}")
    return margins


def transfer(folder, level):
    """Offset (input-referred, d less vth at the zero, V) and gain there at every code."""
    offset, gain = {}, {}
    for code in CODES:
        x, y = read_columns(Path(folder) / f"sweep_{code}.txt", 2)
        trip = zero_crossing(x, y)
        offset[code] = trip - level
        gain[code] = slope_at(x, y, trip)
    return offset, gain


def reach_codes(offset):
    """The codes nearest the middle whose offset reaches -REACH and +REACH (V). A side that
    no code reaches takes its end code, so a unit that the trim cannot centre still prints
    its gain and margin there."""
    steps = [offset[code + 1] - offset[code] for code in CODES[:-1]]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise BenchError("the trim's offset is not monotonic in its code")
    ends = {}
    for sign in (-1, 1):
        found = [code for code in CODES if sign * offset[code] >= REACH]
        if found:
            ends[sign] = min(found, key=lambda code: abs(code - MIDDLE))
        else:
            ends[sign] = max(CODES, key=lambda code: sign * offset[code])
    return ends


def headroom_figures(setup, level=None):
    """Gain and trim step at the long-run high level with the trim codes that reach
    +-40 mV, and the pair's saturation margin 30 mV above that level."""
    level = HIGH_LEVEL * setup.vddq if level is None else level
    folder = Path(setup.folder) / "headroom"
    folder.mkdir(parents=True, exist_ok=True)
    devices = pair_devices(setup.unit_nets)
    text = run_deck(folder, "headroom", headroom_deck(setup, folder, level, devices))
    margins = read_margins(text, devices)
    offset, gain = transfer(folder, level)
    ends = reach_codes(offset)
    low, high = sorted(ends.values())
    return {
        "level_v": level,
        "codes": ends,
        "gain_mid": gain[MIDDLE],
        "gain_ends": {code: gain[code] for code in (low, high)},
        "step_mv": 1e3 * abs(offset[high] - offset[low]) / (high - low),
        "end_step_mv": 1e3 * min(abs(offset[low + 1] - offset[low]),
                                 abs(offset[high] - offset[high - 1])),
        "margin_mv": {code: 1e3 * min(margins[code].values()) for code in (low, MIDDLE, high)},
        "reach_mv": {sign: 1e3 * offset[code] for sign, code in ends.items()},
    }


def figures_of(result):
    low, high = sorted(result["codes"].values())
    return {
        "summer_high_level_v": result["level_v"],
        "trim_code_minus40": result["codes"][-1],
        "trim_code_plus40": result["codes"][1],
        "trim_reach_minus_mv": result["reach_mv"][-1],
        "trim_reach_plus_mv": result["reach_mv"][1],
        "summer_gain_high_mid": result["gain_mid"],
        "summer_gain_high_trim_low": result["gain_ends"][low],
        "summer_gain_high_trim_high": result["gain_ends"][high],
        "summer_gain_high_trim": min(result["gain_ends"].values()),
        "trim_step_high_mv": result["step_mv"],
        "trim_end_step_high_mv": result["end_step_mv"],
        "pair_margin_mid_mv": result["margin_mv"][MIDDLE],
        "pair_margin_trim_mv": min(result["margin_mv"][low], result["margin_mv"][high]),
    }


def reach_notes(figures):
    """A line for each side of the trim that no code reaches, naming the end code used."""
    notes = []
    for sign, name in ((-1, "minus"), (1, "plus")):
        reach = figures[f"trim_reach_{name}_mv"]
        if sign * reach < 1e3 * REACH:
            code = figures[f"trim_code_{name}40"]
            notes.append(f"no trim code reaches {sign * 1e3 * REACH:+.0f} mV; the figures take "
                         f"code {code:.0f}, where the offset is {reach:+.1f} mV")
    return notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/summer/CORNER)")
    args = parser.parse_args(argv)
    try:
        setup = Setup(args.corner, args.dir, tag="summer")
        figures = figures_of(headroom_figures(setup))
    except BenchError as error:
        print(f"headroom.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    for line in reach_notes(figures):
        print(f"note: {line}", file=sys.stderr)
    print(f"note: {setup.source}, corner {setup.corner}, run folder {setup.folder}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
