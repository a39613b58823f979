#!/usr/bin/env python3
"""hookback-dq lane bench: PRBS7 from the POD transmitter through the channel and the receiver."""

import argparse
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import trim  # noqa: E402
import prbs  # noqa: E402
import spiceraw  # noqa: E402
from corner import corners, header_text  # noqa: E402

UI = 625e-12
BIT_RATE = 1.0 / UI
CELLS = ["term", "pad", "bias", "ckbuf", "ckdiv", "ladder", "wmux", "summer", "sampler",
         "srlatch", "deser"]
PARENTS = ["spice/dfe_unit.spice", "spice/dq_rx.spice"]
BENCH_PARTS = ["benches/tx.spice", "benches/channel.spice", "benches/link.spice",
               "benches/cksrc.spice"]
PHASES = ["ck0", "ck90", "ck180", "ck270"]
SUMMER_OUT = ("sump", "sumn")
SETTLE = 30e-9
EDGE = 40e-12
TRIM_MID = 32
LEAD_IN = 24
COMPARED = 4 * 127
TAIL = 24
PULSE_RUN = 32


class BenchError(Exception):
    pass


# Set-up: header, cells and run folder

class Setup:
    def __init__(self, args):
        self.corner = os.environ.get("SIGNOFF_CORNER", args.corner)
        table = corners()[self.corner]
        self.vdd = float(os.environ.get("SIGNOFF_VDD", table["vdd"]))
        self.vddq = float(os.environ.get("SIGNOFF_VDDQ", table["params"]["vddq"]))
        self.folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir
                           or ROOT / "build" / "lane" / self.corner).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.source = "sign-off netlist"
        else:
            self.header = self.folder / "header.spice"
            self.header.write_text(header_text(self.corner))
            self.netlist = self.folder / "cells.spice"
            behavioural = set(args.behav.split(",")) if args.behav else set()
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

    def includes(self):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / part}" for part in PARENTS + BENCH_PARTS]
        return "\n".join(lines)


# Deck

def bus(name, value, width):
    return [(f"{name}{bit}", (value >> bit) & 1) for bit in range(width)]


