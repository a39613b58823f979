"""Summer of one DFE unit: DC transfer at the three levels, step response and noise."""

from pathlib import Path

import numpy as np

import sampler_noise
from measure import crossings
from setup import THRESHOLD_LINES, TRIM_MID, BenchError, run_deck, supplies, trim_bits
from sweeps import read_columns, slope_at, zero_crossing

SWEEP = 0.3
SWEEP_STEP = 0.001


def summer_deck(setup, folder, levels):
    """One unit in reset with the sampler as load: DC sweeps of d at each level, a small step
    at V_mid, then .noise at V_mid."""
    middle = levels["mid"]
    lines = [
        f"* hookback-dq blocks: summer transfer, step and noise, {setup.corner}",
        setup.includes(["spice/dfe_unit.spice"]),
        "",
        supplies(),
        "xbias nbias vdd vss bias",
        "Cw_nbias nbias vss 30f $ est. wire, bias to ckbuf and four summers",
        THRESHOLD_LINES.format(ref=f"{middle:.6g}"),
        "* data through 50 ohm, a 10 mV step with 10 ps edges on top of the swept level",
        f"Vd dc_src 0 DC {middle - 0.005:.6g} AC 1",
        "Vstep d_src dc_src PULSE(0 10m 200p 10p 10p 2n 4n)",
        "Rd d_src d 50",
        f"xu d v_ref v_hi v_lo vdd vdd vss vss {trim_bits(TRIM_MID)} outp outn q qb vdd vss "
        "nbias dfe_unit",
        "Cw_fbp outp vss 15f $ est. wire to the next unit",
        "Cw_fbn outn vss 15f $ est. wire to the next unit",
        "",
        ".options sparse",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for name, level in levels.items():
        lines += [
            f"alter vref_src = {level:.6g}",
            f"dc vd {level - SWEEP:.6g} {level + SWEEP:.6g} {SWEEP_STEP:.3g}",
            "let diff = v(xu.sump) - v(xu.sumn)",
            f"wrdata {folder / f'dc_{name}.txt'} diff",
        ]
    lines += [
        f"alter vref_src = {middle:.6g}",
        f"alter vd = {middle - 0.005:.6g}",
        "tran 1p 1.2n 0 1p",
        "let diff = v(xu.sump) - v(xu.sumn)",
        f"wrdata {folder / 'step.txt'} diff v(d)",
        f"alter vd = {middle:.6g}",
        "noise v(xu.sump, xu.sumn) vd dec 20 1meg 100g",
        "setplot",
        "print onoise_total inoise_total",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_tau(time, value, start):
    """Time constant of a settled step after start, from its 10 to 90 % rise time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before = value[time < start]
    if before.size < 2 or time[-1] < start + 0.5e-9:
        raise BenchError("step record is too short")
    low, high = before[-1], value[-1]
    if abs(high - low) < 1e-6:
        raise BenchError("the summer output does not step")
    direction = "rise" if high > low else "fall"
    t10 = crossings(time, value, low + 0.1 * (high - low), direction, start=start)
    t90 = crossings(time, value, low + 0.9 * (high - low), direction, start=start)
    if t10.size == 0 or t90.size == 0:
        raise BenchError("the summer step never reaches 90 %")
    return float((t90[0] - t10[0]) / np.log(9.0))


def noise_totals(text):
    values = {}
    for line in text.splitlines():
        for name in ("onoise_total", "inoise_total"):
            if line.strip().startswith(name) and "=" in line:
                values[name] = float(line.split("=")[1].split()[0])
    if set(values) != {"onoise_total", "inoise_total"}:
        raise BenchError("the noise run printed no total")
    return values


def summer_figures(setup, levels):
    """Gain and offset at each level, step time constant and output noise (schematic
    summer unless the unit is extracted)."""
    folder = Path(setup.folder) / "summer"
    folder.mkdir(parents=True, exist_ok=True)
    text = run_deck(folder, "summer", summer_deck(setup, folder, levels))
    result = {"levels_v": dict(levels), "gain": {}, "offset_mv": {}}
    for name, level in levels.items():
        x, y = read_columns(folder / f"dc_{name}.txt", 2)
        result["gain"][name] = slope_at(x, y, level)
        result["offset_mv"][name] = 1e3 * (zero_crossing(x, y) - level)
    time, diff, _ = read_columns(folder / "step.txt", 3)
    result["tau_ps"] = 1e12 * step_tau(time, diff, 200e-12)
    totals = noise_totals(text)
    result["noise_out_mv"] = 1e3 * totals["onoise_total"]
    result["summer_noise_mv_rms"] = 1e3 * totals["onoise_total"] / result["gain"]["mid"]
    return result


def noise_figures(setup, summer):
    """The sampler's own noise referred to the summer input by the summer's gain, and the
    two in power."""
    sampler = sampler_noise.sampler_noise(setup, summer["levels_v"]["mid"],
                                          summer["gain"]["mid"],
                                          Path(setup.folder) / "sampler_noise")
    total = float(np.hypot(summer["summer_noise_mv_rms"], sampler["sampler_noise_mv_rms"]))
    return {"sampler": sampler, "noise_mv_rms": total}


def summer_with_noise(setup, levels):
    """The summer's figures, then the sampler's noise referred through its gain."""
    summer = summer_figures(setup, levels)
    return summer, noise_figures(setup, summer)


def figures_of(summer, noise):
    figures = {}
    for name in ("low", "mid", "high"):
        figures[f"summer_level_{name}_v"] = summer["levels_v"][name]
        figures[f"summer_gain_{name}"] = summer["gain"][name]
        figures[f"summer_offset_{name}_mv"] = summer["offset_mv"][name]
    figures["summer_tau_ps"] = summer["tau_ps"]
    figures["noise_mv_rms"] = noise["noise_mv_rms"]
    figures["summer_noise_mv_rms"] = summer["summer_noise_mv_rms"]
    for name in ("sampler_noise_mv_rms", "sampler_noise_at_sampler_mv_rms",
                 "sampler_integration_ps"):
        figures[name] = noise["sampler"][name]
    figures["noise_out_mv_rms"] = summer["noise_out_mv"]
    return figures
