"""Run set-up shared by the slice benches: corner, supplies, kit header, cells and run folder."""

import os
import re
import subprocess
from pathlib import Path

import spiceraw
from corner import ROOT, corners, header_text

# the cells that signoff/dq.toml lists; outside signoff the unit's blocks stand in for dfe_unit
UNIT = "dfe_unit"
UNIT_BLOCKS = ["wmux", "summer", "sampler", "srlatch"]
CELLS = ["term", "pad", "bias", "ckbuf", "ckdiv", "ladder", UNIT, "deser"]
BLOCKS = ["term", "pad", "bias", "ckbuf", "ckdiv", "ladder", *UNIT_BLOCKS, "deser"]
UNIT_FILE = "spice/dfe_unit.spice"
PARENTS = [UNIT_FILE, "spice/dq_rx.spice"]
BENCH_PARTS = ["benches/tx.spice", "benches/channel.spice", "benches/link.spice",
               "benches/cksrc.spice"]
KIT_DEVICE = re.compile(r"sky130_fd_pr__", re.I)


# ladder taps and the reset codes
TAP_BASE = 0.3525
TAP_STEP = 0.0065
TAP_OFFSET = 15
TAPS = 94
VREF_RESET = 38
TRIM_MID = 32


class BenchError(Exception):
    pass


# Deck parts shared by the block benches

THRESHOLD_LINES = """* threshold lines, the ladder's 500 ohm output and its decoupling
Vref_src ref_src 0 {{{ref}}}
Rref ref_src v_ref 500
Cref v_ref vss 10p
Cw_v_ref v_ref vss 80f $ est. wire, 400 um M3 along four muxes
Vhi_src hi_src 0 {{{ref}}}
Rhi hi_src v_hi 500
Chi v_hi vss 10p
Cw_v_hi v_hi vss 80f $ est. wire, 400 um M3 along four muxes
Vlo_src lo_src 0 {{{ref}}}
Rlo lo_src v_lo 500
Clo v_lo vss 10p
Cw_v_lo v_lo vss 80f $ est. wire, 400 um M3 along four muxes
"""


def tap(index, vddq):
    if not 0 <= index < TAPS:
        raise BenchError(f"tap {index} is off the string")
    return vddq * (TAP_BASE + TAP_STEP * index)


def bus(name, value, width):
    return [(f"{name}{bit}", (value >> bit) & 1) for bit in range(width)]


def trim_bits(code):
    return " ".join("vdd" if code >> bit & 1 else "vss" for bit in range(6))


def supplies():
    return "\n".join(["Vvss vss 0 0", "Vvdd vdd 0 {vdd}", "Vvddq vddq 0 {vddq}"])


# Netlist reading

def spice_lines(path, parents=()):
    """Element and dot lines of a netlist with its .include files read in (not the kit's)."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = re.sub(r"\s\$(\s.*)?$|;.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", "\n".join(lines))
    for line in text.splitlines():
        included = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not included:
            yield line
            continue
        other = Path(os.path.expandvars(included[1]))
        other = other if other.is_absolute() else path.parent / other
        if "/libs.tech/" in str(other) or other.resolve() in parents:
            continue
        yield from spice_lines(other, (*parents, path.resolve()))


def subcircuits(*paths):
    """{name: (ports, element lines)} of every .subckt in the files. As in ngspice, the first
    definition of a name is the one kept."""
    found = {}
    for path in paths:
        inside = None
        for line in spice_lines(path):
            words = line.split()
            first = words[0].lower()
            if first == ".subckt":
                name = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word and word != "params:"]
                inside = None if name in found else name
                if inside:
                    found[name] = (ports, [])
            elif first == ".ends":
                inside = None
            elif inside and not first.startswith("."):
                found[inside][1].append(line)
    return found


def own_copies(netlist, parts):
    """.include lines for the bench's own files whose subcircuits the netlist lacks.

    Under signoff the netlist holds every listed cell, dfe_unit among them (extracted once it
    is drawn), so the schematic copy in spice/ is left out rather than defined a second time.
    A file that the netlist defines only in part is an error.
    """
    defined = subcircuits(netlist)
    lines = []
    for part in parts:
        path = Path(part) if Path(part).is_absolute() else ROOT / part
        names = set(subcircuits(path))
        if not names:
            raise BenchError(f"{path} defines no subcircuit")
        present = names & set(defined)
        if present == names:
            continue
        if present:
            raise BenchError(f"{netlist} defines {', '.join(sorted(present))} of {path} "
                             f"but not {', '.join(sorted(names - present))}")
        lines.append(f".include {path}")
    return lines


def bench_netlist(netlist, parts, path):
    """A file that includes the netlist and the own copies that it lacks; returns its path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f".include {Path(netlist).resolve()}", *own_copies(netlist, parts)]
    path.write_text("\n".join(lines) + "\n")
    return path


