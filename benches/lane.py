#!/usr/bin/env python3
"""hookback-dq lane: PRBS7 through the whole transistor receiver on the sequencer's codes, at
1.6 Gb/s or at the 2.0 Gb/s stretch rate."""

import argparse
import contextlib
import json
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ckpath  # noqa: E402
import measure  # noqa: E402
from model import ModelError  # noqa: E402
import prbs  # noqa: E402
import setup as bench_setup  # noqa: E402
import spiceraw  # noqa: E402
import txcal  # noqa: E402
import word_budget  # noqa: E402

UI = 625e-12
EDGE = 40e-12
LEAD_IN = 24
COMPARED = 4 * 127
TAIL = 20
PHASES = ["ck0", "ck90", "ck180", "ck270"]
LINES = (("v_ref", "a_ref"), ("v_hi", "a_hi"), ("v_lo", "a_lo"))
SUMMER_OUT = ("sump", "sumn")
OPTIONS = "num_threads=1 method=gear klu bypass=1 rshunt=1e12 vntol=1e-5 abstol=1e-10"
MAX_STEP = 25e-12
PROGRESS_MARKS = 10


class LaneError(Exception):
    pass


class Rate:
    """A bit rate of the lane: its bench name, UI and deck title. The forwarded clock carries a
    bit on each edge, so its period is two UI."""

    def __init__(self, bench, ui, title, decks=1):
        self.bench = bench
        self.ui = ui
        self.title = title
        self.decks = decks
        self.clock_period = 2 * ui


# The data source keeps its 40 ps edge into the transmitter at both rates. The 2.0 Gb/s lane
# runs last in sign-off, so its bits go through two decks side by side, each from the running
# state with its own lead-in; together they compare the same 508 bits once each.
RATES = {"1.6": Rate("lane", UI, "hookback-dq lane, PRBS7"),
         "2.0": Rate("lane2g", 500e-12, "hookback-dq lane at 2.0 Gb/s, PRBS7", decks=2)}


# Codes from the sequencer

def train(slice_path, folder):
    """Train the RTL sequencer on the model of this corner and return its train.json."""
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "train.json"
    if out.exists():
        out.unlink()
    log = folder / "train.log"
    command = [sys.executable, str(ROOT / "tb" / "train.py"), "--slice", str(slice_path),
               "--out", str(out), "--dir", str(folder / "sim")]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not out.exists():
        raise LaneError(f"training on the model failed (exit {result.returncode}, see {log})")
    try:
        trained = json.loads(out.read_text())
    except json.JSONDecodeError as error:
        raise LaneError(f"{out} is not JSON: {error}") from error
    missing = [key for key in ("vref", "w_pu", "w_pd", "trims", "timeouts", "flags")
               if key not in trained]
    if missing:
        raise LaneError(f"{out} lacks {', '.join(missing)}")
    return trained


def lane_codes(trained, ladder):
    """Tap addresses and trims of the lane from the trained codes."""
    for key in ("vref", "w_pu", "w_pd", "trims"):
        if key not in trained:
            raise LaneError(f"the training result has no {key}")
    vref, w_pu, w_pd = (int(trained[key]) for key in ("vref", "w_pu", "w_pd"))
    trims = [int(code) for code in trained["trims"]]
    if not 0 <= vref <= 63 or not 0 <= w_pu <= 15 or not 0 <= w_pd <= 15:
        raise LaneError(f"trained codes out of range: VREF {vref}, W_PU {w_pu}, W_PD {w_pd}")
    if len(trims) != 4 or not all(0 <= code <= 63 for code in trims):
        raise LaneError(f"trained trims out of range: {trims}")
    offset = int(ladder["offset"])
    codes = {"vref": vref, "w_pu": w_pu, "w_pd": w_pd, "trims": trims,
             "a_ref": offset + vref, "a_hi": offset + vref + w_pu, "a_lo": offset + vref - w_pd}
    for name in ("a_ref", "a_hi", "a_lo"):
        if not 0 <= codes[name] < int(ladder["taps"]):
            raise LaneError(f"{name} {codes[name]} is off the string")
    return codes


def tap_voltage(ladder, vddq, address):
    return vddq * (float(ladder["base"]) + float(ladder["step"]) * address)


# Data launch

