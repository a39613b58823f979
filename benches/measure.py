"""Lane measurements: pulse cursors, edge-response eyes, sampled eyes, latency and energy.

Every function raises MeasureError rather than return a default, so a short waveform, a missing
crossing or a garbled input can never turn into a passing figure.
"""

import itertools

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


# Edge responses and the DFE eye

class EdgeResponses:
    """Rising and falling step responses sampled on a fine grid from the bit's start.

    rise[i] is the rise above VOL at i*step after a 0-to-1 transition is launched, fall[i] the
    drop below VOH after a 1-to-0 transition. Responses must reach their settled swing within
    the recorded span; later edges count at full swing.
    """

    def __init__(self, step, rise, fall, vol, voh):
        self.step = float(step)
        self.rise = np.asarray(rise, dtype=float)
        self.fall = np.asarray(fall, dtype=float)
        self.vol = float(vol)
        self.voh = float(voh)
        if self.rise.size < 4 or self.fall.size < 4:
            raise MeasureError("edge responses are too short")
        if not self.voh > self.vol:
            raise MeasureError(f"VOH {self.voh} is not above VOL {self.vol}")

    @property
    def swing(self):
        return self.voh - self.vol

    def _at(self, response, delay):
        if delay < 0:
            return 0.0
        position = delay / self.step
        if position >= response.size - 1:
            return self.swing
        return float(np.interp(position, np.arange(response.size), response))

    def level(self, bits, phase, ui):
        """Received level at the last bit of bits, sampled phase after that bit's launch.

        The bits before the list are taken equal to its first bit.
        """
        value = self.voh if bits[0] else self.vol
        count = len(bits)
        for k in range(1, count):
            delay = (count - 1 - k) * ui + phase
            if bits[k] and not bits[k - 1]:
                value += self._at(self.rise, delay)
            elif bits[k - 1] and not bits[k]:
                value -= self._at(self.fall, delay)
        return value

    def pulse(self, polarity, ui, phase, cursors):
        """Pull-up pulse (one 1 in 0s, less VOL) or pull-down pulse (VOH less one 0 in 1s)."""
        result = []
        for n in range(cursors):
            if polarity == "up":
                bits = [0] * 3 + [1] + [0] * n
                result.append(self.level(bits, phase, ui) - self.vol)
            else:
                bits = [1] * 3 + [0] + [1] * n
                result.append(self.voh - self.level(bits, phase, ui))
        return np.array(result)


def dfe_eyes(edges, ui, phase, depth=10):
    """Worst-case one-tap DFE sub-eyes by exhaustive patterns.

    A bit is sampled phase after its own launch. The patterns hold depth bits up to and
    including the sampled one, and every later bit launched before the sampling instant, so
    precursors count too; bits older than the pattern are taken equal to its first bit.
    Returns, for the bits after a 1 and after a 0, the lowest 1, the highest 0, the eye (lowest
    1 less highest 0) and its centre, the threshold that opens it widest.
    """
    if depth < 3:
        raise MeasureError("pattern depth must be at least 3")
    if phase < 0:
        raise MeasureError("the sampling phase must not precede the bit's launch")
    future = int(np.ceil(phase / ui - 1e-9))
    length = depth + future
    patterns = np.array(list(itertools.product((0, 1), repeat=length)), dtype=np.int8)
    delays = (depth - 1 - np.arange(1, length)) * ui + phase
    rise = np.array([edges._at(edges.rise, d) for d in delays])
    fall = np.array([edges._at(edges.fall, d) for d in delays])
    rising = (patterns[:, 1:] == 1) & (patterns[:, :-1] == 0)
    falling = (patterns[:, 1:] == 0) & (patterns[:, :-1] == 1)
    levels = np.where(patterns[:, 0] == 1, edges.voh, edges.vol)
    levels = levels + rising @ rise - falling @ fall
    current = patterns[:, depth - 1]
    previous = patterns[:, depth - 2]
    result = {}
    for bit, name in ((1, "after1"), (0, "after0")):
        low_one = levels[(previous == bit) & (current == 1)].min()
        high_zero = levels[(previous == bit) & (current == 0)].max()
        result[name] = {
            "low_one": float(low_one),
            "high_zero": float(high_zero),
            "eye": float(low_one - high_zero),
            "centre": float(0.5 * (low_one + high_zero)),
        }
    return result


def best_phase(edges, ui, start, stop, step, depth=10):
    """Phase with the widest smaller sub-eye, searched on a grid from start to stop."""
    if stop <= start or step <= 0:
        raise MeasureError("empty phase search")
    best = None
    for phase in np.arange(start, stop + step / 2, step):
        eyes = dfe_eyes(edges, ui, phase, depth)
        worst = min(eyes["after1"]["eye"], eyes["after0"]["eye"])
        if best is None or worst > best[1]:
            best = (float(phase), worst, eyes)
    return best


# Ladder code arithmetic

TAP_BASE = 0.3525
TAP_STEP = 0.0065
TAP_OFFSET = 15


def tap_voltage(index, vddq):
    if not 0 <= index <= 93:
        raise MeasureError(f"tap {index} is off the string")
    return vddq * (TAP_BASE + TAP_STEP * index)


def codes_from_thresholds(v_mid, after1_centre, after0_centre, vddq):
    """VREF at V_mid, W_PU and W_PD at the sub-eye centres, rounded to ladder steps."""
    step = TAP_STEP * vddq
    vref = int(round((v_mid / vddq - TAP_BASE) / TAP_STEP)) - TAP_OFFSET
    if not 0 <= vref <= 63:
        raise MeasureError(f"V_mid {v_mid:.3f} V is outside the VREF range")
    anchor = tap_voltage(TAP_OFFSET + vref, vddq)
    w_pu = int(round((after1_centre - anchor) / step))
    w_pd = int(round((anchor - after0_centre) / step))
    clipped = not (0 <= w_pu <= 15 and 0 <= w_pd <= 15)
    w_pu = min(max(w_pu, 0), 15)
    w_pd = min(max(w_pd, 0), 15)
    return {"vref": vref, "w_pu": w_pu, "w_pd": w_pd, "clipped": clipped,
            "a_ref": TAP_OFFSET + vref, "a_hi": TAP_OFFSET + vref + w_pu,
            "a_lo": TAP_OFFSET + vref - w_pd}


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