class UnitNets:
    """Names of the DFE unit's nets in the netlist that a bench simulates.

    In the schematic a block's net is reached through its instance (xmux.hi_on). The
    extracted unit is flat, and its nets carry the instance's name joined on (xmux_hi_on).
    Where the netlist has no dfe_unit the bench includes spice/dfe_unit.spice, so that copy is
    read.
    """

    def __init__(self, netlist):
        self.parts = subcircuits(netlist, ROOT / UNIT_FILE)
        if UNIT not in self.parts:
            raise BenchError(f"neither {netlist} nor {UNIT_FILE} defines {UNIT}")
        self.flat = not self.blocks(UNIT)
        self.source = "extracted dfe_unit, other blocks schematic" if self.flat else "schematic"

    def blocks(self, part):
        """{instance: subcircuit} of the subcircuit instances in a part."""
        found = {}
        for line in self.parts[part][1]:
            words = [word.lower() for word in line.split() if "=" not in word]
            if words[0].startswith("x") and not KIT_DEVICE.match(words[-1]):
                found[words[0]] = words[-1]
        return found

    def nodes(self, part):
        ports, elements = self.parts[part]
        found = set(ports)
        for line in elements:
            words = [word.lower() for word in line.split() if "=" not in word]
            found.update(words[1:-1] if words[0].startswith("x") else words[1:])
        return found

    def net(self, path):
        """The name of a net of the schematic unit (vth, xmux.hi_on) in this netlist."""
        *instances, name = path.lower().split(".")
        if self.flat:
            flat = "_".join([*instances, name])
            if flat not in self.nodes(UNIT):
                raise BenchError(f"the extracted {UNIT} has no net {flat} (the schematic's {path})")
            return flat
        part = UNIT
        for instance in instances:
            block = self.blocks(part).get(instance)
            if block is None:
                raise BenchError(f"{part} has no instance {instance} (probe {path})")
            if block not in self.parts:
                raise BenchError(f"no subcircuit {block} for {instance} (probe {path})")
            part = block
        if name not in self.nodes(part):
            raise BenchError(f"{part} has no net {name} (probe {path})")
        return path.lower()


class Setup:
    """Corner and files of one bench run.

    Under signoff the header, cells and folder come from its environment. Outside it the
    header is written by corner.py and the cells are copied from spice/ (or spice/behav for
    the blocks named in behav).
    """

    def __init__(self, corner="tt", folder=None, behav=None, tag="lane"):
        self.corner = os.environ.get("SIGNOFF_CORNER") or corner
        table = corners()
        if self.corner not in table:
            raise BenchError(f"no corner {self.corner} in the limits file")
        entry = table[self.corner]
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or entry["vdd"])
        self.vddq = float(os.environ.get("SIGNOFF_VDDQ") or entry["params"]["vddq"])
        self.temp = float(os.environ.get("SIGNOFF_TEMP") or entry["temp"])
        self.folder = Path(os.environ.get("SIGNOFF_DIR") or folder
                           or ROOT / "build" / tag / self.corner).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER"):
            if not os.environ.get("SIGNOFF_NETLIST"):
                raise BenchError("SIGNOFF_HEADER is set but SIGNOFF_NETLIST is not")
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.source = None
            self.fingers = self.merged_fingers()
        else:
            self.header = self.folder / "header.spice"
            self.header.write_text(header_text(self.corner))
            self.netlist = self.folder / "cells.spice"
            self.fingers = {}
            behavioural = set(behav.split(",")) if behav else set()
            unknown = behavioural - set(BLOCKS)
            if unknown:
                raise BenchError(f"no such block: {sorted(unknown)}")
            text = []
            for block in BLOCKS:
                where = "spice/behav" if block in behavioural else "spice"
                text.append((ROOT / where / f"{block}.spice").read_text())
            self.netlist.write_text("\n".join(text))
            self.source = ("behavioural " + ",".join(sorted(behavioural))
                           if behavioural else None)
        for path in (self.header, self.netlist):
            if not path.exists():
                raise BenchError(f"{path} is missing")
        self.unit_nets = UnitNets(self.netlist)
        self.source = self.source or self.unit_nets.source

    def merged_fingers(self):
        """Simulate signoff's netlist with the extraction's parallel fingers merged.

        Magic lists every finger of a device on its own, so each extracted unit carries about
        twice the MOS of its schematic, and a deck's cost follows its MOS count. Fingers that
        share every net and size are one device with m, exactly, while mismatch is off, so the
        corner runs simulate the merged copy (benches/fingers.py). Returns
        {subcircuit: (devices before, after)} of the subcircuits that changed.
        """
        import fingers

        if not self.header.exists() or not fingers.without_mismatch(self.header.read_text()):
            return {}
        target = self.folder / "cells_merged.spice"
        counts = fingers.merge_netlist(self.netlist, target)
        changed = {name: pair for name, pair in counts.items() if pair[1] < pair[0]}
        if changed:
            self.signoff_netlist, self.netlist = self.netlist, target
        return changed

    @classmethod
    def from_args(cls, args, tag):
        return cls(args.corner, getattr(args, "dir", None), getattr(args, "behav", None), tag)

    def includes(self, parts=PARENTS + BENCH_PARTS):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += own_copies(self.netlist, parts)
        return "\n".join(lines)


def check_log(log, name, folder, returncode):
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()
              or "timestep too small" in line.lower() or "singular matrix" in line.lower()]
    if returncode != 0 or failed:
        raise BenchError(f"ngspice run {name} failed in {folder}: "
                         + ("; ".join(failed[:3]) or f"exit {returncode}"))
    return text


def run_deck(folder, name, deck):
    """Run a deck whose .control block writes its own outputs; returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    return check_log(log, name, folder, result.returncode)


def simulate(folder, name, deck):
    """Run a deck with a .tran line in batch mode and read its raw file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    if raw.exists():
        raw.unlink()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "-r", str(raw), f"{name}.sp"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    check_log(log, name, folder, result.returncode)
    if not raw.exists():
        raise BenchError(f"ngspice run {name} wrote no raw file in {folder}")
    try:
        return spiceraw.read(raw)
    except spiceraw.RawError as error:
        raise BenchError(f"run {name} in {folder}: {error}") from error


def vector(data, name, run):
    key = name.lower()
    if key not in data:
        raise BenchError(f"run {run} has no vector {name}")
    return data[key]
