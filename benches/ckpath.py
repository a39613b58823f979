#!/usr/bin/env python3
"""Clock path figures (schematic): duty, phase hops, jitter of every stage, and the running state."""

import argparse
import json
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner import ROOT, corners, header_text  # noqa: E402
import spiceraw  # noqa: E402

BENCHES = ROOT / "benches"
CELLS = ["bias", "ckbuf", "ckdiv"]
PHASES = ["ck0", "ck90", "ck180", "ck270"]
HOP = 625e-12
PERIOD_CK = 1250e-12
SOURCE_RAMP = 62.5e-12
HALF_SWING = 0.15
TSTOP = 200e-9
WINDOW = 50e-9

# A 12.5 ps maximum step, like the deck's 6.25 ps a divisor of the source's edge and width,
# moved the duty by 0.002 %, the hops by 0.01 ps and the jitter by 0.6 % at tt for 58 % of
# the CPU.
MAX_STEP = 12.5e-12

# Stages in signal order: the node each stage drives and the instances whose noise
# lands on it. Each stage's jitter is its own noise over the slope at that node.
CKBUF_STAGES = {
    "ck": [("xbuf.op", ["xsrc.", "xbias.", "xbuf.xtail.", "xbuf.xinp.", "xbuf.xinn.",
                        "xbuf.xlp.", "xbuf.xln."]),
           ("xbuf.xp", ["xbuf.xacp.", "xbuf.xrbp.", "xbuf.xrfp.", "xbuf.xcfp.", "xbuf.xotp.",
                        "xbuf.xo1p.", "xbuf.xo2p.", "xbuf.xo3p.", "xbuf.xo4p.", "xbuf.xccp.",
                        "xbuf.xrd1.", "xbuf.xrd2.", "xbuf.xcd."]),
           ("xbuf.x1p", ["xbuf.xi1np.", "xbuf.xi1pp."]),
           ("ck", ["xbuf.xi2np.", "xbuf.xi2pp."])],
    "ckb": [("xbuf.on", ["xsrc.", "xbias.", "xbuf.xtail.", "xbuf.xinp.", "xbuf.xinn.",
                         "xbuf.xlp.", "xbuf.xln."]),
            ("xbuf.xn", ["xbuf.xacn.", "xbuf.xrbn.", "xbuf.xrfn.", "xbuf.xcfn.", "xbuf.xotn.",
                         "xbuf.xo1n.", "xbuf.xo2n.", "xbuf.xo3n.", "xbuf.xo4n.", "xbuf.xccn.",
                         "xbuf.xrd1.", "xbuf.xrd2.", "xbuf.xcd."]),
            ("xbuf.x1n", ["xbuf.xi1nn.", "xbuf.xi1pn."]),
            ("ckb", ["xbuf.xi2nn.", "xbuf.xi2pn."])],
}
LATCHES = [f"xdiv.x{latch}{kind}" for latch in "ab"
           for kind in ("1pd", "1pc", "1nc", "1nd", "2pd", "2pc", "2nc", "2nd",
                        "kp1", "kn1", "kp2", "kn2")]
LATCH_NODE = {"ck0": "xdiv.a_qb", "ck90": "xdiv.b_qb", "ck180": "xdiv.a_q", "ck270": "xdiv.b_q"}
CKDIV_STAGES = {
    phase: [(LATCH_NODE[phase], [name + "." for name in LATCHES])]
    + [(f"xdiv.{phase}_{k}", [f"xdiv.x{phase}_{k}n.", f"xdiv.x{phase}_{k}p."]) for k in (1, 2)]
    + [(phase, [f"xdiv.x{phase}_3n.", f"xdiv.x{phase}_3p."])]
    for phase in PHASES
}


class BenchError(Exception):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(folder, deck_name, timeout=1800):
    log = folder / (Path(deck_name).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()
              or "timestep too small" in line.lower() or "singular matrix" in line.lower()]
    if result.returncode != 0 or failed:
        raise BenchError(f"ngspice failed in {folder}: "
                         + ("; ".join(failed[:3]) or f"exit {result.returncode}"))
    return text


def read_columns(path, names, least=1000):
    if not path.exists():
        raise BenchError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or len(data) < least:
        raise BenchError(f"short or malformed waveform in {path}")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, wave, level, rising=True):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def measured(text, name):
    for line in text.splitlines():
        if "=" in line and line.split("=")[0].strip() == name:
            return float(line.split("=")[1].split()[0])
    raise BenchError(f"measure {name} missing")


