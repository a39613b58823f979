"""Pulse responses at D_RX: edges, levels, single-bit cursors and the sampling phase."""

from pathlib import Path

import numpy as np

import prbs
from measure import crossings, sample, settled_level
from setup import (TAP_OFFSET, TRIM_MID, VREF_RESET, THRESHOLD_LINES, BenchError, simulate,
                   supplies, tap, trim_bits, vector)

UI = 625e-12
STEP = 5e-12

# The maximum step is given outright because ngspice's HSPICE mode, which signoff sets,
# does not bound it by the print step. The pulse deck's looser vntol (10 uV) and abstol
# (100 pA) took 16 % off its CPU and moved the edge responses by 0.17 mV at most.
MAX_STEP = 10e-12
EDGE = 40e-12
RUN = 32
LEAD = 2e-9

# The sequencer trains on PRBS15, so V_mid, the summer's long-run levels and the optimum are
# taken over that pattern.
TRAINING_PRBS = 15

# D_RX load of the slice: pad route and four DFE units, clocks held low so every sampler
# sits in reset and every mux ties its vth to V_REF
DRX_LOAD = """* termination, pad and the D_RX route as in dq_rx
xterm pad vddq term
xpad pad vddq vss pad
Cw_pad pad vss 20f $ est. wire, pad to route start, 100 um M3
Cw_drx0 pad vss 15f $ est. wire, D_RX share at summer 0
Cw_drx1 pad vss 15f $ est. wire, D_RX share at summer 1
Cw_drx2 pad vss 15f $ est. wire, D_RX share at summer 2
Cw_drx3 pad vss 15f $ est. wire, D_RX share at summer 3
"""


def units_in_reset():
    lines = ["* four DFE units in reset, feedback wires as in dq_rx"]
    for unit in range(4):
        lines.append(f"xu{unit} pad v_ref v_hi v_lo vdd vdd vss vss {trim_bits(TRIM_MID)} "
                     f"outp{unit} outn{unit} q{unit} qb{unit} vdd vss nbias dfe_unit")
        wire = "40f" if unit == 3 else "15f"
        lines.append(f"Cw_fbp{unit} outp{unit} vss {wire} $ est. wire to the next unit")
        lines.append(f"Cw_fbn{unit} outn{unit} vss {wire} $ est. wire to the next unit")
    lines += ["xbias nbias vdd vss bias",
              "Cw_nbias nbias vss 30f $ est. wire, bias to ckbuf and four summers"]
    return "\n".join(lines)


def pulse_bits():
    n = RUN
    return [0] * n + [1] + [0] * n + [1] * n + [0] + [1] * n + [0] * n


def launch(index, ui=UI):
    return LEAD + index * ui


def pulse_deck(setup, ui=UI):
    bits = pulse_bits()
    points = prbs.pwl_points(bits, ui, EDGE, 0.0, setup.vddq, delay=LEAD)
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    stop = launch(len(bits), ui) + 1e-9
    return "\n".join([
        f"* hookback-dq blocks: pulse responses at D_RX, {setup.corner}",
        setup.includes(),
        "",
        supplies(),
        "Vvddqt vddq_tx 0 {vddq}",
        "",
        "* bench transmitter and link",
        f"Vdata data_src 0 PWL({pwl})",
        "Rdata data_src din 50",
        "xtx din txdie vddq_tx vss pod_tx",
        "xlink txdie pad vss link",
        "",
        DRX_LOAD,
        THRESHOLD_LINES.format(ref=f"{tap(TAP_OFFSET + VREF_RESET, setup.vddq):.6g}"),
        units_in_reset(),
        "",
        ".save v(pad)",
        f".tran {STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
        ".option num_threads=1 method=gear klu rshunt=1e12 vntol=1e-5 abstol=1e-10",
        ".end",
    ]) + "\n"


def analyse_pulses(data, ui=UI):
    """Edge responses, levels, pulse cursors and channel delay from the pulse run."""
    time = vector(data, "time", "pulse")
    pad = vector(data, "v(pad)", "pulse")
    n = RUN
    pulse_one, rise_start = n, 2 * n + 1
    pulse_zero, fall_start = 3 * n + 1, 4 * n + 2
    if time[-1] < launch(5 * n + 2, ui):
        raise BenchError("pulse run is truncated")

    vol = settled_level(time, pad, launch(rise_start - 2, ui), launch(rise_start, ui))
    voh = settled_level(time, pad, launch(fall_start - 2, ui), launch(fall_start, ui))
    span = np.arange(0, (n - 1) * ui, STEP)
    rise = sample(time, pad, launch(rise_start, ui) + span) - vol
    fall = voh - sample(time, pad, launch(fall_start, ui) + span)

    single_one = sample(time, pad, launch(pulse_one, ui) + span[:int(8 * ui / STEP)]) - vol
    single_zero = voh - sample(time, pad, launch(pulse_zero, ui) + span[:int(8 * ui / STEP)])

    middle = 0.5 * (vol + voh)
    up = crossings(time, pad, middle, "rise", start=launch(rise_start, ui))
    down = crossings(time, pad, middle, "fall", start=launch(fall_start, ui))
    if up.size == 0 or down.size == 0:
        raise BenchError("the pad never crosses its mid level in the pulse run")
    return {"vol": vol, "voh": voh, "rise": rise, "fall": fall,
            "single_one": single_one, "single_zero": single_zero,
            "delay_rise": float(up[0] - launch(rise_start, ui)),
            "delay_fall": float(down[0] - launch(fall_start, ui))}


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

    data = simulate(Path(setup.folder) / "pulse", "pulse", pulse_deck(setup, ui))
    pulses = analyse_pulses(data, ui)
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
    }
    result = {"pulses": pulses, "edges": edges, "phase": phase,
              "levels": {"low": low, "mid": middle, "high": high}}
    return result, figures