def launch_delay(ck0_rises, sample_lag, ui=UI, start=0.0):
    """Delay of the first bit's launch that puts every clock phase's rising edge sample_lag
    after some bit's launch, and no earlier than start."""
    rises = np.asarray(ck0_rises, dtype=float)
    if rises.size == 0:
        raise LaneError("the running state gives no ck0 edge")
    # ck90 to ck270 follow ck0 by whole UIs, so one ck0 edge fixes the grid
    return start + float((rises[0] - sample_lag - start) % ui)


def launch(plan, index):
    return plan["launch_delay"] + index * plan["ui"]


# Deck

def bus(name, value, width):
    return [(f"{name}{bit}", (value >> bit) & 1) for bit in range(width)]


def saves():
    names = ["v(pad)", "v(clk_word)", "i(vvdd)", "i(vvddqr)"]
    names += [f"v(word{i})" for i in range(8)]
    names += [f"v(xrx.{net})" for net in PHASES + ["v_ref", "v_hi", "v_lo", "ck", "ckb"]]
    for unit in range(4):
        names += [f"v(xrx.xu{unit}.{net})" for net in SUMMER_OUT]
        names += [f"v(xrx.q{unit})", f"v(xrx.outp{unit})", f"v(xrx.outn{unit})"]
    return names


def transient_control(tstop, raw, marks=PROGRESS_MARKS):
    """A .control section that runs the transient with a pause at every mark and writes raw.

    signoff's own ngspice settings turn off the reference-value lines, so the deck pauses at
    each tenth of the run, where ngspice reports the stop at once on its unbuffered stderr,
    and resumes. A pause costs a few extra time points after it and no iteration of note.
    """
    lines = [".control"]
    for mark in range(1, marks + 1):
        if mark < marks:
            lines.append(f"stop when time > {tstop * mark / marks:.6g}")
        if mark == 1:
            lines.append(f"tran {MAX_STEP:.3g} {tstop:.6g}")
        else:
            lines.append("resume")
        lines.append("delete all")
    lines += [f"write {raw}", ".endc"]
    return lines


