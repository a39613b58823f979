#!/usr/bin/env python3
"""Layout of dfe_unit (weight mux, summer, sampler, SR latch) as build/gds/dfe_unit.gds."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (CONTACT, HEAD, HEAD_GAP, HEAD_STEP, IMPLANT, NWELL, POLY_ENDCAP, SD,  # noqa: E402
                 SPINE, SPINE_PITCH, STUB, TRACK, TRACK_PITCH, VT_ENCLOSURE, WIRE, COLUMN, Canvas, snap)

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = {"Xmux": "wmux", "Xsum": "summer", "Xsamp": "sampler", "Xlatch": "srlatch"}

RISER_STEP = 0.55       # one gate riser per gate group, left of the diffusion
RISER = 0.35            # first riser to the diffusion
DEVICE_GAP = 0.3        # last column of one strip to the first riser of the next
RAIL = 0.48             # met1 supply rail over its tap strip
RAIL_OFFSET = 0.68      # tallest diffusion to the rail's centre
LI_COLUMN = 3.0         # fingers up to this width are strapped in li only
PAIR_GAP = 0.9          # vdd rail of one row pair to the vss rail of the next
CLEAR = 0.14            # met1 spacing



# ---- schematic

@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float = 0.0
    l: float = 0.0
    nf: int = 1
    m: int = 1


def spice_lines(path):
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def read_subckt(path, name):
    ports, devices, inside = None, [], False
    for line in spice_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = [w.lower() for w in words[2:]], True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        params = dict(re.findall(r"(\w+)=([^\s]+)", line))
        plain = [w for w in words if "=" not in w]
        devices.append((plain[0], [n.lower() for n in plain[1:-1]], plain[-1], params))
    if ports is None:
        raise SystemExit(f"no subcircuit {name} in {path}")
    return ports, devices


def unit_devices():
    """Every kit device of dfe_unit, with nets named as the extracted netlist names them."""
    ports, top = read_subckt(ROOT / "spice" / "dfe_unit.spice", "dfe_unit")
    devices = {}
    for instance, nets, block, _ in top:
        if block not in BLOCKS.values():
            raise SystemExit(f"dfe_unit instance {instance} of {block} is not drawn")
        block_ports, inner = read_subckt(ROOT / "spice" / f"{block}.spice", block)
        mapping = dict(zip(block_ports, nets))
        for name, dev_nets, model, params in inner:
            if not model.startswith("sky130_fd_pr__"):
                raise SystemExit(f"{block}.{name} is {model}, not a kit device")
            flat = [mapping.get(n, n if n in ports else f"{instance.lower()}_{n}") for n in dev_nets]
            dev = Device(f"{instance}.{name}", model, flat)
            dev.w = float(params.get("W", params.get("w", 0)))
            dev.l = float(params.get("L", params.get("l", 0)))
            dev.nf = int(params.get("nf", 1))
            dev.m = int(params.get("m", 1))
            devices[f"{instance}.{name}"] = dev
    return ports, devices


# ---- strips: one diffusion with its gates, or one resistor

@dataclass
# ---- strips: one diffusion with its gates, or one resistor

@dataclass
class Strip:
    model: str
    w: float                    # finger width
    l: float
    gates: list                 # gate net of each finger
    groups: list                # head level of each finger
    columns: list               # source/drain net of each column, len(gates) + 1
    devices: list
    dummies: bool = False
    kind: str = "mos"


def single(dev):
    fingers = dev.nf * dev.m
    d, g, s, _ = dev.nets
    columns = [s if i % 2 == 0 else d for i in range(fingers + 1)]
    return Strip(dev.model, dev.w / dev.nf, dev.l, [g] * fingers, [0] * fingers, columns, [dev.name])


def pair(a, b, pattern):
    """Two devices sharing a source in one diffusion, fingers in the order of pattern (AB...)."""
    if a.model != b.model or a.w != b.w or a.l != b.l or a.nf != b.nf or a.nets[2] != b.nets[2]:
        raise SystemExit(f"{a.name} and {b.name} are not a matched pair")
    if a.m != b.m or pattern.count("A") != a.nf * a.m or pattern.count("B") != b.nf * b.m:
        raise SystemExit(f"pattern {pattern} does not give {a.nf * a.m} fingers each")
    source, drain = a.nets[2], {"A": a.nets[0], "B": b.nets[0]}
    gates = [a.nets[1] if c == "A" else b.nets[1] for c in pattern]
    columns = [source if pattern[:2] in ("AA", "BB") else drain[pattern[0]]]
    for c in pattern:
        if columns[-1] not in (source, drain[c]):
            raise SystemExit(f"pattern {pattern} puts two drains across one gate")
        columns.append(drain[c] if columns[-1] == source else source)
    return Strip(a.model, a.w / a.nf, a.l, gates, [0 if c == "A" else 1 for c in pattern], columns,
                 [a.name, b.name], dummies=True)


def resistor(dev):
    p, n, _ = dev.nets
    return Strip(dev.model, dev.w, dev.l, [], [], [p, n], [dev.name], kind="res")


MOS = {
    "sky130_fd_pr__nfet_01v8": ("n", None), "sky130_fd_pr__nfet_01v8_lvt": ("n", "lvtn"),
    "sky130_fd_pr__pfet_01v8": ("p", None), "sky130_fd_pr__pfet_01v8_lvt": ("p", "lvtn"),
    "sky130_fd_pr__nfet_03v3_nvt": ("n", "native"),
}
RES_HEAD = 2.08


def strip_width(strip):
    if strip.kind == "res":
        return strip.l + 2 * RES_HEAD
    n = len(strip.gates)
    return n * strip.l + (n + 1) * SD


def strip_left(strip):
    """Room left of the diffusion for the gate risers."""
    if strip.kind != "mos":
        return 0.0
    return RISER + RISER_STEP * max(strip.groups) + 0.165


def strip_depth(strip):
    """Reach of the gate heads beyond the channel-side edge of the diffusion."""
    if strip.kind != "mos":
        return 0.3
    return HEAD_GAP + HEAD + HEAD_STEP * max(strip.groups) + 0.12


def native(strip):
    return strip.kind == "mos" and MOS[strip.model][1] == "native"


# ---- one strip in a row. Local u runs from the diffusion's channel-side edge away from the
# channel: an n row has its channel above (y = edge - u), a p row below (y = edge + u).

class Frame:
    def __init__(self, canvas, edge, sign):
        self.canvas, self.edge, self.sign = canvas, edge, sign

    def y(self, u):
        return self.edge + self.sign * u

    def rect(self, layer, x0, u0, x1, u1):
        self.canvas.rect(layer, x0, self.y(u0), x1, self.y(u1))


def draw_mos(frame, strip, x0, terminals, supply):
    """Diffusion, gates, contacts; signal columns and gates listed for the channel, supply
    columns drawn to the rail at u = rail."""
    polarity, flavour = MOS[strip.model]
    w, l, n = strip.w, strip.l, len(strip.gates)
    x1 = x0 + strip_width(strip)
    frame.rect("diff", x0, 0, x1, w)
    frame.rect("nsdm" if polarity == "n" else "psdm", x0 - IMPLANT, -IMPLANT, x1 + IMPLANT, w + IMPLANT)

    gate_x = [x0 + SD + i * (l + SD) for i in range(n)]
    gate_left, gate_right = gate_x[0], gate_x[-1] + l
    if flavour in ("lvtn", "native"):
        frame.rect("lvtn", gate_left - VT_ENCLOSURE, -VT_ENCLOSURE, gate_right + VT_ENCLOSURE,
                   w + VT_ENCLOSURE)
    if flavour == "native":
        frame.rect("hvntm", x0 - 0.185, -0.185, x1 + 0.185, w + 0.185)
        for gx in gate_x:
            frame.rect("lvid", gx - 0.1, -0.1, gx + l + 0.1, w + 0.1)
        frame.rect("hvi", x0 - strip_left(strip) - 0.2, -strip_depth(strip) - 0.2, x1 + 0.4,
                   w + POLY_ENDCAP + 0.12)

    # source/drain columns
    licons = max(1, int((w - 0.16 + 0.17) / 0.34 + 1e-9))
    span = licons * 0.34 - 0.17
    first = (w - span) / 2
    for j, net in enumerate(strip.columns):
        cx = x0 + SD / 2 + j * (l + SD)
        for k in range(licons):
            frame.canvas.square("licon", cx, frame.y(first + CONTACT / 2 + k * 0.34), CONTACT)
        near, far = first - 0.08, first + span + 0.08
        frame.rect("li", cx - 0.085, near, cx + 0.085, far)
        if w <= LI_COLUMN:
            # short fingers are strapped in li alone, as in the kit's standard cells, with one
            # mcon at the end that faces the column's wire
            end = first + CONTACT / 2 if net != supply else first + span - CONTACT / 2
            frame.canvas.mcon(cx, frame.y(end))
            if net == supply:
                frame.rect("met1", cx - COLUMN / 2, end, cx + COLUMN / 2, terminals["rail_u"])
            else:
                terminals["channel"].append((cx, frame.y(end), net))
            continue
        mcons = max(1, int((far - near - 0.17 + 0.19) / 0.36 + 1e-9))
        mspan = mcons * 0.36 - 0.19
        mnear = (near + far - mspan) / 2
        for k in range(mcons):
            frame.canvas.square("mcon", cx, frame.y(mnear + CONTACT / 2 + k * 0.36), CONTACT)
        if net == supply:
            frame.rect("met1", cx - COLUMN / 2, mnear - 0.06, cx + COLUMN / 2, terminals["rail_u"])
        else:
            frame.rect("met1", cx - COLUMN / 2, mnear - 0.06, cx + COLUMN / 2, mnear + mspan + 0.06)
            terminals["channel"].append((cx, frame.y(mnear), net))

    # gates: heads toward the channel, one li line and riser per group
    head_w = max(HEAD, l)
    for group in sorted(set(strip.groups)):
        hu = -(HEAD_GAP + HEAD / 2 + group * HEAD_STEP)
        members = [i for i, g in enumerate(strip.groups) if g == group]
        net = strip.gates[members[0]]
        if any(strip.gates[i] != net for i in members):
            raise SystemExit(f"{strip.devices}: one head level, two gate nets")
        run = [members[0]]
        for i in members[1:] + [None]:
            if i is not None and i == run[-1] + 1:
                run.append(i)
                continue
            left = gate_x[run[0]] + l / 2 - head_w / 2
            right = gate_x[run[-1]] + l / 2 + head_w / 2
            frame.rect("poly", left, hu - HEAD / 2, right, hu + HEAD / 2)
            frame.rect("npc", left - 0.02, hu - 0.185, right + 0.02, hu + 0.185)
            if i is not None:
                run = [i]
        for i in members:
            gx = gate_x[i]
            frame.rect("poly", gx, hu, gx + l, w + POLY_ENDCAP)
            frame.canvas.square("licon", gx + l / 2, frame.y(hu), CONTACT)
        rx = x0 - RISER - RISER_STEP * group
        last = gate_x[members[-1]] + l / 2
        frame.rect("li", rx - 0.165, hu - 0.165, last + 0.165, hu + 0.165)
        frame.canvas.mcon(rx, frame.y(hu))
        terminals["channel"].append((rx, frame.y(hu - 0.145), net))

    # field poly either side of a matched pair
    if strip.dummies:
        for dx in (x0 - 0.12 - l, x1 + 0.12):
            frame.rect("poly", dx, -POLY_ENDCAP, dx + l, w + POLY_ENDCAP)
    return x1


def draw_res(frame, strip, x0, terminals):
    """High-resistance poly, body along x between two slotted contact heads, w across."""
    w, l = strip.w, strip.l
    x1 = x0 + l + 2 * RES_HEAD
    frame.rect("poly", x0, 0, x1, w)
    frame.rect("polyres", x0 + RES_HEAD, 0, x1 - RES_HEAD, w)
    frame.rect("rpm", x0 - 0.2, -0.29, x1 + 0.2, w + 0.29)
    frame.rect("psdm", x0 - 0.2, -0.29, x1 + 0.2, w + 0.29)
    frame.rect("npc", x0 - 0.095, -0.095, x1 + 0.095, w + 0.095)
    for side, net in enumerate(strip.columns):
        lo = x0 + 0.08 if side == 0 else x1 - RES_HEAD
        hi = x0 + RES_HEAD if side == 0 else x1 - 0.08
        frame.rect("licon", lo, w / 2 - 0.095, hi, w / 2 + 0.095)
        frame.rect("li", lo - 0.08, 0, hi + 0.08, w)
        for k in range(5):
            frame.canvas.square("mcon", lo + 0.2 + k * 0.36, frame.y(w / 2), CONTACT)
        frame.rect("met1", lo + 0.03, w / 2 - 0.145, lo + 0.345 + 4 * 0.36, w / 2 + 0.145)
        terminals["channel"].append((lo + 0.2 + 2 * 0.36, frame.y(w / 2 - 0.145), net))
    return x1


def draw_rail(frame, left, right, u, polarity, net, canvas_rails):
    """Tap strip under a met1 rail: ptap for vss below an n row, ntap for vdd above a p row."""
    frame.rect("tap", left, u - 0.205, right, u + 0.205)
    frame.rect("psdm" if polarity == "n" else "nsdm", left - IMPLANT, u - 0.33, right + IMPLANT, u + 0.33)
    frame.rect("li", left + 0.04, u - 0.165, right - 0.04, u + 0.165)
    x = left + 0.2
    while x + 0.2 < right:
        frame.canvas.square("licon", x, frame.y(u), CONTACT)
        frame.canvas.square("mcon", x, frame.y(u), CONTACT)
        x += 0.36
    frame.rect("met1", left, u - RAIL / 2, right, u + RAIL / 2)
    canvas_rails.append((frame.y(u), left, right, net))


# ---- floorplan: row pairs from the bottom, each an n row, a channel and a p row.
# An entry is a device name, ("pair", A, B, finger order) for a matched pair, or ("flip", R)
# for a resistor drawn with its terminals exchanged.

FLOORPLAN = [
    (["Xsamp.XMu4"], []),
    (["Xsamp.XMu3", "Xsamp.XMu2", "Xsamp.XMu1", "Xsamp.XMu0", "Xsamp.XMux"], []),
    (["Xsamp.XMi0n", "Xsamp.XMi1n", "Xsamp.XMi2n", "Xsamp.XMi3n", "Xsamp.XMi4n", "Xsamp.XMi5n",
      "Xsamp.XMsn0", "Xsamp.XMsp0", "Xsamp.XMsn1", "Xsamp.XMsp1", "Xsamp.XMsn2", "Xsamp.XMsp2",
      "Xsamp.XMsn3", "Xsamp.XMsp3", "Xsamp.XMsn4", "Xsamp.XMsp4"],
     ["Xsamp.XMi0p", "Xsamp.XMi1p", "Xsamp.XMi2p", "Xsamp.XMi3p", "Xsamp.XMi4p", "Xsamp.XMi5p"]),
    (["Xlatch.XMqn1", "Xlatch.XMqn2", "Xsamp.XMb2pn", "Xsamp.XMb1pn", "Xsamp.XM3",
      "Xsamp.XM4", "Xsamp.XMb1nn", "Xsamp.XMb2nn", "Xlatch.XMbn1", "Xlatch.XMbn2"],
     ["Xlatch.XMqp1", "Xlatch.XMqp2", "Xsamp.XMcr1", "Xsamp.XMb2pp", "Xsamp.XMb1pp",
      "Xsamp.XMr3", "Xsamp.XMr1", "Xsamp.XM5", "Xsamp.XM6", "Xsamp.XMr2", "Xsamp.XMr4",
      "Xsamp.XMb1np", "Xsamp.XMb2np", "Xsamp.XMcr2", "Xlatch.XMbp1", "Xlatch.XMbp2"]),
    (["Xsum.XRp", "Xsamp.XMdp", ("pair", "Xsum.XM1", "Xsum.XM2", "AABBBBAAAABBBBAA"),
      ("pair", "Xsamp.XM1", "Xsamp.XM2", "ABBA"), "Xsamp.XMtail", "Xsamp.XMdn",
      ("flip", "Xsum.XRn"), "Xsum.XMtail"], []),
    (["Xsum.XMcaln", "Xsum.XMsdn", "Xsum.XMctn", "Xmux.XMwref_n", "Xmux.XMwhi_n",
      "Xmux.XMwlo_n", "Xmux.XMri_n", "Xmux.XMrn_n1", "Xmux.XMrn_n2", "Xmux.XMhg_n",
      "Xmux.XMhi_n1", "Xmux.XMhi_n2", "Xmux.XMlb_n", "Xmux.XMlo_n"],
     ["Xsum.XMcalp", "Xsum.XMsdp", "Xsum.XMctp", "Xmux.XMwref_p", "Xmux.XMwhi_p",
      "Xmux.XMwlo_p", "Xmux.XMri_p", "Xmux.XMrn_p1", "Xmux.XMrn_p2", "Xmux.XMhg_p",
      "Xmux.XMhi_p1", "Xmux.XMhi_p2", "Xmux.XMlb_p", "Xmux.XMlo_p"]),
]


def build_strips(devices):
    plan, used = [], set()

    def strip_of(entry):
        if isinstance(entry, tuple) and entry[0] == "flip":
            used.add(entry[1])
            strip = resistor(devices[entry[1]])
            strip.columns.reverse()
            return strip
        if isinstance(entry, tuple):
            _, a, b, pattern = entry
            used.update((a, b))
            return pair(devices[a], devices[b], pattern)
        used.add(entry)
        dev = devices[entry]
        return resistor(dev) if "res_" in dev.model else single(dev)

    for nrow, prow in FLOORPLAN:
        plan.append(([strip_of(e) for e in nrow], [strip_of(e) for e in prow]))
    missing = sorted(set(devices) - used)
    if missing:
        raise SystemExit(f"devices not placed: {missing}")
    for nrow, prow in plan:
        for strip in nrow + prow:
            if strip.kind == "mos":
                want = "n" if strip in nrow else "p"
                if MOS[strip.model][0] != want:
                    raise SystemExit(f"{strip.devices} drawn in an {want} row")
    return plan


def row_x(strips):
    """Left edge of each strip's diffusion, from x = 0."""
    cursor, xs = 0.6, []
    for strip in strips:
        spacing = 0.8 if native(strip) or strip.kind == "res" else 0.0
        x0 = cursor + strip_left(strip) + spacing
        xs.append(x0)
        cursor = x0 + strip_width(strip) + DEVICE_GAP + spacing
    return xs, cursor + 0.6


