"""Run set-up shared by the slice benches: corner, supplies, kit header, cells and run folder."""

import os
import subprocess
from pathlib import Path

import spiceraw
from corner import ROOT, corners, header_text

CELLS = ["term", "pad", "bias", "ckbuf", "ckdiv", "ladder", "wmux", "summer", "sampler",
         "srlatch", "deser"]
PARENTS = ["spice/dfe_unit.spice", "spice/dq_rx.spice"]
BENCH_PARTS = ["benches/tx.spice", "benches/channel.spice", "benches/link.spice",
               "benches/cksrc.spice"]


class BenchError(Exception):
    pass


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
            self.source = "sign-off netlist"
        else:
            self.header = self.folder / "header.spice"
            self.header.write_text(header_text(self.corner))
            self.netlist = self.folder / "cells.spice"
            behavioural = set(behav.split(",")) if behav else set()
            unknown = behavioural - set(CELLS)
            if unknown:
                raise BenchError(f"no such block: {sorted(unknown)}")
            text = []
            for cell in CELLS:
                where = "spice/behav" if cell in behavioural else "spice"
                text.append((ROOT / where / f"{cell}.spice").read_text())
            self.netlist.write_text("\n".join(text))
            self.source = ("behavioural " + ",".join(sorted(behavioural))
                           if behavioural else "schematic")
        for path in (self.header, self.netlist):
            if not path.exists():
                raise BenchError(f"{path} is missing")

    @classmethod
    def from_args(cls, args, tag):
        return cls(args.corner, getattr(args, "dir", None), getattr(args, "behav", None), tag)

    def includes(self, parts=PARENTS + BENCH_PARTS):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / part}" for part in parts]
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
