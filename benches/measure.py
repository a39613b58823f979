"""Lane waveform measurements: sampling, crossings, sampled eyes, alignment, latency and energy.

Every function raises MeasureError rather than return a default, so a short waveform, a missing
crossing or a garbled input can never turn into a passing figure.
"""

import numpy as np


class MeasureError(Exception):
    pass


def _check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform is empty or its time and value differ in length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a non-finite point")
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform time is not monotonic")
    return time, value


def sample(time, value, instants):
    """Values at the given instants; every instant must lie inside the waveform."""
    time, value = _check_waveform(time, value)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size == 0:
        raise MeasureError("no instants to sample")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError(
            f"sample at {instants.max():.4g} s lies outside the waveform "
            f"({time[0]:.4g} to {time[-1]:.4g} s): truncated run")
    return np.interp(instants, time, value)


def crossings(time, value, level, direction="both", start=None, stop=None):
    """Interpolated times where the waveform crosses level, rising, falling or both."""
    time, value = _check_waveform(time, value)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        index = index[~above[index] & above[index + 1]]
    elif direction == "fall":
        index = index[above[index] & ~above[index + 1]]
    elif direction != "both":
        raise MeasureError(f"unknown direction {direction}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    result = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if start is not None:
        result = result[result >= start]
    if stop is not None:
        result = result[result <= stop]
    return result


def settled_level(time, value, start, stop):
    """Mean of a waveform over a window that must lie inside it."""
    time, value = _check_waveform(time, value)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"level window {start:.4g} to {stop:.4g} s is outside the waveform")
    grid = np.linspace(start, stop, 64)
    return float(np.mean(np.interp(grid, time, value)))


# Sampled eye, bit alignment, latency, energy

def unit_eyes(samples, bits, units=4, history=7):
    """Eye per unit from summer outputs at its sampling instants.

    samples: dict unit -> list of (bit index, differential voltage); bits: the sent bits.
    Returns per unit the eye (lowest value at a sent 1 less the highest at a sent 0) and the
    number of distinct histories of the given length that it saw.
    """
    result = {}
    for unit in range(units):
        points = samples.get(unit, [])
        high = [v for n, v in points if bits[n] == 1]
        low = [v for n, v in points if bits[n] == 0]
        if not high or not low:
            raise MeasureError(f"unit {unit} saw no 1 or no 0")
        seen = {tuple(bits[n - history + 1:n + 1]) for n, _ in points if n >= history - 1}
        result[unit] = {"eye": min(high) - max(low), "histories": len(seen),
                        "count": len(points)}
    return result


def worst_unit(eyes):
    unit = min(eyes, key=lambda k: eyes[k]["eye"])
    return unit, eyes[unit]["eye"]


def align(received, sent, offsets):
    """Offset (sent index of received bit 0) with the fewest mismatches, and that count.

    Only overlapping bits are compared; an offset leaving under half the stream is skipped.
    """
    best = None
    for offset in offsets:
        pairs = [(r, sent[i + offset]) for i, r in enumerate(received)
                 if 0 <= i + offset < len(sent)]
        if len(pairs) < len(received) // 2:
            continue
        wrong = sum(1 for r, s in pairs if r != s)
        if best is None or wrong < best[1]:
            best = (offset, wrong)
    if best is None:
        raise MeasureError("no offset aligns the received bits with the sent ones")
    return best


def count_errors(received, sent, offset, first, count):
    """Errors over sent bits first .. first+count-1; each must have been received."""
    wrong = 0
    for n in range(first, first + count):
        index = n - offset
        if not 0 <= index < len(received):
            raise MeasureError(f"sent bit {n} was never received (run too short)")
        wrong += received[index] != sent[n]
    return wrong


def crossing_near(time, value, level, direction, expected, window):
    """The crossing of level closest to expected, within +-window/2 of it."""
    found = crossings(time, value, level, direction, start=expected - window / 2,
                      stop=expected + window / 2)
    if found.size == 0:
        raise MeasureError(f"no {direction} crossing of {level:.4g} V near {expected:.4g} s")
    return float(found[np.argmin(np.abs(found - expected))])


def duty(rises, falls, period):
    """Mean high time over the period, from each rising edge to the next falling one."""
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    highs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size and later[0] - rise < period:
            highs.append(later[0] - rise)
    if len(highs) < 2:
        raise MeasureError("too few clock cycles to measure a duty cycle")
    return float(np.mean(highs) / period)


def worst_latency(pairs, ui):
    """Largest capture time less crossing time, in UI, over (capture, crossing) pairs."""
    if not pairs:
        raise MeasureError("no word to measure latency on")
    worst = None
    for capture, crossing in pairs:
        if capture <= crossing:
            raise MeasureError(f"capture at {capture:.4g} s precedes its bit's crossing")
        value = (capture - crossing) / ui
        worst = value if worst is None else max(worst, value)
    return worst


def energy_per_bit(time, power, start, stop, bit_rate):
    """Mean power over a window divided by the bit rate, in joules per bit."""
    time, power = _check_waveform(time, power)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("energy window lies outside the run")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("energy window holds too few points")
    mean = np.trapezoid(power[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return mean / bit_rate
