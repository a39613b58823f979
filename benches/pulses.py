"""Pulse responses at D_RX with the samplers clocked: edges, levels, single-bit cursors and
the sampling phase."""

from pathlib import Path

import numpy as np

import ckpath
import prbs
import txcal
from measure import MeasureError, crossings, sample, settled_level
from setup import (TAP_OFFSET, TRIM_MID, VREF_RESET, THRESHOLD_LINES, BenchError, simulate,
                   supplies, tap, trim_bits, vector)

UI = 625e-12
STEP = 5e-12

# The maximum step is given outright because ngspice's HSPICE mode does not bound it by the
# print step. Trapezoidal steps of up to 20 ps and device bypass keep the edge responses
# within 2 mV and the sub-eyes within 1.8 mV of 6.25 ps steps, as gear with 10 ps steps did,
# for 63 % of the CPU; 25 ps steps took the sub-eyes 2.4 mV off. The looser vntol (10 uV)
# and abstol (100 pA) took 16 % off the deck and moved the edge responses by 0.17 mV at most.
# The clock path's running state is taken with the same options, for 17 % less CPU than
# gear, its duty loop's bias within 0.6 mV and ck0 within 1.6 ps of gear's.
MAX_STEP = 20e-12
OPTIONS = "num_threads=1 method=trap bypass=1 klu rshunt=1e12 vntol=1e-5 abstol=1e-10"
EDGE = 40e-12
RUN = 32
LEAD = 2e-9

# Each unit samples where the lane puts its sampling edge, the model's sampling phase plus
# the summer's lag after a bit's launch, so that the samplers kick D_RX where they do in the
# lane. A short deck of the driver and link finds the pad's crossing first, and the data are
# launched so that every CK_k rises this long after it. At tt the model's phase lies 165 ps
# after that crossing and the summer lags another 61 ps.
SAMPLE_AFTER_ARRIVAL = 226e-12
ARRIVAL_BITS = [0] * 4 + [1] * 12 + [0] * 12

# The real samplers load the phases a little more than the stand-ins of the running-state
# deck, so ck0 rises about 8 ps later than planned at tt. A clock path that did not continue
# from its state is a UI or more off.
CLOCK_SLIP = 50e-12

# The sequencer trains on PRBS15, so V_mid, the summer's long-run levels and the optimum are
# taken over that pattern.
TRAINING_PRBS = 15

PHASES = ckpath.PHASES

# D_RX load of the slice as in dq_rx: pad and route, the clock path, and four DFE units
# clocked by it, each steering the next unit's mux
SLICE = """.subckt rx_pulse pad ckp ckn v_ref v_hi v_lo vdd vddq vss
{pad}

xbias nbias vdd vss bias
Cw_nbias nbias vss 30f $ est. wire, bias to ckbuf and the four units
xckbuf ckp ckn ck ckb vdd vss nbias ckbuf
Cw_ck ck vss 10f $ est. wire, 50 um M2
Cw_ckb ckb vss 10f $ est. wire, 50 um M2
xckdiv ck ckb ck0 ck90 ck180 ck270 vdd vss ckdiv
{phases}
{units}
.ends rx_pulse
"""


def slice_lines():
    phases, units = [], []
    for phase in PHASES:
        phases += [
            f"Cw_{phase} {phase} vss 50f $ est. wire, 250 um M2 to its sampler and the "
            "deserialiser",
            # the deserialiser's phase input, an inverter of 0.84 and 1.68 um
            f"xdn_{phase} vss {phase} vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 "
            "ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
            f"xdp_{phase} vdd {phase} vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 "
            "ad=0.4872 as=0.4872 pd=3.94 ps=3.94",
        ]
    for unit, phase in enumerate(PHASES):
        previous = (unit - 1) % 4
        units += [
            f"xu{unit} pad v_ref v_hi v_lo outp{previous} outn{previous} {phase} vss "
            f"{trim_bits(TRIM_MID)} outp{unit} outn{unit} q{unit} qb{unit} vdd vss nbias dfe_unit",
            f"Cw_fbp{unit} outp{unit} vss {'40f' if unit == 3 else '15f'} $ est. wire to unit "
            f"{(unit + 1) % 4}",
            f"Cw_fbn{unit} outn{unit} vss {'40f' if unit == 3 else '15f'} $ est. wire to unit "
            f"{(unit + 1) % 4}",
            # the deserialiser's input is one minimum pass gate, well under a fF, left to the wire
            f"Cw_q{unit} q{unit} vss 20f $ est. wire, 100 um M2 to the deserialiser",
        ]
    return SLICE.format(pad="\n".join(pad_lines()), phases="\n".join(phases),
                        units="\n".join(units))