def lane_deck(setup, title, bits, codes, delay, initial, tstop, ui=UI, raw=None):
    controls = []
    for name in ("a_ref", "a_hi", "a_lo"):
        controls += bus(name, codes[name], 7)
    for unit in range(4):
        controls += bus(f"trim{unit}_", codes["trims"][unit], 6)
    controls.append(("cal", 0))

    points = prbs.pwl_points(bits, ui, EDGE, 0.0, setup.vddq, delay=delay)
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)

    rx_ports = (" ".join(f"a_ref{i}" for i in range(7)) + " "
                + " ".join(f"a_hi{i}" for i in range(7)) + " "
                + " ".join(f"a_lo{i}" for i in range(7)) + " "
                + " ".join(f"trim{u}_{b}" for u in range(4) for b in range(6))
                + " cal " + " ".join(f"word{i}" for i in range(8)) + " clk_word clk100")

    lines = [
        f"* {title}",
        setup.includes(),
        "",
        "* supplies, metered apart",
        "Vvss vss 0 0",
        "Vvdd vdd 0 {vdd}",
        "Vvddq vddq 0 {vddq}",
        "Vvddqr vddq_ref 0 {vddq}",
        "Vvddqt vddq_tx 0 {vddq}",
        "",
        "* data: PRBS source, POD transmitter and the link",
        f"Vdata data_src 0 PWL({pwl})",
        "Rdata data_src din 50",
        txcal.tx_instance(setup.corner, "din", "txdie", "vddq_tx", "vss"),
        "xlink txdie pad vss link",
        "",
        "* forwarded clock",
        "xck ckp ckn cksrc swing=0.3 delay=0" + ckpath.source_params(2 * ui),
        "",
        "* codes from the sequencer",
    ]
    for name, value in controls:
        lines.append(f"V{name} {name} 0 {setup.vdd if value else 0}")
    lines += [
        "",
        "* receiver, outputs loaded as flip-flop inputs of the logic",
        f"xrx pad ckp ckn {rx_ports} vdd vddq vddq_ref vss dq_rx",
    ]
    for name in [f"word{i}" for i in range(8)] + ["clk_word", "clk100"]:
        lines.append(f"Cload_{name} {name} 0 25f")
    if initial:
        # the running state of the clock path and the lines, so no compared bit sees start-up
        lines += ["", "* running state"]
        lines += [f".ic v({node})={value:.6g}" for node, value in sorted(initial.items())]
    lines += [
        "",
        ".save " + " ".join(saves()),
        f".option {OPTIONS}",
    ]
    lines += transient_control(tstop, raw) if raw else [f".tran {MAX_STEP:.3g} {tstop:.6g}"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def vector(data, name):
    key = name.lower()
    if key not in data:
        raise LaneError(f"the lane run has no vector {name}")
    return data[key]


# Waveform figures of the lane

def bit_index(instants, zero, ui=UI):
    """Nearest bit of each sampling instant, and the instant's distance from that bit's target."""
    instants = np.asarray(instants, dtype=float)
    index = np.round((instants - zero) / ui).astype(int)
    return index, instants - (zero + index * ui)


def compared(index, first, count):
    return (index >= first) & (index < first + count)


def phase_error(instants, zero, first, count, ui=UI):
    """Worst distance of a sampling edge from its target, over the compared bits."""
    index, error = bit_index(instants, zero, ui)
    keep = compared(index, first, count)
    if not np.any(keep):
        raise measure.MeasureError("no sampling edge falls on a compared bit")
    return float(np.max(np.abs(error[keep])))


def line_disturbance(levels, tap):
    """Worst distance of a threshold line from its ideal tap, and its spread."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0:
        raise measure.MeasureError("no threshold-line sample")
    return float(np.max(np.abs(levels - tap))), float(np.ptp(levels))


def word_changes(time, words, edges, level):
    """Earliest and latest crossing of any word port after the word-clock edge before it, and
    how many crossings there were."""
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.size < 2:
        raise measure.MeasureError("too few word-clock edges to time the word ports")
    delays = []
    for wave in words:
        for instant in measure.crossings(time, wave, level, start=edges[0]):
            delays.append(instant - edges[np.searchsorted(edges, instant, side="right") - 1])
    if not delays:
        raise measure.MeasureError("no word port changed after the first word-clock edge")
    return min(delays), max(delays), len(delays)


def hop_means(edges):
    """Mean interval from each phase's rising edge to the next phase's, in ring order."""
    hops = []
    for k, name in enumerate(PHASES):
        following = edges[PHASES[(k + 1) % 4]]
        pairs = [(t, following[following > t][0]) for t in edges[name] if np.any(following > t)]
        if len(pairs) < 2:
            raise measure.MeasureError(f"too few {name} edges for a phase hop")
        hops.append(float(np.mean([later - t for t, later in pairs])))
    return hops


def analyse(setup, data, bits, plan, count=COMPARED):
    """Figures of one deck whose bits from LEAD_IN on, count of them, are compared."""
    time = vector(data, "time")
    zero = plan["sample_zero"]
    ui = plan["ui"]
    first, last = LEAD_IN, LEAD_IN + count
    window = (launch(plan, first), launch(plan, last))
    half = setup.vdd / 2

    # sampling edges from the first compared bit
    edges = {}
    for name in PHASES:
        rises = measure.crossings(time, vector(data, f"v(xrx.{name})"), half, "rise")
        index, _ = bit_index(rises, zero, ui)
        edges[name] = rises[compared(index, first, count)]
        if edges[name].size < count // 4 - 1:
            raise LaneError(f"{name} has only {edges[name].size} edges on compared bits "
                            f"({setup.folder})")
    instants = np.sort(np.concatenate(list(edges.values())))
    error = phase_error(instants, zero, first, count, ui)
    hops = hop_means(edges)
    ck0 = vector(data, "v(xrx.ck0)")
    duty_ck0 = measure.duty(edges["ck0"],
                            measure.crossings(time, ck0, half, "fall", start=window[0]), 4 * ui)
    ck = vector(data, "v(xrx.ck)")
    duty_ck = measure.duty(measure.crossings(time, ck, half, "rise", *window),
                           measure.crossings(time, ck, half, "fall", *window), 2 * ui)

    # summer eye per unit at its own sampling edges
    samples = {}
    for unit, name in enumerate(PHASES):
        diff = (vector(data, f"v(xrx.xu{unit}.{SUMMER_OUT[0]})")
                - vector(data, f"v(xrx.xu{unit}.{SUMMER_OUT[1]})"))
        index, _ = bit_index(edges[name], zero, ui)
        samples[unit] = list(zip(index.tolist(), measure.sample(time, diff, edges[name]).tolist()))
    eyes = measure.unit_eyes(samples, bits)
    worst, eye = measure.worst_unit(eyes)

    # threshold lines against their ideal taps
    disturbance = spread = 0.0
    for line, address in LINES:
        levels = measure.sample(time, vector(data, f"v(xrx.{line})"), instants)
        tap = tap_voltage(plan["ladder"], setup.vddq, plan["codes"][address])
        worst_line, line_spread = line_disturbance(levels, tap)
        disturbance = max(disturbance, worst_line)
        spread = max(spread, line_spread)

    # words at the deserialiser outputs, sampled half a word after their capture edge
    word_clock = measure.crossings(time, vector(data, "v(clk_word)"), half, "rise",
                                   start=launch(plan, 2))
    words = [vector(data, f"v(word{i})") for i in range(8)]
    word_early, word_late, word_count = word_changes(time, words, word_clock, half)
    word_clock = word_clock[word_clock + 4 * ui < time[-1]]
    if word_clock.size < count // 8:
        raise LaneError(f"only {word_clock.size} word clocks in the run ({setup.folder})")
    word_bits = np.array([measure.sample(time, word, word_clock + 4 * ui) > half
                          for word in words]).T
    received = word_bits.reshape(-1).astype(int).tolist()
    earliest = int(np.floor((word_clock[0] - plan["launch_delay"]) / ui))
    # only alignments that place every compared bit inside the received stream
    offsets = [k for k in range(earliest - 24, earliest)
               if first - k >= 0 and last - 1 - k < len(received)]
    if not offsets:
        raise LaneError(f"the received words do not cover the compared bits ({setup.folder})")
    offset, _ = measure.align(received, bits, offsets)
    errors = measure.count_errors(received, bits, offset, first, count)

    # latency: capture edge less the pad's VREF crossing of the word's last bit
    pad = vector(data, "v(pad)")
    v_ref = tap_voltage(plan["ladder"], setup.vddq, plan["codes"]["a_ref"])
    pairs = []
    uncrossed = 0
    for j, capture in enumerate(word_clock):
        bit = offset + 8 * j + 7
        if not first <= bit < last or bits[bit] == bits[bit - 1]:
            continue
        # a transition after a short run may stay on one side of VREF at the pad, so such a
        # word has no crossing to measure from; it is counted, not guessed
        try:
            crossing = measure.crossing_near(time, pad, v_ref, "rise" if bits[bit] else "fall",
                                             launch(plan, bit) + plan["channel_delay"], ui)
        except measure.MeasureError:
            uncrossed += 1
            continue
        pairs.append((capture, crossing))
    latency = measure.worst_latency(pairs, ui)

    power = (-vector(data, "i(vvdd)") * setup.vdd - vector(data, "i(vvddqr)") * setup.vddq)
    energy = measure.energy_per_bit(time, power, window[0], window[1], 1.0 / ui)

    return {"errors": errors, "eyes": eyes, "worst": worst, "eye": eye, "latency": latency,
            "latency_words": len(pairs), "latency_uncrossed": uncrossed, "energy": energy,
            "disturbance": disturbance, "spread": spread, "hops": hops, "duty_ck0": duty_ck0,
            "duty_ck": duty_ck, "phase_error": error, "offset": offset, "samples": samples,
            "compared": count, "word_early": word_early, "word_late": word_late,
            "word_changes": word_count,
            "unit_first": [min(n for n, _ in samples[unit]) for unit in range(4)]}


def deck_plan(decks):
    """(first bit, compared bits) of each deck over the one PRBS7 sequence. The compared bits
    are cut at word boundaries, so every deck keeps the units and word phase of the first."""
    size = -(-COMPARED // decks)
    size = -(-size // 8) * 8
    pieces, done = [], 0
    while done < COMPARED:
        count = min(size, COMPARED - done)
        pieces.append((done, count))
        done += count
    return pieces


def merge(parts, starts, bits):
    """One set of lane figures from decks that start at these bits of the sequence."""
    if not parts or len(parts) != len(starts):
        raise LaneError("no deck to merge, or a deck without its first bit")
    samples = {unit: [] for unit in range(len(PHASES))}
    for part, start in zip(parts, starts):
        if start % 8:
            raise LaneError(f"a deck starting at bit {start} leaves the word phase")
        for unit, points in part["samples"].items():
            samples[unit] += [(start + n, v) for n, v in points]
    eyes = measure.unit_eyes(samples, bits)
    worst, eye = measure.worst_unit(eyes)
    count = sum(part["compared"] for part in parts)
    return {
        "errors": sum(part["errors"] for part in parts), "eyes": eyes, "worst": worst,
        "eye": eye, "latency": max(part["latency"] for part in parts),
        "latency_words": sum(part["latency_words"] for part in parts),
        "latency_uncrossed": sum(part["latency_uncrossed"] for part in parts),
        "energy": sum(part["energy"] * part["compared"] for part in parts) / count,
        "disturbance": max(part["disturbance"] for part in parts),
        "spread": max(part["spread"] for part in parts),
        "hops": [float(np.mean(hop)) for hop in zip(*(part["hops"] for part in parts))],
        "duty_ck0": float(np.mean([part["duty_ck0"] for part in parts])),
        "duty_ck": float(np.mean([part["duty_ck"] for part in parts])),
        "phase_error": max(part["phase_error"] for part in parts),
        "offset": parts[0]["offset"], "compared": count,
        "word_early": min(part["word_early"] for part in parts),
        "word_late": max(part["word_late"] for part in parts),
        "word_changes": sum(part["word_changes"] for part in parts),
        "unit_first": [min(n for n, _ in samples[unit]) for unit in range(len(PHASES))]}


# Model against transistors

def unit_bits(bits, result):
    """The compared bits from unit 0's first one, so that the model's unit k is the lane's."""
    first = result["unit_first"][0]
    return bits[first:first + COMPARED]


def model_eye_error(model_units, transistor_eyes):
    """Largest |model - transistor| / transistor over the units, in %, and each unit's."""
    if len(model_units) != len(transistor_eyes):
        raise LaneError("the model and the lane give different unit counts")
    errors = []
    for unit, model_mv in enumerate(model_units):
        transistor_mv = transistor_eyes[unit]["eye"] * 1e3
        if transistor_mv <= 0:
            raise LaneError(f"unit {unit} has no open transistor eye to compare with")
        errors.append(100 * abs(model_mv - transistor_mv) / transistor_mv)
    return max(errors), errors


def edge_crossing(edges, level, direction):
    """Time after launch at which an edge response first reaches level above its start."""
    response = np.asarray(edges["rise" if direction == "rise" else "fall"], dtype=float)
    above = np.nonzero(response >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise LaneError(f"the {direction} edge response never crosses {level:.3f} V")
    k = above[0]
    fraction = (level - response[k - 1]) / (response[k] - response[k - 1])
    return float((k - 1 + fraction) * edges["step"])


# Progress

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def process_stat(text):
    """(pid, parent, state, CPU seconds) from the text of /proc/PID/stat."""
    # the command name may hold spaces and brackets, so the fields are counted from its end
    head, _, tail = text.rpartition(")")
    fields = tail.split()
    if not head or len(fields) < 13:
        raise ValueError(f"not a process status line: {text[:80]!r}")
    ticks = os.sysconf("SC_CLK_TCK")
    return int(head.split("(", 1)[0]), int(fields[1]), fields[0], \
        (int(fields[11]) + int(fields[12])) / ticks


def running_children(root=None):
    """{pid: (CPU seconds, command line)} of the live processes below root (default: this one)."""
    root = os.getpid() if root is None else root
    table = {}
    for entry in Path("/proc").glob("[0-9]*"):
        with contextlib.suppress(OSError, ValueError):
            pid, parent, state, cpu = process_stat((entry / "stat").read_text())
            if state != "Z":
                table[pid] = (parent, cpu, entry)
    found, frontier = {}, [root]
    while frontier:
        parent = frontier.pop()
        for pid, (above, cpu, entry) in table.items():
            if above == parent and pid not in found:
                command = ""
                with contextlib.suppress(OSError):
                    command = (entry / "cmdline").read_bytes().replace(b"\0", b" ").decode(
                        errors="replace").strip()
                found[pid] = (cpu, command)
                frontier.append(pid)
    return found


def process_cpu(pid):
    """CPU seconds of one live process, or None once it is gone."""
    try:
        return process_stat(Path(f"/proc/{pid}/stat").read_text())[3]
    except (OSError, ValueError):
        return None


def cpu_so_far():
    """CPU seconds of this process and of its children, finished or still running."""
    return cpu_seconds() + sum(cpu for cpu, _ in running_children().values())


def running_decks():
    decks = []
    for _, command in running_children().values():
        words = command.split()
        if words and Path(words[0]).name == "ngspice":
            decks.append(words[-1])
    return sorted(decks)


class Progress:
    """Each step's start and end on stderr with the CPU spent so far, and a line every
    heartbeat seconds while a step runs. stdout is left to the figures."""

    def __init__(self, label, stream=None, heartbeat=60.0, cpu=cpu_so_far):
        self.label = label
        self.stream = stream
        self.heartbeat = heartbeat
        self.cpu = cpu
        self.lock = threading.Lock()

    def say(self, text):
        with self.lock:
            print(f"{self.label}: {text}", file=self.stream or sys.stderr, flush=True)

    @contextlib.contextmanager
    def step(self, name, heartbeat=True):
        start = self.cpu()
        self.say(f"{name} started, {start:.0f} CPU-s so far")
        stop = threading.Event()

        def beat():
            while not stop.wait(self.heartbeat):
                decks = running_decks()
                self.say(f"{name} running, {self.cpu() - start:.0f} CPU-s in it"
                         + (f", decks {' '.join(decks)}" if decks else ""))

        thread = threading.Thread(target=beat, daemon=True)
        if heartbeat and self.heartbeat:
            thread.start()
        try:
            yield
        except BaseException:
            self.say(f"{name} failed after {self.cpu() - start:.0f} CPU-s")
            raise
        else:
            now = self.cpu()
            self.say(f"{name} done in {now - start:.0f} CPU-s, {now:.0f} so far")
        finally:
            stop.set()
            if thread.is_alive():
                thread.join()


class TransientWatch:
    """Follows the time that ngspice reaches in a transient from its 'Reference value'
    lines, and calls report(time, fraction) once at the start and once for each mark
    (every tenth of tstop by default) that the run passes."""

    VALUE = re.compile(rb"Reference value\s*:\s*(\S+)|condition met: stop\s+when time > (\S+)")

    def __init__(self, tstop, report, marks=10):
        self.tstop = tstop
        self.report = report
        self.marks = marks
        self.passed = -1
        self.reached = None
        self.pending = b""
        self.pid = None

    def feed(self, chunk):
        self.pending += chunk
        *pieces, self.pending = re.split(rb"[\r\n]", self.pending)
        for piece in pieces:
            match = self.VALUE.search(piece)
            if not match:
                continue
            try:
                time = float(match[1] or match[2])
            except ValueError:
                continue
            self.reached = time if self.reached is None else max(self.reached, time)
            mark = min(self.marks, int(self.reached / self.tstop * self.marks + 1e-9))
            if mark > self.passed:
                self.passed = mark
                self.report(self.reached, mark / self.marks)


def simulate_watched(folder, name, deck, watch):
    """Run a deck in batch mode, feeding its output to watch as it comes, and read its raw
    file, NAME.raw."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    if raw.exists():
        raw.unlink()
    with open(log, "wb") as handle:
        # a deck with its own .control section writes the raw file itself, and a -r beside
        # it leaves no file at all
        command = ["ngspice", "-b", f"{name}.sp"]
        if ".control" not in deck:
            command[2:2] = ["-r", str(raw)]
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT)
        watch.pid = process.pid
        while chunk := process.stdout.read1(1 << 16):
            handle.write(chunk)
            watch.feed(chunk)
        returncode = process.wait()
    bench_setup.check_log(log, name, folder, returncode)
    if not raw.exists():
        raise bench_setup.BenchError(f"ngspice run {name} wrote no raw file in {folder}")
    try:
        return spiceraw.read(raw)
    except spiceraw.RawError as error:
        raise bench_setup.BenchError(f"run {name} in {folder}: {error}") from error


# Main

def run(setup, emit, rate=RATES["1.6"], progress=None):
    import blocks  # noqa: E402
    from model import eye as model_eye  # noqa: E402
    from model import pda  # noqa: E402
    from model import slice as model_slice  # noqa: E402

    folder = Path(setup.folder)
    progress = progress or Progress(f"{rate.bench} {setup.corner}")
    budget = word_budget.load()

    # the summer outputs are nets of the unit itself, named alike in the schematic and the
    # extracted unit
    for net in SUMMER_OUT:
        setup.unit_nets.net(net)

    # block figures and the slice parameters of this corner and rate; the model's own rows
    # and the loop decks belong to the blocks bench
    cpu = {"start": cpu_seconds()}
    with progress.step("block decks"):
        block_figures, parameters = blocks.measure(setup, model_rows=False, ui=rate.ui,
                                                   loop=False)
    cpu["blocks"] = cpu_seconds()
    slice_path = folder / "slice.json"
    slice_path.write_text(json.dumps(parameters, indent=1))
    slice_ = model_slice.load(parameters)
    ladder = parameters["ladder"]

    # codes from the sequencer, trained on the model
    with progress.step("training on the model"):
        trained = train(slice_path, folder / "codes")
    codes = lane_codes(trained, ladder)
    raised = sorted(name for name, on in trained["flags"].items() if on)
    if trained["timeouts"] or raised:
        print(f"note: the sequencer ended with {trained['timeouts']} time-outs and flags "
              f"{', '.join(raised) or 'none'} at {setup.corner}", file=sys.stderr)
    cpu["training"] = cpu_seconds()

    # running state and the data launch
    with progress.step("running state"):
        state = ckpath.running_state(setup.header, setup.netlist, folder / "running", setup.vdd,
                                     setup.vddq, codes, period=rate.clock_period)
    cpu["running state"] = cpu_seconds()
    lag = float(parameters["summer"]["tau_ps"]) * 1e-12
    phase = float(parameters["phase"])
    delay = launch_delay(state["ck0_rises_s"], phase + lag, rate.ui)
    edges = parameters["edges"]
    plan = {"codes": codes, "ladder": ladder, "launch_delay": delay, "ui": rate.ui,
            "sample_zero": delay + phase + lag}
    v_ref = tap_voltage(ladder, setup.vddq, codes["a_ref"])
    plan["channel_delay"] = 0.5 * (edge_crossing(edges, v_ref - edges["vol"], "rise")
                                   + edge_crossing(edges, edges["voh"] - v_ref, "fall"))

    # the whole transistor deck over the compared bits
    bits = prbs.prbs7(LEAD_IN + COMPARED + TAIL)
    pieces = deck_plan(rate.decks)

    def long_deck(k, start, count):
        sent = bits[start:start + LEAD_IN + count + TAIL]
        tstop = launch(plan, len(sent)) + 2e-9
        name, title = "lane", f"{rate.title}, {setup.corner}"
        if len(pieces) > 1:
            name, title = f"lane_{k}", f"{title}, bits {start} to {start + len(sent) - 1}"
        deck = lane_deck(setup, title, sent, codes, delay, state["ic"], tstop, rate.ui,
                         raw=f"{name}.raw")

        def report(time, fraction):
            own = process_cpu(watch.pid) if watch.pid else None
            spent = f", {own:.0f} CPU-s in ngspice" if own is not None else ""
            if fraction == 0:
                progress.say(f"{name}.sp read, transient under way{spent}")
            else:
                progress.say(f"{name}.sp at {time * 1e9:.1f} of {tstop * 1e9:.1f} ns "
                             f"({fraction:.0%}){spent}, {progress.cpu():.0f} so far")

        watch = TransientWatch(tstop, report)
        data = simulate_watched(folder, name, deck, watch)
        end = vector(data, "time")[-1]
        if end < tstop - MAX_STEP:
            raise LaneError(f"{name} stopped at {end * 1e9:.3f} ns of {tstop * 1e9:.3f} ({folder})")
        return analyse(setup, data, sent, plan, count)

    with progress.step(f"long deck, {len(bits)} bits in {len(pieces)} "
                       f"deck{'s' if len(pieces) > 1 else ''}", heartbeat=False):
        with ThreadPoolExecutor(max_workers=len(pieces)) as pool:
            parts = list(pool.map(lambda piece: long_deck(piece[0], *piece[1]),
                                  enumerate(pieces)))
    cpu["long deck"] = cpu_seconds()
    result = merge(parts, [start for start, _ in pieces], bits)

    # model eye on the same bits, phase and codes
    with progress.step("model on the same bits", heartbeat=False):
        aligned = unit_bits(bits, result)
        model = model_eye.pattern_eye(slice_, trained, aligned, phase=phase)
        model_units = [float(unit["eye_mv"]) if isinstance(unit, dict) else float(unit)
                       for unit in model["units"]]
        error_pct, unit_errors = model_eye_error(model_units, result["eyes"])

        responses = pda.EdgeResponses(edges["step"], edges["rise"], edges["fall"],
                                      edges["vol"], edges["voh"])
        p_pu = responses.pulse("up", rate.ui, phase, 3)
        p_pd = responses.pulse("down", rate.ui, phase, 3)
    cpu["analysis"] = cpu_seconds()

    emit("prbs7_errors", result["errors"])
    emit("prbs7_bits", result["compared"])
    emit("eye_mv", result["eye"] * 1e3)
    emit("latency_ui", result["latency"])
    emit("energy_pj_per_bit", result["energy"] * 1e12)
    emit("model_eye_error_pct", error_pct)
    emit("model_eye_mv", float(model["eye_mv"]))
    for unit, eye in result["eyes"].items():
        emit(f"eye_mv_unit{unit}", eye["eye"] * 1e3)
        emit(f"model_eye_mv_unit{unit}", model_units[unit])
        emit(f"model_eye_error_pct_unit{unit}", unit_errors[unit])
        emit(f"histories_unit{unit}", eye["histories"])
    emit("vref_code", codes["vref"])
    emit("w_pu_code", codes["w_pu"])
    emit("w_pd_code", codes["w_pd"])
    for unit, code in enumerate(codes["trims"]):
        emit(f"trim{unit}_code", code)
    emit("train_timeouts", trained["timeouts"])
    emit("p_pu1_mv", p_pu[1] * 1e3)
    emit("p_pd1_mv", p_pd[1] * 1e3)
    emit("p_pu_minus_pd1_mv", (p_pu[1] - p_pd[1]) * 1e3)
    emit("sampling_phase_ps", phase * 1e12)
    emit("summer_lag_ps", lag * 1e12)
    emit("launch_delay_ps", delay * 1e12)
    emit("phase_error_ps", result["phase_error"] * 1e12)
    for k, hop in enumerate(result["hops"]):
        emit(f"hop{k}_ps", hop * 1e12)
    emit("duty_ck_pct", result["duty_ck"] * 100)
    emit("duty_ck0_pct", result["duty_ck0"] * 100)
    emit("thr_disturb_mv", result["disturbance"] * 1e3)
    emit("thr_spread_mv", result["spread"] * 1e3)
    emit("latency_words", result["latency_words"])
    emit("latency_words_uncrossed", result["latency_uncrossed"])

    # word ports against the clk_word port edge, and word8's budget in the logic's constraint
    emit("word_change_min_ns", result["word_early"] * 1e9)
    emit("word_change_max_ns", result["word_late"] * 1e9)
    emit("word_changes", result["word_changes"])
    emit("word_budget_min_ns", budget["min"])
    emit("word_budget_max_ns", budget["max"])
    margins = word_budget.margins(budget, result["word_early"] * 1e9, result["word_late"] * 1e9)
    if budget["from"] == "registers":
        print("note: word8's budget counts from the registers' clock, a clock tree after the "
              "clk_word port, so the hold margin printed is at most the true one and the setup "
              "margin at least", file=sys.stderr)
    for side, value in margins.items():
        if value is None:
            print(f"note: word8's {side} margin is not decided by a budget counted from the "
                  "registers, so it is not printed", file=sys.stderr)
        else:
            emit(f"word_{side}_margin_ns", value)
    steps = list(cpu.items())
    split = {name: seconds - steps[k][1] for k, (name, seconds) in enumerate(steps[1:])}
    return {"corner": setup.corner, "source": parameters["source"], "ui": rate.ui,
            "sample_zero": plan["sample_zero"], "lead_in": LEAD_IN, "compared": COMPARED,
            "unit_first": result["unit_first"],
            "codes": {key: codes[key] for key in ("vref", "w_pu", "w_pd", "trims")},
            "blocks": block_figures, "cpu_split_s": split}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rate", choices=sorted(RATES), default="1.6", help="Gb/s")
    parser.add_argument("--dir", help="run folder (default build/lane/CORNER, "
                        "build/lane2g/CORNER at 2.0 Gb/s)")
    parser.add_argument("--behav", help="comma-separated blocks taken from spice/behav")
    args = parser.parse_args(argv)
    rate = RATES[args.rate]
    report = []
    emit = lambda name, value: report.append(f"{name} = {value:.6g}")
    try:
        setup = bench_setup.Setup.from_args(args, rate.bench)
        summary = run(setup, emit, rate)
    except (LaneError, measure.MeasureError, bench_setup.BenchError, ModelError,
            word_budget.BudgetError) as error:
        print(f"{rate.bench}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        # a helper of another bench failed; its own error class says where
        print(f"{rate.bench}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    emit("cpu_s", cpu_seconds())
    summary["figures"] = dict(line.split(" = ") for line in report)
    (Path(setup.folder) / "lane_summary.json").write_text(json.dumps(summary, indent=1))
    print("\n".join(report))
    split = ", ".join(f"{name} {seconds:.0f}" for name, seconds in summary["cpu_split_s"].items())
    print(f"note: {args.rate} Gb/s, {summary['source']}, corner {setup.corner}, "
          f"run folder {setup.folder}", file=sys.stderr)
    print(f"note: CPU seconds by step: {split}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
