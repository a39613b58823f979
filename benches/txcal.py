#!/usr/bin/env python3
"""Bench driver: its calibration at each corner and its figures."""

import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from corner import CROSSED, ROOT, corners, crossed_header_text, header_text  # noqa: E402
from measure import MeasureError, crossings, settled_level  # noqa: E402
import spiceraw  # noqa: E402
from setup import BenchError, run_deck  # noqa: E402

DECK = ROOT / "benches" / "tb_tx.sp"
DRIVER = ROOT / "benches" / "tx.spice"

TARGETS = {"tx_pu_ohm": 60.0, "tx_pd_ohm": 40.0, "tx_rise_ps": 120.0, "tx_fall_ps": 80.0}
WIDTHS = ("wpu", "wpd", "wpre_n", "wpre_p", "wbuf_p")

# Output, pre-driver and buffer widths in um, from `python3 benches/txcal.py CORNER --calibrate`
# (schematic). The pull-down's poly leg widens with wpd.
CALIBRATION = {
    "tt": {"wpu": 133.39, "wpd": 140.5, "wpre_n": 2.24, "wpre_p": 17.05, "wbuf_p": 16.8},
    "ss": {"wpu": 147.34, "wpd": 182.75, "wpre_n": 3.59, "wpre_p": 23.9, "wbuf_p": 17.78},
    "ff": {"wpu": 117.01, "wpd": 104.9, "wpre_n": 1.34, "wpre_p": 10.82, "wbuf_p": 21.73},

    # crossed corners, run outside CI
    "slow_cold": {"wpu": 283.84, "wpd": 154.73, "wpre_n": 3.33, "wpre_p": 40.4, "wbuf_p": 10.85},
    "fast_hot_low": {"wpu": 112.13, "wpd": 145.21, "wpre_n": 2.71, "wpre_p": 16.23, "wbuf_p": 17.12},
    "ss_rc_low": {"wpu": 147.34, "wpd": 158.37, "wpre_n": 3.38, "wpre_p": 22.52, "wbuf_p": 16.4},
    "ff_rc_high": {"wpu": 117.01, "wpd": 131.17, "wpre_n": 1.51, "wpre_p": 12.37, "wbuf_p": 25.03},
}

# The levels are taken over this span before each input edge, and each must be flat to
# this share of the swing, so a driver that has not settled gives no figure.
LEVEL_WINDOW = 100e-12
FLAT = 0.01


def placement(widths, din, dq, vddq, vss, name):
    missing = [key for key in WIDTHS if key not in widths]
    if missing:
        raise BenchError(f"the bench driver lacks {', '.join(missing)}")
    sizes = " ".join(f"{key}={widths[key]:g}" for key in WIDTHS)
    return f"{name} {din} {dq} {vddq} {vss} pod_tx {sizes}"


def calibration(corner):
    if corner not in CALIBRATION:
        known = ", ".join(CALIBRATION)
        raise BenchError(f"the bench driver has no calibration for corner {corner} ({known})")
    return CALIBRATION[corner]


def tx_instance(corner, din, dq, vddq, vss, name="xtx"):
    """SPICE line(s) that place the bench driver, calibrated for this corner."""
    return placement(calibration(corner), din, dq, vddq, vss, name)


# Measurement