def initial_state(state, level, vdd):
    """.ic lines: the clock path's running state, and each unit's outputs and mux as a
    running slice leaves them with every threshold line at level."""
    lines = {**state["ic"], "xrx.v_ref": level, "xrx.v_hi": level, "xrx.v_lo": level}
    nodes = {node: value for node, value in state["ic"].items()}
    nodes.update(ckpath.unit_state(lines, vdd))
    return [f".ic v({node})={value:.6g}" for node, value in sorted(nodes.items())]


def data_lead(state, arrival, ui=UI):
    """Launch of the first bit: at least LEAD, and such that every clock phase rises
    SAMPLE_AFTER_ARRIVAL after the pad's crossing of some bit."""
    if state is None:
        return LEAD
    rises = np.asarray(state["ck0_rises_s"], dtype=float)
    if rises.size == 0:
        raise BenchError("the running state gives no ck0 edge")
    return LEAD + float((rises[0] - arrival - SAMPLE_AFTER_ARRIVAL - LEAD) % ui)


def pad_lines():
    return [
        "xterm pad vddq term",
        "xpad pad vddq vss pad",
        "Cw_pad pad vss 20f $ est. wire, pad to route start, 100 um M3",
        *[f"Cw_drx{unit} pad vss 15f $ est. wire, D_RX share at summer {unit}"
          for unit in range(4)],
    ]


def driver_lines(setup, bits, ui, lead):
    points = prbs.pwl_points(bits, ui, EDGE, 0.0, setup.vddq, delay=lead)
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return [
        "* bench transmitter and link",
        f"Vdata data_src 0 PWL({pwl})",
        "Rdata data_src din 50",
        txcal.tx_instance(setup.corner, "din", "txdie", "vddq_tx", "vss"),
        "xlink txdie pad vss link",
    ]


def arrival_deck(setup, ui=UI):
    """The driver and link into the termination and pad alone, one rise and one fall."""
    stop = launch(len(ARRIVAL_BITS), ui) + 0.5e-9
    return "\n".join([
        f"* hookback-dq blocks: arrival of a bit at the pad, {setup.corner}",
        setup.includes(["benches/tx.spice", "benches/channel.spice", "benches/link.spice"]),
        "",
        supplies(),
        "Vvddqt vddq_tx 0 {vddq}",
        "",
        *driver_lines(setup, ARRIVAL_BITS, ui, LEAD),
        "",
        "* termination and pad as in dq_rx",
        *pad_lines(),
        "",
        ".save v(pad)",
        f".tran {STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
        f".option {OPTIONS}",
        ".end",
    ]) + "\n"


def arrival(data, ui=UI):
    """Mean delay from launch to the pad's mid crossing of the rise and the fall (s). Each
    crossing level lies half-way between the levels at the launch and twelve UI later."""
    time = vector(data, "time", "arrival")
    pad = vector(data, "v(pad)", "arrival")
    rise_at, fall_at = ARRIVAL_BITS.index(1), len(ARRIVAL_BITS) - ARRIVAL_BITS[::-1].index(1)
    delays = []
    try:
        for start, end, direction in ((rise_at, fall_at, "rise"),
                                      (fall_at, len(ARRIVAL_BITS), "fall")):
            before, after = sample(time, pad, [launch(start, ui), launch(end, ui)])
            if abs(after - before) < 0.1:
                raise BenchError(f"the pad does not {direction} in the arrival run")
            found = crossings(time, pad, 0.5 * (before + after), direction,
                              start=launch(start, ui), stop=launch(end, ui))
            if found.size == 0:
                raise BenchError(f"no {direction} crossing in the arrival run")
            delays.append(found[0] - launch(start, ui))
    except MeasureError as error:
        raise BenchError(f"arrival run: {error}") from error
    return float(np.mean(delays))