def draw_row(canvas, strips, edge, sign, supply, rails, polarity, width):
    """One row of strips with its rail; returns the terminals that go to the channel."""
    frame = Frame(canvas, edge, sign)
    # poly resistors keep 0.48 um from the rail's tap diffusion
    rail_u = max(s.w + (RAIL_OFFSET + 0.45 if s.kind == "res" else RAIL_OFFSET) for s in strips)
    terminals = {"channel": [], "rail_u": rail_u}
    xs, right = row_x(strips)
    for strip, x0 in zip(strips, xs):
        if strip.kind == "mos":
            draw_mos(frame, strip, x0, terminals, supply)
        else:
            draw_res(frame, strip, x0, terminals)
    draw_rail(frame, 0.0, width, rail_u, polarity, supply, rails)
    if polarity == "p":
        frame.rect("nwell", -0.3, -0.3 - NWELL, width + 0.3, rail_u + 0.205 + NWELL + 0.1)
    return terminals["channel"], right, frame.y(rail_u + RAIL / 2)


# ---- channel wiring

def assign_tracks(below, above, spines):
    """Met2 tracks of one channel, by left edge under the constraint that a stub rising from the
    n row lies on a lower track than a different net's stub coming down from the p row at the
    same x. Nets reached only from above are put as high as they fit. Where the constraints
    form a loop, one net is split into a low piece for the n row and a high piece for the p row,
    joined by its spine or by a short met3 jumper."""
    pieces = {}
    while True:
        result = _pack(below, above, spines, pieces)
        if isinstance(result, tuple):
            return result + (pieces,)
        both = [n for n in result if n in {t[2] for t in below} and n in {t[2] for t in above}]
        if not both:
            raise SystemExit(f"channel constraints form a loop among {result}")
        net = both[0]
        pieces[net] = (f"{net}@lo", f"{net}@hi")
        below[:] = [(x, y, pieces[n][0] if n == net else n) for x, y, n in below]
        above[:] = [(x, y, pieces[n][1] if n == net else n) for x, y, n in above]