def level_of(time, value, start, stop, swing, what):
    """Mean over a window, which must be flat to FLAT of the swing."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"{what}: the run holds no points between {start:.4g} and {stop:.4g} s")
    spread = float(np.ptp(value[inside]))
    if spread > FLAT * swing:
        raise BenchError(f"{what} moves by {spread * 1e3:.1f} mV before the edge: not settled")
    return settled_level(time, value, start, stop)


def first_crossing(time, value, level, direction, start, what):
    found = crossings(time, value, level, direction, start=start)
    if found.size == 0:
        raise BenchError(f"{what} never crosses {level:.4f} V ({direction})")
    return float(found[0])


def edge(time, dq, low, high, direction, start):
    """20 to 80 % time and 50 % crossing of the first dq edge after start."""
    swing = high - low
    first, last = (0.2, 0.8) if direction == "rise" else (0.8, 0.2)
    begin = first_crossing(time, dq, low + first * swing, direction, start, "dq")
    end = first_crossing(time, dq, low + last * swing, direction, begin, "dq")
    middle = first_crossing(time, dq, low + 0.5 * swing, direction, start, "dq")
    return end - begin, middle


def drive_resistance(drop, current, what):
    """Voltage across the driver over the current it delivers; both must be positive and steady."""
    drop = np.asarray(drop, dtype=float)
    current = np.asarray(current, dtype=float)
    if drop.shape != current.shape or drop.size == 0:
        raise BenchError(f"{what}: voltage and current records differ in length")
    if not (np.all(np.isfinite(drop)) and np.all(np.isfinite(current))):
        raise BenchError(f"{what}: a non-finite voltage or current")
    if np.any(drop <= 0) or np.any(current <= 0):
        raise BenchError(f"{what}: the driver does not drive the held dq (current "
                         f"{float(np.median(current)) * 1e3:.3f} mA across "
                         f"{float(np.median(drop)):.3f} V)")
    resistance = drop / current
    if np.ptp(resistance) > 1e-3 * np.median(resistance):
        raise BenchError(f"{what}: the resistance moves during the run")
    return float(np.median(resistance))


def driver_figures(data):
    """Figures of one tb_tx.sp run from its vectors (lower-case names, as spiceraw reads them)."""
    names = ("time", "v(vddq_tx)", "v(din)", "v(dq)", "v(dq_up)", "v(dq_down)", "i(vup)",
             "i(vdown)")
    missing = [name for name in names if name not in data]
    if missing:
        raise BenchError(f"the driver run has no vector {', '.join(missing)}")
    time, supply, din, dq, held_up, held_down, into_up, into_down = (
        np.asarray(data[name], dtype=float) for name in names)
    if time.size < 3 or any(vector.shape != time.shape for vector in
                            (supply, din, dq, held_up, held_down, into_up, into_down)):
        raise BenchError("the driver run is empty or its vectors differ in length")
    if not all(np.all(np.isfinite(vector)) for vector in (time, supply, din, dq)):
        raise BenchError("the driver run holds a non-finite point")
    vddq = float(np.median(supply))
    if vddq <= 0 or np.ptp(supply) > 1e-6:
        raise BenchError(f"the driver's supply is not a steady positive level ({vddq:.4g} V)")

    # Vup takes the pull-up's current into its positive node, Vdown gives the pull-down's.
    figures = {
        "tx_pu_ohm": drive_resistance(supply - held_up, into_up, "pull-up"),
        "tx_pd_ohm": drive_resistance(held_down, -into_down, "pull-down"),
    }

    try:
        in_rise = first_crossing(time, din, 0.5 * vddq, "rise", time[0], "the input")
        in_fall = first_crossing(time, din, 0.5 * vddq, "fall", in_rise, "the input")
        low = level_of(time, dq, in_rise - LEVEL_WINDOW, in_rise, vddq, "the low level")
        high = level_of(time, dq, in_fall - LEVEL_WINDOW, in_fall, vddq, "the high level")
        if high - low < 0.1 * vddq:
            raise BenchError(f"dq swings only {(high - low) * 1e3:.1f} mV")
        rise, up = edge(time, dq, low, high, "rise", in_rise)
        if up > in_fall:
            raise BenchError("dq rises only after the input has fallen")
        fall, down = edge(time, dq, low, high, "fall", in_fall)
    except MeasureError as error:
        raise BenchError(f"the driver run: {error}") from error

    figures.update({
        "tx_rise_ps": rise * 1e12,
        "tx_fall_ps": fall * 1e12,
        "tx_vol_v": low,
        "tx_voh_v": high,
        "tx_delay_rise_ps": (up - in_rise) * 1e12,
        "tx_delay_fall_ps": (down - in_fall) * 1e12,
    })
    return figures


def worst_error(figures):
    """The figure furthest from its target, as (name, signed error in %)."""
    errors = {}
    for name, target in TARGETS.items():
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            raise BenchError(f"no figure {name}")
        errors[name] = 100.0 * (value / target - 1.0)
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


# Runs

def run_driver(folder, header, widths):
    """Place the driver with these widths, run tb_tx.sp in folder and measure it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f".include {Path(header).resolve()}\n")
    (folder / "cells.spice").write_text(f".include {DRIVER}\n")
    (folder / "tx_cal.spice").write_text("\n".join([
        ".subckt tx_cal din dq vddq vss",
        placement(widths, "din", "dq", "vddq", "vss", "xcal"),
        ".ends tx_cal", ""]))
    raw = folder / "tb_tx.raw"
    if raw.exists():
        raw.unlink()
    run_deck(folder, "tb_tx", DECK.read_text())
    return driver_figures(read_run(raw))


def read_run(raw):
    if not Path(raw).exists():
        raise BenchError(f"the driver run wrote no {raw}")
    try:
        return spiceraw.read(raw)
    except spiceraw.RawError as error:
        raise BenchError(f"the driver run: {error}") from error


def tx_figures(setup):
    """Pull-up and pull-down resistance at 0.7 VDDQ and 20 to 80 % edges into 60 ohm:
    tx_pu_ohm, tx_pd_ohm, tx_rise_ps, tx_fall_ps, with VOL, VOH and the delays beside."""
    return run_driver(Path(setup.folder) / "tx", setup.header, calibration(setup.corner))