def duty_of(time, wave, level, period):
    up = crossings(time, wave, level)
    down = crossings(time, wave, level, rising=False)
    highs = [down[down > t][0] - t for t in up if np.any(down > t)]
    if len(highs) < 5:
        raise BenchError("too few edges for a duty figure")
    return 100 * float(np.mean(highs)) / period


def phase_hops(rise, hop=HOP):
    """Rising-edge spacing ck0 to ck90 to ck180 to ck270 to ck0, one row per ck0 edge."""
    if min(len(rise[name]) for name in PHASES) < 2:
        raise BenchError("a clock phase has too few rising edges")
    hops = []
    for start in rise["ck0"]:
        edges = [start]
        for name in PHASES[1:] + PHASES[:1]:
            later = rise[name][rise[name] > edges[-1]]
            if later.size == 0:
                break
            edges.append(later[0])
        if len(edges) == 5:
            hops.append(np.diff(edges))
    hops = np.array(hops).reshape(-1, 4)
    if np.any(hops > 1.5 * hop) or np.any(hops < 0.5 * hop):
        raise BenchError("phase order broken")
    return hops


def ck0_grid(time, ck0, vdd, capture, span, period=PERIOD_CK):
    """ck0 rising edges after the capture instant, in a frame that starts there."""
    rises = crossings(time, ck0, vdd / 2)
    before, after = rises[rises <= capture], rises[rises > capture]
    if before.size == 0 or after.size == 0:
        raise BenchError("ck0 does not toggle around the capture instant")
    if abs(after[0] - before[-1] - 2 * period) > 2e-12:
        raise BenchError("ck0 is not periodic at the capture instant")
    first = after[0] - capture
    count = int((span - first) // (2 * period)) + 1
    return [float(first + k * 2 * period) for k in range(count)]


def slope_at_crossings(time, wave, delta=4e-12):
    """Smaller of the mean rising and mean falling slopes (V/s) at the node's mid level."""
    level = 0.5 * (np.max(wave) + np.min(wave))
    slopes = []
    for rising in (True, False):
        instants = crossings(time, wave, level, rising)
        instants = instants[(instants > time[0] + delta) & (instants < time[-1] - delta)]
        if instants.size < 5:
            raise BenchError("too few edges for a slope")
        after = np.interp(instants + delta, time, wave)
        before = np.interp(instants - delta, time, wave)
        slopes.append(float(np.mean(np.abs(after - before))) / (2 * delta))
    return min(slopes)


def noise_entries(path):
    """Integrated output noise (V rms) of every leaf noise source in a .noise summary."""
    if not path.exists():
        raise BenchError(f"no noise summary {path}")
    entries = {}
    for line in path.read_text().splitlines():
        # resistors print as onoise_total_r.x..., transistors as onoise_total.m.x...
        if line.startswith(("onoise_total_", "onoise_total.")) and " = " in line:
            name, value = line.split(" = ")
            entries[name[len("onoise_total_"):].strip()] = float(value)
    if not entries:
        raise BenchError(f"empty noise summary {path}")
    # a device's own entry repeats its parts, so only leaves count
    return {name: value for name, value in entries.items()
            if "." in name and not any(other != name and other.startswith((name + ".", name + "_"))
                                       for other in entries)}


def stage_noise(entries, prefixes):
    power = sum(value ** 2 for name, value in entries.items()
                if name.split(".", 1)[1].startswith(tuple(prefixes)))
    if power <= 0:
        raise BenchError(f"no noise source matched {prefixes[0]}")
    return float(np.sqrt(power))


# Deck of the clock path

def noise_file(node):
    return "noise_" + node.replace(".", "_") + ".txt"


def stage_nodes():
    nodes = []
    for stages in list(CKBUF_STAGES.values()) + list(CKDIV_STAGES.values()):
        for node, _ in stages:
            if node not in nodes:
                nodes.append(node)
    return nodes


def source_params(period):
    """cksrc parameters beyond swing and delay for a clock period; none at 800 MHz."""
    if abs(period - PERIOD_CK) < 1e-15:
        return ""
    width = period / 2 - SOURCE_RAMP
    if width <= 0:
        raise BenchError(f"a {period * 1e12:.1f} ps clock period leaves cksrc no flat top")
    return f" period={period * 1e12:.6g}p width={width * 1e12:.6g}p"


def write_deck(folder, header, netlist, swing, tstop, tsave, period=PERIOD_CK,
               max_step=MAX_STEP):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f".include {Path(header).resolve()}\n")
    (folder / "cells.spice").write_text(f".include {Path(netlist).resolve()}\n")
    (folder / "cksrc.spice").write_text((BENCHES / "cksrc.spice").read_text())
    text = (BENCHES / "tb_ckpath.sp").read_text()
    line = ".param swing=0.15 tstop=200n tsave=0"
    if line not in text or "@WAVES@" not in text or "@NOISE@" not in text:
        raise BenchError("tb_ckpath.sp lacks its parameter line or placeholders")
    nodes = stage_nodes()
    waves = " ".join(f"v({node})" for node in ["ckp", "ckn", "xbuf.vbp", "xbuf.vbn"] + nodes)
    noise = []
    for node in nodes:
        noise += [f"noise v({node}) vnin dec 10 10meg 20g 1", f"print all > {noise_file(node)}"]
    text = text.replace(line, f".param swing={swing} tstop={tstop:.6g} tsave={tsave:.6g}")
    source = "xsrc ckp ckn cksrc swing={swing} delay=0"
    if source not in text:
        raise BenchError("tb_ckpath.sp lacks its clock source line")
    text = text.replace(source, source + source_params(period))
    step = ".tran 1p {tstop} {tsave} 6.25p"
    if step not in text:
        raise BenchError("tb_ckpath.sp lacks its transient line")
    text = text.replace(step, f".tran 1p {{tstop}} {{tsave}} {max_step * 1e12:g}p")
    text = text.replace("@WAVES@", waves).replace("@NOISE@", "\n".join(noise))
    (folder / "tb_ckpath.sp").write_text(text)
    return ["ckp", "ckn", "xbuf.vbp", "xbuf.vbn"] + nodes