def pulse_bits():
    n = RUN
    return [0] * n + [1] + [0] * n + [1] * n + [0] + [1] * n + [0] * n


def launch(index, ui=UI, lead=LEAD):
    return lead + index * ui


def pulse_deck(setup, ui=UI, state=None, arrival_s=0.0):
    """The pulse pattern through the bench driver and link into the slice's D_RX load.

    state, from ckpath.clock_state at the forwarded clock's period (two UI), starts the
    clock path running, and the data are aligned to it by the pad's arrival delay
    arrival_s; without a state the deck starts from its DC solution.
    """
    bits = pulse_bits()
    lead = data_lead(state, arrival_s, ui)
    stop = launch(len(bits), ui, lead) + 0.1e-9
    level = tap(TAP_OFFSET + VREF_RESET, setup.vddq)
    lines = [
        f"* hookback-dq blocks: pulse responses at D_RX, samplers clocked, {setup.corner}",
        setup.includes(),
        "",
        supplies(),
        "Vvddqt vddq_tx 0 {vddq}",
        "",
        *driver_lines(setup, bits, ui, lead),
        "",
        "* forwarded clock",
        "xck ckp ckn cksrc swing=0.3 delay=0" + ckpath.source_params(2 * ui),
        "",
        THRESHOLD_LINES.format(ref=f"{level:.6g}"),
        "* the slice: pad, clock path and four DFE units",
        "xrx pad ckp ckn v_ref v_hi v_lo vdd vddq vss rx_pulse",
        slice_lines(),
    ]
    if state is not None:
        lines += ["* running state", *initial_state(state, level, setup.vdd), ""]
    lines += [
        ".save v(pad) v(xrx.ck0)",
        f".tran {STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
        f".option {OPTIONS}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_slip(time, ck0, planned, vdd):
    """Largest distance of ck0's rising edges in the run from those planned by the running
    state, over the planned edges that the run covers."""
    planned = np.asarray(planned, dtype=float)
    planned = planned[planned < time[-1] - 1e-9]
    try:
        edges = crossings(time, ck0, vdd / 2, "rise")
    except MeasureError as error:
        raise BenchError(f"pulse run: {error}") from error
    if planned.size == 0 or edges.size < planned.size:
        raise BenchError("ck0 does not toggle through the pulse run")
    return float(max(np.min(np.abs(edges - t)) for t in planned))


def analyse_pulses(data, ui=UI, lead=LEAD):
    """Edge responses, levels, pulse cursors and channel delay from the pulse run."""
    time = vector(data, "time", "pulse")
    pad = vector(data, "v(pad)", "pulse")
    n = RUN
    pulse_one, rise_start = n, 2 * n + 1
    pulse_zero, fall_start = 3 * n + 1, 4 * n + 2
    if time[-1] < launch(5 * n + 2, ui, lead):
        raise BenchError("pulse run is truncated")

    def at(index):
        return launch(index, ui, lead)

    vol = settled_level(time, pad, at(rise_start - 2), at(rise_start))
    voh = settled_level(time, pad, at(fall_start - 2), at(fall_start))
    span = np.arange(0, (n - 1) * ui, STEP)
    rise = sample(time, pad, at(rise_start) + span) - vol
    fall = voh - sample(time, pad, at(fall_start) + span)

    single_one = sample(time, pad, at(pulse_one) + span[:int(8 * ui / STEP)]) - vol
    single_zero = voh - sample(time, pad, at(pulse_zero) + span[:int(8 * ui / STEP)])

    middle = 0.5 * (vol + voh)
    up = crossings(time, pad, middle, "rise", start=at(rise_start))
    down = crossings(time, pad, middle, "fall", start=at(fall_start))
    if up.size == 0 or down.size == 0:
        raise BenchError("the pad never crosses its mid level in the pulse run")
    return {"vol": vol, "voh": voh, "rise": rise, "fall": fall,
            "single_one": single_one, "single_zero": single_zero,
            "delay_rise": float(up[0] - at(rise_start)),
            "delay_fall": float(down[0] - at(fall_start))}


def cursors(response, phase, count=3, ui=UI):
    """Cursor k of a single-bit response sampled phase after its launch."""
    grid = np.arange(response.size) * STEP
    instants = phase + ui * np.arange(count)
    if instants[-1] > grid[-1]:
        raise BenchError("single-bit response is shorter than its cursors")
    return [float(v) for v in np.interp(instants, grid, response)]


def pulse_figures(setup, ui=UI):
    """Pulse responses, the model's sampling phase and levels: (result, figures)."""
    from model.pda import EdgeResponses, best_phase
    from model.prbs import period
    from model.train_target import v_mid

    folder = Path(setup.folder) / "pulse"
    arrival_s = arrival(simulate(folder, "arrival", arrival_deck(setup, ui)), ui)
    state = ckpath.clock_state(setup.header, setup.netlist, folder / "running", setup.vdd,
                               options=OPTIONS, period=2 * ui)
    data = simulate(folder, "pulse", pulse_deck(setup, ui, state, arrival_s))
    slip = clock_slip(vector(data, "time", "pulse"), vector(data, "v(xrx.ck0)", "pulse"),
                      state["ck0_rises_s"], setup.vdd)
    if slip > CLOCK_SLIP:
        raise BenchError(f"ck0 runs {slip * 1e12:.1f} ps off its running state in {folder}")
    lead = data_lead(state, arrival_s, ui)
    pulses = analyse_pulses(data, ui, lead)
    edges = EdgeResponses(STEP, pulses["rise"], pulses["fall"], pulses["vol"], pulses["voh"])

    # The eye's optimum is flat, so the whole UI around the main cursor is searched on the
    # fine grid; a coarse pass first landed 30 ps apart on two runs 1 mV apart.
    peak = float(np.argmax(pulses["single_one"])) * STEP
    phase, worst, eyes = best_phase(edges, ui, max(peak - ui / 2, 0.0), peak + ui / 2, STEP)
    if worst <= 0:
        raise BenchError(f"no open DFE eye at any phase (best {worst * 1e3:.1f} mV)")
    p_pu = cursors(pulses["single_one"], phase, ui=ui)
    p_pd = cursors(pulses["single_zero"], phase, ui=ui)
    middle, low, high = v_mid(edges, ui, phase, period(TRAINING_PRBS))
    figures = {
        "vol_v": pulses["vol"], "voh_v": pulses["voh"],
        "channel_delay_ps": 0.5e12 * (pulses["delay_rise"] + pulses["delay_fall"]),
        "sampling_phase_ps": 1e12 * phase,
        **{f"p_pu{k}_mv": 1e3 * value for k, value in enumerate(p_pu)},
        **{f"p_pd{k}_mv": 1e3 * value for k, value in enumerate(p_pd)},
        "p_pu_minus_pd1_mv": 1e3 * (p_pu[1] - p_pd[1]),
        "edge_eye_after1_mv": 1e3 * eyes["after1"]["eye"],
        "edge_eye_after0_mv": 1e3 * eyes["after0"]["eye"],
        "pulse_clock_slip_ps": 1e12 * slip,
        "pulse_arrival_ps": 1e12 * arrival_s,
    }
    # where CK_k rises after a bit's launch, for the check against the phase and lag found
    kick = float((state["ck0_rises_s"][0] - lead) % ui)
    result = {"pulses": pulses, "edges": edges, "phase": phase, "kick_s": kick,
              "clock_state": state,
              "levels": {"low": low, "mid": middle, "high": high}}
    return result, figures