def lane_deck(setup, title, bits, codes, clock_delay, tstop, saves):
    controls = []
    controls += bus("a_ref", codes["a_ref"], 7)
    controls += bus("a_hi", codes["a_hi"], 7)
    controls += bus("a_lo", codes["a_lo"], 7)
    for unit in range(4):
        controls += bus(f"trim{unit}_", codes.get("trim", TRIM_MID), 6)
    controls.append(("cal", 0))

    points = prbs.pwl_points(bits, UI, EDGE, 0.0, setup.vddq, delay=SETTLE)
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
        "xtx din txdie vddq_tx vss pod_tx",
        "xlink txdie pad vss link",
        "",
        "* forwarded clock",
        f"xck ckp ckn cksrc swing=0.3 delay={clock_delay:.6g}",
        "",
        "* codes from the logic",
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
    lines += [
        "",
        ".save " + " ".join(saves),
        f".tran 25p {tstop:.6g}",
        ".option num_threads=1 method=gear klu bypass=1 rshunt=1e12",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def saves():
    names = ["v(pad)", "v(clk_word)", "i(vvdd)", "i(vvddqr)"]
    names += [f"v(word{i})" for i in range(8)]
    names += [f"v(xrx.{net})" for net in PHASES + ["v_ref", "v_hi", "v_lo", "ck", "ckb"]]
    for unit in range(4):
        names += [f"v(xrx.xu{unit}.{net})" for net in SUMMER_OUT]
        names += [f"v(xrx.q{unit})", f"v(xrx.outp{unit})", f"v(xrx.outn{unit})"]
    return names


def simulate(setup, name, deck):
    folder = setup.folder
    (folder / f"{name}.sp").write_text(deck)
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    if raw.exists():
        raw.unlink()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "-r", str(raw), f"{name}.sp"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed or not raw.exists():
        raise BenchError(f"ngspice run {name} failed in {folder}: "
                         + ("; ".join(failed[:3]) or f"exit {result.returncode}"))
    try:
        return spiceraw.read(raw)
    except spiceraw.RawError as error:
        raise BenchError(f"run {name} in {folder}: {error}") from error


def vector(data, name, run):
    key = name.lower()
    if key not in data:
        raise BenchError(f"run {run} has no vector {name}")
    return data[key]


# Step 1: pulse responses, codes and sampling phase

def pulse_bits():
    n = PULSE_RUN
    return [0] * n + [1] + [0] * n + [1] * n + [0] + [1] * n + [0] * n


def launch(index):
    return SETTLE + index * UI


def analyse_pulses(setup, data):
    time = vector(data, "time", "pulse")
    pad = vector(data, "v(pad)", "pulse")
    n = PULSE_RUN
    pulse_one, rise_start = n, 2 * n + 1
    pulse_zero, fall_start = 3 * n + 1, 4 * n + 2

    vol = measure.settled_level(time, pad, launch(rise_start - 2), launch(rise_start))
    voh = measure.settled_level(time, pad, launch(fall_start - 2), launch(fall_start))
    step = 5e-12
    span = np.arange(0, (n - 1) * UI, step)
    rise = measure.sample(time, pad, launch(rise_start) + span) - vol
    fall = voh - measure.sample(time, pad, launch(fall_start) + span)
    edges = measure.EdgeResponses(step, rise, fall, vol, voh)

    # search one UI around the main cursor, coarse then fine
    single = measure.sample(time, pad, launch(pulse_one) + span[:int(6 * UI / step)]) - vol
    peak = float(np.argmax(single)) * step
    coarse, _, _ = measure.best_phase(edges, UI, max(peak - UI / 2, 0.0), peak + UI / 2, 20e-12)
    phase, worst, eyes = measure.best_phase(edges, UI, max(coarse - 20e-12, 0.0),
                                            coarse + 20e-12, 5e-12)
    if worst <= 0:
        raise BenchError(f"no open DFE eye at any phase (best {worst * 1e3:.1f} mV) in {setup.folder}")
    cursor = lambda index, k: measure.sample(time, pad, launch(index) + phase + k * UI)[0]
    p_pu = [cursor(pulse_one, k) - vol for k in range(3)]
    p_pd = [voh - cursor(pulse_zero, k) for k in range(3)]

    v_mid = 0.5 * (voh + vol)
    codes = measure.codes_from_thresholds(v_mid, eyes["after1"]["centre"],
                                          eyes["after0"]["centre"], setup.vddq)

    # channel delay and summer delay, from the rising step with both weights at zero
    v_ref = measure.sample(time, vector(data, "v(xrx.v_ref)", "pulse"), [launch(rise_start)])[0]
    pad_cross = measure.crossings(time, pad, v_ref, "rise", start=launch(rise_start))
    if pad_cross.size == 0:
        raise BenchError(f"pad never crosses V_REF in the pulse run ({setup.folder})")
    diff = (vector(data, f"v(xrx.xu0.{SUMMER_OUT[0]})", "pulse")
            - vector(data, f"v(xrx.xu0.{SUMMER_OUT[1]})", "pulse"))
    sum_cross = measure.crossings(time, diff, 0.0, "rise", start=pad_cross[0] - 50e-12)
    pad_fall = measure.crossings(time, pad, v_ref, "fall", start=launch(fall_start))
    sum_fall = measure.crossings(time, diff, 0.0, "fall",
                                 start=pad_fall[0] - 50e-12 if pad_fall.size else None)
    if sum_cross.size == 0 or pad_fall.size == 0 or sum_fall.size == 0:
        raise BenchError(f"summer output does not follow the pad in the pulse run ({setup.folder})")
    summer_delay = 0.5 * ((sum_cross[0] - pad_cross[0]) + (sum_fall[0] - pad_fall[0]))
    channel_delay = pad_cross[0] - launch(rise_start)

    # clock phase with the source at zero delay, from late ck0 edges
    ck0 = measure.crossings(time, vector(data, "v(xrx.ck0)", "pulse"), setup.vdd / 2, "rise",
                            start=time[-1] - 10 * UI)
    if ck0.size == 0:
        raise BenchError(f"ck0 does not toggle in the pulse run ({setup.folder})")
    target = SETTLE + phase + summer_delay
    clock_delay = float((target - ck0[-1]) % UI)

    return {"edges": edges, "phase": phase, "eyes": eyes, "vol": vol, "voh": voh,
            "v_mid": v_mid, "codes": codes, "p_pu": p_pu, "p_pd": p_pd,
            "summer_delay": summer_delay, "channel_delay": channel_delay,
            "clock_delay": clock_delay, "sample_zero": target}


# Step 2: the PRBS7 run

def analyse_lane(setup, data, bits, plan):
    time = vector(data, "time", "lane")
    window = (launch(LEAD_IN), launch(LEAD_IN + COMPARED))
    half = setup.vdd / 2

    # clock phases at the samplers
    edges = {p: measure.crossings(time, vector(data, f"v(xrx.{p})", "lane"), half, "rise",
                                  start=window[0] - 4 * UI, stop=time[-1] - UI) for p in PHASES}
    for p in PHASES:
        if edges[p].size < 100:
            raise BenchError(f"{p} has only {edges[p].size} edges in the compared window "
                             f"({setup.folder})")
    hops = []
    for k, p in enumerate(PHASES):
        nxt = PHASES[(k + 1) % 4]
        later = [edges[nxt][edges[nxt] > t][0] for t in edges[p][:-2] if np.any(edges[nxt] > t)]
        hops.append(float(np.mean(np.array(later) - edges[p][:len(later)])))
    ck0_fall = measure.crossings(time, vector(data, "v(xrx.ck0)", "lane"), half, "fall",
                                 start=window[0] - 4 * UI, stop=time[-1])
    duty_ck0 = measure.duty(edges["ck0"], ck0_fall, 4 * UI)
    ck = vector(data, "v(xrx.ck)", "lane")
    ck_rise = measure.crossings(time, ck, half, "rise", start=window[0], stop=window[1])
    ck_fall = measure.crossings(time, ck, half, "fall", start=window[0], stop=window[1])
    duty_ck = measure.duty(ck_rise, ck_fall, 2 * UI)

    # summer eye per unit at its own sampling edges
    samples = {}
    phase_error = 0.0
    for unit, p in enumerate(PHASES):
        diff = (vector(data, f"v(xrx.xu{unit}.{SUMMER_OUT[0]})", "lane")
                - vector(data, f"v(xrx.xu{unit}.{SUMMER_OUT[1]})", "lane"))
        values = measure.sample(time, diff, edges[p])
        index = np.round((edges[p] - plan["sample_zero"]) / UI).astype(int)
        error = edges[p] - (plan["sample_zero"] + index * UI)
        phase_error = max(phase_error, float(np.max(np.abs(error))))
        keep = (index >= LEAD_IN) & (index < LEAD_IN + COMPARED)
        samples[unit] = list(zip(index[keep].tolist(), values[keep].tolist()))
    eyes = measure.unit_eyes(samples, bits)
    worst, eye = measure.worst_unit(eyes)

    # threshold lines at the sampling instants
    instants = np.sort(np.concatenate([edges[p] for p in PHASES]))
    # against the ideal tap, so a static ladder error counts too
    disturbance = spread = 0.0
    for line, address in (("v_ref", "a_ref"), ("v_hi", "a_hi"), ("v_lo", "a_lo")):
        wave = vector(data, f"v(xrx.{line})", "lane")
        levels = measure.sample(time, wave, instants)
        tap = measure.tap_voltage(plan["codes"][address], setup.vddq)
        disturbance = max(disturbance, float(np.max(np.abs(levels - tap))))
        spread = max(spread, float(np.max(levels) - np.min(levels)))

    # words at the deserialiser outputs
    # edges before the data starts (a divider settling from its operating point) carry nothing
    word_clock = measure.crossings(time, vector(data, "v(clk_word)", "lane"), half, "rise",
                                   start=SETTLE + 2 * UI)
    word_clock = word_clock[word_clock + 4 * UI < time[-1]]
    if word_clock.size < COMPARED // 8:
        raise BenchError(f"only {word_clock.size} word clocks in the run ({setup.folder})")
    word_bits = np.array([measure.sample(time, vector(data, f"v(word{i})", "lane"),
                                         word_clock + 4 * UI) > half for i in range(8)]).T
    received = word_bits.reshape(-1).astype(int).tolist()
    first = int(np.floor((word_clock[0] - SETTLE) / UI))
    # only alignments that place every compared bit inside the received stream
    offsets = [k for k in range(first - 24, first)
               if LEAD_IN - k >= 0 and LEAD_IN + COMPARED - 1 - k < len(received)]
    if not offsets:
        raise BenchError(f"the received words do not cover the compared bits ({setup.folder})")
    offset, _ = measure.align(received, bits, offsets)
    errors = measure.count_errors(received, bits, offset, LEAD_IN, COMPARED)

    # latency: capture edge less the pad's VREF crossing of the word's last bit
    pad = vector(data, "v(pad)", "lane")
    v_ref = float(np.mean(measure.sample(time, vector(data, "v(xrx.v_ref)", "lane"), instants)))
    pairs = []
    uncrossed = 0
    for j, capture in enumerate(word_clock):
        last = offset + 8 * j + 7
        if not (LEAD_IN <= last < LEAD_IN + COMPARED) or bits[last] == bits[last - 1]:
            continue
        expected = launch(last) + plan["channel_delay"]
        # a transition after a short run may stay on one side of VREF at the pad, so such a
        # word has no crossing to measure from; it is counted, not guessed
        try:
            crossing = measure.crossing_near(time, pad, v_ref, "rise" if bits[last] else "fall",
                                             expected, UI)
        except measure.MeasureError:
            uncrossed += 1
            continue
        pairs.append((capture, crossing))
    latency = measure.worst_latency(pairs, UI)
    words = len(pairs)

    power = (-vector(data, "i(vvdd)", "lane") * setup.vdd
             - vector(data, "i(vvddqr)", "lane") * setup.vddq)
    energy = measure.energy_per_bit(time, power, window[0], window[1], BIT_RATE)

    return {"errors": errors, "compared": COMPARED, "eyes": eyes, "worst": worst, "eye": eye,
            "latency": latency, "latency_words": words, "latency_uncrossed": uncrossed, "energy": energy,
            "disturbance": disturbance, "spread": spread, "hops": hops, "duty_ck0": duty_ck0,
            "duty_ck": duty_ck, "phase_error": phase_error, "offset": offset}


# Main

def lane(args):
    setup = Setup(args)
    report = []
    emit = lambda name, value: report.append(f"{name} = {value:.6g}")

    pulse_codes = {"a_ref": 15 + 38, "a_hi": 15 + 38, "a_lo": 15 + 38}
    bits = pulse_bits()
    tstop = launch(len(bits)) + 2e-9
    data = simulate(setup, "pulse", lane_deck(setup, f"hookback-dq pulse responses, {setup.corner}",
                                              bits, pulse_codes, 0.0, tstop, saves()))
    plan = analyse_pulses(setup, data)
    codes = plan["codes"]
    if codes["clipped"]:
        print(f"note: a weight was clipped to the 4-bit range at {setup.corner}", file=sys.stderr)

    bits = prbs.prbs7(LEAD_IN + COMPARED + TAIL)
    tstop = launch(len(bits)) + 2e-9
    data = simulate(setup, "lane", lane_deck(setup, f"hookback-dq lane, PRBS7, {setup.corner}",
                                             bits, codes, plan["clock_delay"], tstop, saves()))
    result = analyse_lane(setup, data, bits, plan)

    # trim step and range of a unit, input-referred at d; the units are identical without mismatch
    try:
        trimmed = trim.trim_figures(setup.header, setup.netlist, setup.folder / "trim")
    except RuntimeError as error:
        raise BenchError(f"trim run failed in {setup.folder / 'trim'}: {error}") from error

    emit("prbs7_errors", result["errors"])
    emit("prbs7_bits", result["compared"])
    emit("eye_mv", result["eye"] * 1e3)
    for unit, eye in result["eyes"].items():
        emit(f"eye_mv_unit{unit}", eye["eye"] * 1e3)
        emit(f"histories_unit{unit}", eye["histories"])
    emit("latency_ui", result["latency"])
    emit("energy_pj_per_bit", result["energy"] * 1e12)
    emit("vref_code", codes["vref"])
    emit("w_pu_code", codes["w_pu"])
    emit("w_pd_code", codes["w_pd"])
    emit("p_pu1_mv", plan["p_pu"][1] * 1e3)
    emit("p_pd1_mv", plan["p_pd"][1] * 1e3)
    emit("p_pu_minus_pd1_mv", (plan["p_pu"][1] - plan["p_pd"][1]) * 1e3)
    emit("vol_v", plan["vol"])
    emit("voh_v", plan["voh"])
    emit("edge_model_eye_after1_mv", plan["eyes"]["after1"]["eye"] * 1e3)
    emit("edge_model_eye_after0_mv", plan["eyes"]["after0"]["eye"] * 1e3)
    emit("sampling_phase_ps", plan["phase"] * 1e12)
    emit("summer_delay_ps", plan["summer_delay"] * 1e12)
    emit("clock_delay_ps", plan["clock_delay"] * 1e12)
    emit("phase_error_ps", result["phase_error"] * 1e12)
    for k, hop in enumerate(result["hops"]):
        emit(f"hop{k}_ps", hop * 1e12)
    emit("duty_ck_pct", result["duty_ck"] * 100)
    emit("duty_ck0_pct", result["duty_ck0"] * 100)
    emit("thr_disturb_mv", result["disturbance"] * 1e3)
    emit("thr_spread_mv", result["spread"] * 1e3)
    emit("trim_lsb_mv", trimmed["trim_lsb_mv"])
    emit("trim_range_mv", trimmed["trim_range_mv"])
    emit("latency_words", result["latency_words"])
    emit("latency_words_uncrossed", result["latency_uncrossed"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_s", usage.ru_utime + usage.ru_stime)
    summary = {"corner": setup.corner, "source": setup.source, "ui": UI,
               "sample_zero": plan["sample_zero"], "lead_in": LEAD_IN, "compared": COMPARED,
               "codes": {key: codes[key] for key in ("vref", "w_pu", "w_pd")},
               "figures": dict(line.split(" = ") for line in report)}
    (setup.folder / "lane_summary.json").write_text(json.dumps(summary, indent=1))
    print("\n".join(report))
    print(f"note: {setup.source}, corner {setup.corner}, run folder {setup.folder}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["lane"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/lane/CORNER)")
    parser.add_argument("--behav", help="comma-separated blocks taken from spice/behav")
    args = parser.parse_args()
    try:
        lane(args)
    except (BenchError, measure.MeasureError) as error:
        print(f"rx.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