def clock_figures(header, netlist, folder, vdd, swing=HALF_SWING, period=PERIOD_CK):
    """Duty, hops, delay, power and jitter of ckbuf and ckdiv at one corner (schematic)."""
    folder = Path(folder)
    names = write_deck(folder, header, netlist, swing, TSTOP, TSTOP - WINDOW - 5e-9, period)
    log = run_ngspice(folder, "tb_ckpath.sp")
    time, waves = read_columns(folder / "ckpath.dat", names)
    mid = vdd / 2

    # duty of the forwarded-rate clocks, worst side
    duty = {name: duty_of(time, waves[name], mid, period) for name in ("ck", "ckb")}
    worst_duty = max(duty.values(), key=lambda value: abs(value - 50))

    # phase hops in ring order, one cycle per ck0 rising edge
    rise = {name: crossings(time, waves[name], mid) for name in PHASES}
    hops = phase_hops(rise, period / 2)
    if hops.shape[0] < 5:
        raise BenchError(f"too few complete phase cycles in {folder}")

    # path delay from the source's crossing to ck0
    source = crossings(time, waves["ckp"] - waves["ckn"], 0.0)
    delays = [t - source[source < t][-1] for t in rise["ck0"] if np.any(source < t)]

    # jitter: every stage's own noise over its slope, summed in power along each path
    jitter = {}
    stages_out = {}
    for block, paths in (("ckbuf", CKBUF_STAGES), ("ckdiv", CKDIV_STAGES)):
        worst = 0.0
        for path, stages in paths.items():
            power = 0.0
            for node, prefixes in stages:
                sigma = stage_noise(noise_entries(folder / noise_file(node)), prefixes)
                slope = slope_at_crossings(time, waves[node])
                stages_out[node] = {"noise_mv": 1e3 * sigma, "slope_v_per_ps": 1e-12 * slope,
                                    "jitter_fs": 1e15 * sigma / slope}
                power += (sigma / slope) ** 2
            worst = max(worst, np.sqrt(power))
        jitter[block] = worst

    figures = {
        "duty_pct": worst_duty,
        "duty_ck_pct": duty["ck"],
        "duty_ckb_pct": duty["ckb"],
        "hops_ps": [float(1e12 * value) for value in hops.mean(axis=0)],
        "hop_error_ps": float(1e12 * np.max(np.abs(hops - period / 2))),
        "jitter_ps_rms": float(1e12 * max(jitter.values())),
        "jitter_ckbuf_ps_rms": float(1e12 * jitter["ckbuf"]),
        "jitter_ckdiv_ps_rms": float(1e12 * jitter["ckdiv"]),
        "ckpath_delay_ps": float(1e12 * np.mean(delays)),
        "duty_loop_ripple_mv": float(1e3 * max(np.ptp(waves["xbuf.vbp"]), np.ptp(waves["xbuf.vbn"]))),
        "p_bias_mw": measured(log, "p_bias_mw"),
        "p_ckbuf_mw": measured(log, "p_ckbuf_mw"),
        "p_ckdiv_mw": measured(log, "p_ckdiv_mw"),
        "swing_v": swing,
        "stages": stages_out,
        "source": "schematic",
    }
    for name in PHASES:
        figures[f"duty_{name}_pct"] = duty_of(time, waves[name], mid, 2 * period)
    for name, value in figures.items():
        values = value if isinstance(value, list) else [value]
        if any(isinstance(item, float) and not np.isfinite(item) for item in values):
            raise BenchError(f"{name} is not finite in {folder}")
    return figures