# Calibration search

def power_from(history, power):
    """The power of a figure that falls as width**-power, from the last two points if they
    differ, within 0.2 to 2."""
    if len(history) >= 2:
        (w0, v0), (w1, v1) = history[-2:]
        if w0 != w1 and v0 > 0 and v1 > 0 and v0 != v1:
            return min(2.0, max(0.2, -math.log(v1 / v0) / math.log(w1 / w0)))
    return power


def next_skew_width(width, skew, history, slope):
    """Buffer PMOS width that brings the rise less fall delay to zero. The skew falls by slope
    (ps) as the width grows by a factor e, or by the slope of the last two points if they
    differ. One round changes the width by a factor of two at most."""
    if len(history) >= 2:
        (w0, s0), (w1, s1) = history[-2:]
        if w0 != w1 and (s1 - s0) / math.log(w1 / w0) < 0:
            slope = -(s1 - s0) / math.log(w1 / w0)
    return width * min(2.0, max(0.5, math.exp(skew / slope)))


def calibrate(corner, folder, header, start, tolerance=0.5, skew_ps=2.0, rounds=12):
    """Widths that put the four figures within tolerance % of their targets and the rise and
    fall delays within skew_ps of each other."""
    widths = dict(start)
    figure_of = {"wpu": "tx_pu_ohm", "wpd": "tx_pd_ohm", "wpre_n": "tx_rise_ps",
                 "wpre_p": "tx_fall_ps"}
    # The resistances fall as 1/width, an edge more slowly with its pre-driver.
    power = {"wpu": 1.0, "wpd": 1.0, "wpre_n": 0.7, "wpre_p": 0.7}
    histories = {key: [] for key in WIDTHS}
    for count in range(rounds):
        figures = run_driver(Path(folder) / f"round{count}", header, widths)
        name, error = worst_error(figures)
        skew = figures["tx_delay_rise_ps"] - figures["tx_delay_fall_ps"]
        shown = " ".join(f"{key}={widths[key]:g}" for key in WIDTHS)
        print(f"round {count}: {shown}: " + " ".join(
            f"{key}={figures[key]:.4g}" for key in TARGETS)
            + f" skew={skew:.1f} (worst {name} {error:+.2f} %)")
        if abs(error) <= tolerance and abs(skew) <= skew_ps:
            return widths, figures

        # An edge's power is read only from rounds whose output widths agree within 1 %.
        outputs = (widths["wpu"], widths["wpd"])
        for key, figure in figure_of.items():
            history = histories[key]
            if history and any(abs(now / then - 1) > 0.01
                               for now, then in zip(outputs, history[-1][0])):
                history.clear()
            history.append((outputs, (widths[key], figures[figure])))
            exponent = power_from([point for _, point in history], power[key])
            ratio = figures[figure] / TARGETS[figure]
            widths[key] = round(widths[key] * ratio ** (1 / exponent), 2)
        histories["wbuf_p"].append((widths["wbuf_p"], skew))
        width = next_skew_width(widths["wbuf_p"], skew, histories["wbuf_p"], 100.0)
        widths["wbuf_p"] = round(width, 2)
    raise BenchError(f"no calibration within {tolerance} % and {skew_ps} ps at {corner} "
                     f"after {rounds} rounds")


class Corner:
    """The corner, folder and kit header of a run outside signoff, crossed corners included."""

    def __init__(self, name, folder):
        if name in CROSSED:
            text = crossed_header_text(name)
        elif name in corners():
            text = header_text(name)
        else:
            raise BenchError(f"no corner {name}")
        self.corner = name
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header.spice"
        self.header.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=[*corners(), *CROSSED])
    parser.add_argument("--dir", help="run folder (default build/tx/CORNER)")
    parser.add_argument("--calibrate", action="store_true", help="search the widths from the "
                        "corner's table entry (or its process corner's)")
    args = parser.parse_args()
    try:
        setup = Corner(args.corner, args.dir or ROOT / "build" / "tx" / args.corner)
        if args.calibrate:
            process = CROSSED[args.corner]["process"] if args.corner in CROSSED else args.corner
            start = CALIBRATION.get(args.corner) or CALIBRATION[process]
            widths, figures = calibrate(args.corner, setup.folder / "search", setup.header, start)
            print(f'    "{args.corner}": {{' + ", ".join(
                f'"{key}": {widths[key]:g}' for key in WIDTHS) + "},")
        else:
            figures = tx_figures(setup)
    except BenchError as error:
        print(f"txcal: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