def _pack(below, above, spines, pieces):
    xs = {}
    for x, _, net in below + above:
        xs.setdefault(net, []).append(x)
    for net in list(xs):
        if net.split("@")[0] in spines:
            xs[net].append(spines[net.split("@")[0]])
    jumpers = {}
    for net, (lo, hi) in pieces.items():
        if net not in spines:
            middle = _jumper_x(xs[lo], xs[hi], list(spines.values()) + list(jumpers.values()))
            jumpers[net] = middle
            xs[lo].append(middle)
            xs[hi].append(middle)
    span = {net: (min(v) - 0.3, max(v) + 0.3) for net, v in xs.items()}
    lower = {net: set() for net in xs}          # nets that must lie below net
    for xb, _, nb in below:
        for xa, _, na in above:
            if na != nb and abs(xa - xb) < STUB + CLEAR + 0.02:
                lower[na].add(nb)
    only_above = {n for n in xs if n not in {nb for _, _, nb in below}}

    tracks, where = [], {}
    pending = sorted((n for n in xs if n not in only_above), key=lambda n: span[n][0])
    while pending:
        t = len(tracks)
        ready = [n for n in pending if all(m in where and where[m] < t for m in lower[n] - only_above)]
        if not ready:
            return pending
        tracks.append([])
        end = -1e9
        for net in ready:
            if span[net][0] > end + 0.4:
                tracks[t].append(net)
                where[net] = t
                end = span[net][1]
        pending = [n for n in pending if n not in where]
    for net in sorted(only_above, key=lambda n: span[n][0]):
        floor = max([where[m] for m in lower[net]], default=-1)
        for t in range(len(tracks) - 1, floor, -1):
            if all(span[net][0] > span[o][1] + 0.4 or span[net][1] < span[o][0] - 0.4 for o in tracks[t]):
                tracks[t].append(net)
                where[net] = t
                break
        else:
            tracks.append([net])
            where[net] = len(tracks) - 1
    return where, span, len(tracks), jumpers