# Running state of the clock path and the threshold lines

LANE_OPTIONS = "num_threads=1 method=gear klu bypass=1 rshunt=1e12 vntol=1e-5 abstol=1e-10"
LANE_STEP = 25e-12
LANE_SWING = 0.3
CAPTURE = 160 * PERIOD_CK
SPAN = 400e-9
STATE_PREFIXES = ("xrx.xbias.", "xrx.xckbuf.", "xrx.xckdiv.", "xrx.xladder.")
CLOCK_NETS = ("ckp", "ckn", "xrx.nbias", "xrx.ck", "xrx.ckb",
              "xrx.ck0", "xrx.ck90", "xrx.ck180", "xrx.ck270")
STATE_NETS = CLOCK_NETS + ("xrx.v_ref", "xrx.v_hi", "xrx.v_lo")


def address_ports():
    return [f"{name}{bit}" for name in ("a_ref", "a_hi", "a_lo") for bit in range(7)]


def state_deck(header, netlist, vdd, capture, options, step, period=PERIOD_CK):
    """The clock path of dq_rx under its instance names, with its loads."""
    lines = [
        "* running state of the clock path",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {BENCHES / 'cksrc.spice'}",
        "",
        ".subckt rx_state ckp ckn vdd vss",
        "xbias nbias vdd vss bias",
        "Cw_nbias nbias vss 30f $ est. wire, as in dq_rx",
        "xckbuf ckp ckn ck ckb vdd vss nbias ckbuf",
        "Cw_ck ck vss 10f $ est. wire, as in dq_rx",
        "Cw_ckb ckb vss 10f $ est. wire, as in dq_rx",
        "xckdiv ck ckb ck0 ck90 ck180 ck270 vdd vss ckdiv",
    ]
    for phase in PHASES:
        lines += [
            f"Cw_{phase} {phase} vss 50f $ est. wire, as in dq_rx",
            # the sampler's clock pin (tail and four precharge gates) and the deserialiser's
            f"xtail_{phase} vss {phase} vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 "
            "ad=1.45 as=2.9 pd=0.58 ps=11.16",
            f"xpre_{phase} vdd {phase} vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 "
            "ad=1.16 as=1.16 pd=8.58 ps=8.58",
            f"xdn_{phase} vss {phase} vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 "
            "ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
            f"xdp_{phase} vdd {phase} vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 "
            "ad=0.4872 as=0.4872 pd=3.94 ps=3.94",
        ]
    lines += [
        ".ends rx_state",
        "",
        "Vvss vss 0 0",
        f"Vvdd vdd 0 {vdd:.6g}",
        f"xck ckp ckn cksrc swing={LANE_SWING:g} delay=0{source_params(period)}",
        "xrx ckp ckn vdd vss rx_state",
        "",
        f".tran {step:.6g} {capture + 2 * period:.6g} {capture - 2 * period:.6g} {step:.6g}",
        f".option {options}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ladder_deck(header, netlist, vdd, vddq, codes):
    """Operating point of the ladder of dq_rx at the lane's tap addresses."""
    ports = " ".join(address_ports())
    lines = [
        "* threshold lines at the lane's codes",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        f".subckt rx_lines {ports} vdd vddq_ref vss",
        f"xladder vddq_ref vdd vss {ports} v_ref v_hi v_lo ladder",
        "Cw_v_ref v_ref vss 80f $ est. wire, as in dq_rx",
        "Cw_v_hi v_hi vss 80f $ est. wire, as in dq_rx",
        "Cw_v_lo v_lo vss 80f $ est. wire, as in dq_rx",
        ".ends rx_lines",
        "",
        "Vvss vss 0 0",
        f"Vvdd vdd 0 {vdd:.6g}",
        f"Vvddqr vddq_ref 0 {vddq:.6g}",
    ]
    for name in ("a_ref", "a_hi", "a_lo"):
        for bit in range(7):
            level = vdd if (int(codes[name]) >> bit) & 1 else 0.0
            lines.append(f"V{name}{bit} {name}{bit} 0 {level:.6g}")
    lines += [
        f"xrx {ports} vdd vddq_ref vss rx_lines",
        ".option num_threads=1",
        ".control",
        "op",
        "write lines.raw all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_raw(folder, name, deck, raw, extra=()):
    (folder / f"{name}.sp").write_text(deck)
    raw = folder / raw
    if raw.exists():
        raw.unlink()
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", *extra, f"{name}.sp"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT, timeout=3600)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()
              or "timestep too small" in line.lower() or "singular matrix" in line.lower()]
    if result.returncode != 0 or failed or not raw.exists():
        raise BenchError(f"{name} run failed in {folder}: "
                         + ("; ".join(failed[:3]) or f"exit {result.returncode}"))
    try:
        data = spiceraw.read(raw)
    except spiceraw.RawError as error:
        raise BenchError(f"{name} run in {folder}: {error}") from error
    waves = {}
    for key, values in data.items():
        node = key[2:-1] if key.startswith("v(") and key.endswith(")") else key
        waves[node] = values
    return waves


def unit_state(state, vdd):
    """Sampler outputs and threshold nodes of the four units as a running slice has them.

    Unit k is in reset while its clock is low, with both active-low outputs high, and then
    mux k+1 ties its threshold node to v_ref. A unit whose clock is high is taken to have
    decided 0 (outn low), so mux k+1 is on v_lo. Without these the units start balanced and
    their first cycle kicks the lines by several mV.
    """
    nodes = {}
    for unit, phase in enumerate(PHASES):
        following = (unit + 1) % 4
        if state[f"xrx.{phase}"] > vdd / 2:
            nodes[f"xrx.outp{unit}"], nodes[f"xrx.outn{unit}"] = vdd, 0.0
            nodes[f"xrx.xu{following}.vth"] = state["xrx.v_lo"]
        else:
            nodes[f"xrx.outp{unit}"], nodes[f"xrx.outn{unit}"] = vdd, vdd
            nodes[f"xrx.xu{following}.vth"] = state["xrx.v_ref"]
    return nodes


def clock_state(header, netlist, folder, vdd, capture=CAPTURE, span=SPAN, options=LANE_OPTIONS,
                step=LANE_STEP, period=PERIOD_CK):
    """Running state of the clock path alone, from one run of it under dq_rx's names.

    The state is taken at a whole number of forwarded-clock periods, so a deck that restarts
    the clock at t = 0 continues it; ck0_rises_s are ck0's rising edges in that frame.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if abs(capture / period - round(capture / period)) > 1e-6:
        raise BenchError("the capture instant must be a whole number of clock periods")
    waves = run_raw(folder, "state",
                    state_deck(header, netlist, vdd, capture, options, step, period),
                    "state.raw", ("-r", "state.raw"))
    if "time" not in waves:
        raise BenchError(f"running-state run in {folder} has no time vector")
    time = waves["time"]
    at = int(np.argmin(np.abs(time - capture)))
    if abs(time[at] - capture) > 0.1e-12:
        raise BenchError(f"no time point at the capture instant {capture:.4g} s in {folder}")
    state = {node: float(values[at]) for node, values in waves.items()
             if "#" not in node and node != "time"
             and (node in STATE_NETS or node.startswith(STATE_PREFIXES))}
    missing = [node for node in CLOCK_NETS if node not in state]
    if missing:
        raise BenchError(f"running state lacks {', '.join(missing)} in {folder}")

    # ck0 edges in the deck's frame; the divider is locked, so they repeat every two periods
    rises = ck0_grid(time, waves["xrx.ck0"], vdd, capture, span, period)
    return {"ic": state, "ck0_rises_s": rises, "capture_s": capture, "period_s": period,
            "source": "schematic"}


def running_state(header, netlist, folder, vdd, vddq, codes, capture=CAPTURE, span=SPAN,
                  options=LANE_OPTIONS, step=LANE_STEP, period=PERIOD_CK, clock=None):
    """Initial conditions for the lane deck from a run of the clock path and the ladder.

    The state is taken at a whole number of forwarded-clock periods, so a lane deck that
    restarts the clock at t = 0 continues it; ck0_rises_s are ck0's rising edges in that frame.
    clock, from clock_state with the same capture and period, stands in for the clock path's
    own run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("a_ref", "a_hi", "a_lo"):
        if name not in codes or not 0 <= int(codes[name]) < 94:
            raise BenchError(f"tap address {name} missing or off the string: {codes.get(name)}")
    if clock is None:
        clock = clock_state(header, netlist, folder, vdd, capture, span, options, step, period)
    elif abs(clock.get("capture_s", -1) - capture) > 1e-15 \
            or abs(clock.get("period_s", -1) - period) > 1e-18:
        raise BenchError("the clock path's state was taken at another instant or period")
    lines = run_raw(folder, "lines", ladder_deck(header, netlist, vdd, vddq, codes), "lines.raw")

    state = dict(clock["ic"])
    for node, values in lines.items():
        if "#" in node or node == "time":
            continue
        if node in STATE_NETS or node.startswith(STATE_PREFIXES):
            state[node] = float(values[0])
    missing = [node for node in STATE_NETS if node not in state]
    if missing:
        raise BenchError(f"running state lacks {', '.join(missing)} in {folder}")

    state.update(unit_state(state, vdd))
    return {"ic": state, "ck0_rises_s": clock["ck0_rises_s"],
            "capture_s": capture, "source": "schematic"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(corners()))
    parser.add_argument("--swing", type=float, default=HALF_SWING)
    parser.add_argument("--period-ps", type=float, default=PERIOD_CK * 1e12,
                        help="forwarded clock period (default 1250, 800 MHz)")
    parser.add_argument("--dir", default=None, help="run folder (default build/ckpath/CORNER)")
    parser.add_argument("--state", type=int, nargs=3, metavar=("A_REF", "A_HI", "A_LO"),
                        help="write the running state for these tap addresses instead")
    args = parser.parse_args()

    folder = Path(args.dir or ROOT / "build" / "ckpath" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "kit.spice"
    header.write_text(header_text(args.corner))
    netlist = folder / "blocks.spice"
    cells = CELLS + ["ladder"] if args.state else CELLS
    netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in cells))
    before = cpu_seconds()
    if args.state:
        codes = dict(zip(("a_ref", "a_hi", "a_lo"), args.state))
        table = corners()[args.corner]
        try:
            state = running_state(header, netlist, folder / "running", table["vdd"],
                                  table["params"]["vddq"], codes,
                                  period=args.period_ps * 1e-12)
        except (BenchError, OSError, ValueError, subprocess.TimeoutExpired) as error:
            print(f"ckpath: {error}", file=sys.stderr)
            sys.exit(1)
        (folder / "running" / "state.json").write_text(json.dumps(state, indent=1))
        print(f"nodes = {len(state['ic'])}")
        print(f"ck0_first_rise_ps = {1e12 * state['ck0_rises_s'][0]:.4g}")
        for line in ("v_ref", "v_hi", "v_lo"):
            print(f"{line}_v = {state['ic']['xrx.' + line]:.6g}")
        print(f"cpu_s = {cpu_seconds() - before:.1f}")
        return
    try:
        figures = clock_figures(header, netlist, folder / "figures", corners()[args.corner]["vdd"],
                                args.swing, args.period_ps * 1e-12)
    except (BenchError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"ckpath: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        if name == "stages":
            for node, stage in value.items():
                for key, number in stage.items():
                    print(f"{node}.{key} = {number:.4g}")
        elif name == "hops_ps":
            for k, hop in enumerate(value):
                print(f"hop{k}_ps = {hop:.4g}")
        elif isinstance(value, str):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")
    print(f"cpu_s = {cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    main()