def _jumper_x(lo_xs, hi_xs, taken):
    """Where the two pieces of a split net meet: inside both spans, clear of every spine."""
    left, right = max(min(lo_xs), min(hi_xs)), min(max(lo_xs), max(hi_xs))
    if left > right:
        left, right = right, left
    x = (left + right) / 2
    while any(abs(x - sx) < SPINE_PITCH for sx in taken):
        x += 0.05
    return x


def choose_spines(pairs_terminals, rails, width):
    """A met3 spine for every net reached in more than one channel or rail."""
    places = {}
    for index, (below, above) in enumerate(pairs_terminals):
        for x, _, net in below + above:
            places.setdefault(net, {"channels": set(), "xs": []})
            places[net]["channels"].add(index)
            places[net]["xs"].append(x)
    for y, left, right, net in rails:
        places.setdefault(net, {"channels": set(), "xs": []})
        places[net]["channels"].add(("rail", y))
    spines, taken = {}, []
    for net in sorted(places, key=lambda n: -len(places[n]["xs"])):
        if len(places[net]["channels"]) < 2 and net not in ("vdd", "vss"):
            continue
        xs = places[net]["xs"] or [width / 2]
        mean = sum(xs) / len(xs)
        candidates = sorted((SPINE_PITCH * (k + 1) for k in range(int(width / SPINE_PITCH) - 1)),
                            key=lambda x: abs(x - mean))
        for x in candidates:
            if all(abs(x - tx) >= SPINE_PITCH - 1e-6 for tx in taken):
                spines[net] = x
                taken.append(x)
                break
        else:
            raise SystemExit(f"no room for the spine of {net}")
    return spines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "dfe_unit.gds"))
    args = parser.parse_args()

    ports, devices = unit_devices()
    plan = build_strips(devices)
    width = max(row_x(row)[1] for nrow, prow in plan for row in (nrow, prow) if row)

    # first pass: terminals at a trial height give the x of every stub, hence spines and tracks
    trial = Canvas("trial")
    terminals = []
    for nrow, prow in plan:
        below, _, _ = draw_row(trial, nrow, 0.0, -1, "vss", [], "n", width)
        above = draw_row(trial, prow, 50.0, 1, "vdd", [], "p", width)[0] if prow else []
        terminals.append((below, above))
    rails = [(0.0, 0.0, width, "vss")] + [(0.0, 0.0, width, "vdd")]
    spines = choose_spines(terminals, rails, width)
    channels = [assign_tracks(below, above, spines) for below, above in terminals]

    # second pass: stack the pairs with their channels
    canvas = Canvas("dfe_unit")
    rails, y, drawn = [], 0.0, []
    for (nrow, prow), (where, span, count, jumpers, pieces) in zip(plan, channels):
        n_edge = y + max(s.w + (RAIL_OFFSET + 0.45 if s.kind == "res" else RAIL_OFFSET)
                         for s in nrow) + RAIL / 2
        below, nright, _ = draw_row(canvas, nrow, n_edge, -1, "vss", rails, "n", width)
        bottom = n_edge + max(strip_depth(s) for s in nrow) + 0.3
        track_y = [bottom + 0.2 + TRACK / 2 + t * TRACK_PITCH for t in range(count)]
        top = (track_y[-1] if track_y else bottom) + TRACK / 2 + 0.3
        if prow:
            p_edge = top + max(strip_depth(s) for s in prow) + 0.3
            above, _, y = draw_row(canvas, prow, p_edge, 1, "vdd", rails, "p", width)
            y += PAIR_GAP
        else:
            above, y = [], top + PAIR_GAP
        for net, (lo, hi) in pieces.items():
            below = [(x, yy, lo if n == net else n) for x, yy, n in below]
            above = [(x, yy, hi if n == net else n) for x, yy, n in above]
        drawn.append((below, above, where, span, track_y, pieces, jumpers))

    # stubs, tracks and spines
    reach, pads = {}, {}
    for below, above, where, span, track_y, pieces, jumpers in drawn:
        for net, (lo, hi) in pieces.items():
            if net not in spines:
                xj = jumpers[net]
                y_lo, y_hi = track_y[where[lo]], track_y[where[hi]]
                canvas.via2(xj, y_lo)
                canvas.via2(xj, y_hi)
                pads.setdefault(y_lo, []).append(snap(xj))
                pads.setdefault(y_hi, []).append(snap(xj))
                canvas.rect("met3", xj - SPINE / 2, y_lo - 0.165, xj + SPINE / 2, y_hi + 0.165)
        vias = {}
        for x, start, net in below:
            ty = track_y[where[net]]
            canvas.rect("met1", x - WIRE / 2, start, x + WIRE / 2, ty)
            vias.setdefault((ty, net), []).append(x)
        for x, start, net in above:
            ty = track_y[where[net]]
            canvas.rect("met1", x - WIRE / 2, ty, x + WIRE / 2, start)
            vias.setdefault((ty, net), []).append(x)
        # stubs of one net closer than a via pitch share one via and a met1 bar
        for (ty, net), xs in vias.items():
            xs = sorted(xs)
            cluster = [xs[0]]
            for x in xs[1:] + [None]:
                if x is not None and x - cluster[-1] < 0.5:
                    cluster.append(x)
                    continue
                canvas.via1(cluster[0], ty)
                pads.setdefault(ty, []).append(snap(cluster[0]))
                if len(cluster) > 1:
                    canvas.rect("met1", cluster[0] - STUB / 2, ty - 0.16, cluster[-1] + STUB / 2, ty + 0.16)
                if x is not None:
                    cluster = [x]
        for net, t in where.items():
            left, right = span[net]
            canvas.rect("met2", left, track_y[t] - WIRE / 2, right, track_y[t] + WIRE / 2)
            base = net.split("@")[0]
            if base in spines:
                canvas.via2(spines[base], track_y[t])
                pads.setdefault(track_y[t], []).append(snap(spines[base]))
                reach.setdefault(base, []).append(track_y[t])
    # met2 between pads closer than a notch allows
    for ty, xs in pads.items():
        xs = sorted(xs)
        for a, b in zip(xs, xs[1:]):
            if 0 < b - a < 0.55:
                canvas.rect("met2", a, ty - TRACK / 2, b, ty + TRACK / 2)
    for ry, left, right, net in rails:
        if net in spines:
            canvas.via1(spines[net], ry)
            canvas.via2(spines[net], ry)
            reach.setdefault(net, []).append(ry)
    for net, ys in reach.items():
        x = spines[net]
        canvas.rect("met3", x - SPINE / 2, min(ys) - 0.165, x + SPINE / 2, max(ys) + 0.165)

    # port labels, on the first track or rail of each port
    for net in ports:
        spot = next(((span[key][0] + 0.2, track_y[where[key]]) for _, _, where, span, track_y, _, _ in drawn
                     for key in (net, f"{net}@lo") if key in where), None)
        if spot:
            canvas.label("met2", net, *spot)
            continue
        rail = next(((left + 0.3, ry) for ry, left, right, n in rails if n == net), None)
        if rail is None:
            raise SystemExit(f"port {net} has no wire")
        canvas.label("met1", net, *rail)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("dfe_unit", unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    library.write_gds(out)
    box = canvas.cell.bounding_box()
    print(f"wrote {out}: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um")


if __name__ == "__main__":
    main()
