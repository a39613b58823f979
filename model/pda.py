"""Double-edge peak distortion from the rising and falling edge responses."""

import math

import numpy as np

from . import ModelError


class EdgeResponses:
    """Edge responses at the pad on a grid of `step` seconds from each edge's launch.

    rise[i] is the rise above VOL at i*step after a 0-to-1 launch and fall[i] the drop below
    VOH after a 1-to-0 launch. Past the end of the record an edge counts at full swing.
    """

    def __init__(self, step, rise, fall, vol, voh):
        self.step = float(step)
        self.rise = np.asarray(rise, dtype=float)
        self.fall = np.asarray(fall, dtype=float)
        self.vol = float(vol)
        self.voh = float(voh)
        if not self.step > 0:
            raise ModelError(f"edge step {self.step} is not positive")
        for name, response in (("rise", self.rise), ("fall", self.fall)):
            if response.ndim != 1 or response.size < 4:
                raise ModelError(f"{name} response is too short")
            if not np.all(np.isfinite(response)):
                raise ModelError(f"{name} response holds a non-finite value")
        if not self.voh > self.vol:
            raise ModelError(f"VOH {self.voh} is not above VOL {self.vol}")

    @property
    def swing(self):
        return self.voh - self.vol

    @property
    def span(self):
        """Delay beyond which both edges count at full swing."""
        return (max(self.rise.size, self.fall.size) - 1) * self.step

    def response(self, rising, delays):
        """Rise (or fall) at each delay: zero before launch, full swing after the record."""
        samples = self.rise if rising else self.fall
        delays = np.asarray(delays, dtype=float)
        position = delays / self.step
        value = np.interp(position, np.arange(samples.size), samples)
        value = np.where(position >= samples.size - 1, self.swing, value)
        return np.where(delays < 0, 0.0, value)

    def level(self, bits, phase, ui, index=-1):
        """Pad level phase after the launch of bits[index].

        Every bit of the list launched by then counts. Bits before the list equal its first
        bit and the line holds its last bit after it.
        """
        bits = np.asarray(bits, dtype=int)
        if bits.size == 0:
            raise ModelError("no bits")
        sampled = index % bits.size
        delays = (sampled - np.arange(1, bits.size)) * ui + phase
        rising = (bits[1:] == 1) & (bits[:-1] == 0)
        falling = (bits[1:] == 0) & (bits[:-1] == 1)
        value = self.voh if bits[0] else self.vol
        value += np.sum(self.response(True, delays[rising]))
        value -= np.sum(self.response(False, delays[falling]))
        return float(value)

    def pulse(self, polarity, ui, phase, cursors):
        """Cursors 0.. of the pull-up pulse p_PU (one 1 in 0s, less VOL) or the pull-down
        pulse p_PD (VOH less one 0 in 1s), the pulse bit sampled phase after its launch."""
        delays = phase + np.arange(cursors) * ui
        if polarity == "up":
            return self.response(True, delays) - self.response(False, delays - ui)
        if polarity == "down":
            return self.response(False, delays) - self.response(True, delays - ui)
        raise ModelError(f"unknown pulse polarity {polarity}")


def _window(edges, ui, phase):
    """Delays of the transitions that can move bit n's level, oldest first.

    Bit n + j (j from -older to later) is launched (n + j) UI after bit n, so its edge has
    delay phase - j*ui at bit n's sampling instant. Edges older than the record count at full
    swing, so the level depends only on the newest bit before the window.
    """
    if phase < 0:
        raise ModelError("the sampling phase must not precede the bit's launch")
    later = int(np.floor(phase / ui + 1e-9))
    older = max(int(np.ceil((edges.span - phase) / ui)) + 1, 2)
    offsets = np.arange(-older, later + 1)
    return offsets, phase - offsets * ui


def _edge_costs(edges, delays):
    """Level change of a transition (previous bit, bit) at each delay: [k, previous, bit]."""
    costs = np.zeros((delays.size, 2, 2))
    costs[:, 0, 1] = edges.response(True, delays)
    costs[:, 1, 0] = -edges.response(False, delays)
    return costs


def _lowest(base, costs, fixed):
    """Lowest level over every bit stream, the bits at the positions in fixed held.

    A dynamic programme over the previous bit: best[b] is the lowest partial level of a
    stream whose newest bit so far is b.
    """
    best = base.copy()
    if 0 in fixed:
        best[1 - fixed[0]] = np.inf
    for k in range(1, costs.shape[0]):
        best = np.min(best[:, None] + costs[k], axis=0)
        if k in fixed:
            best[1 - fixed[k]] = np.inf
    return float(np.min(best))


def worst_eyes(edges, ui, phase):
    """Worst one-tap DFE sub-eyes after a 1 and after a 0, exact over the recorded tail.

    Each sub-eye holds the lowest 1, the highest 0, the eye (their difference) and its centre,
    the threshold that opens it widest. Bits launched before the sampling instant count as
    pre-cursors.
    """
    offsets, delays = _window(edges, ui, phase)
    costs = _edge_costs(edges, delays)
    base = np.array([edges.vol, edges.voh])
    sampled = int(np.nonzero(offsets == 0)[0][0])
    result = {}
    for previous, name in ((1, "after1"), (0, "after0")):
        low_one = _lowest(base, costs, {sampled - 1: previous, sampled: 1})
        high_zero = -_lowest(-base, -costs, {sampled - 1: previous, sampled: 0})
        result[name] = {"low_one": low_one, "high_zero": high_zero,
                        "eye": low_one - high_zero, "centre": 0.5 * (low_one + high_zero)}
    return result


def run_levels(edges, ui, phase, run):
    """Highest 0 after run or more 0s and lowest 1 after run or more 1s over every bit
    stream, exact over the recorded tail: (high zero, low one).

    Bits older than the window do not move the level, so a run longer than the window holds
    every older bit of it.
    """
    if run < 0:
        raise ModelError(f"a run of {run} bits")
    offsets, delays = _window(edges, ui, phase)
    costs = _edge_costs(edges, delays)
    base = np.array([edges.vol, edges.voh])
    sampled = int(np.nonzero(offsets == 0)[0][0])
    held = range(max(sampled - run, 0), sampled + 1)
    high_zero = -_lowest(-base, -costs, {k: 0 for k in held})
    low_one = _lowest(base, costs, {k: 1 for k in held})
    return high_zero, low_one


def pattern_levels(edges, bits, ui, phase):
    """Level of every bit of a periodic stream sampled phase after its launch.

    The stream is taken as repeated before and after itself, so bit 0 sees the last bits of
    the pattern as its history and later bits as pre-cursors.
    """
    bits = np.asarray(bits, dtype=int)
    if bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
        raise ModelError("a pattern needs at least two bits of 0 or 1")
    offsets, delays = _window(edges, ui, phase)
    rise = edges.response(True, delays)
    fall = edges.response(False, delays)
    index = np.arange(bits.size)[:, None] + offsets[None, :]
    stream = bits[index % bits.size]
    before = bits[(index - 1) % bits.size]
    levels = np.where(stream[:, 0] == 1, edges.voh, edges.vol)
    rising = (stream == 1) & (before == 0)
    falling = (stream == 0) & (before == 1)
    rising[:, 0] = falling[:, 0] = False
    return levels + rising @ rise - falling @ fall


def best_phase(edges, ui, start, stop, step):
    """Phase with the widest smaller sub-eye on a grid from start to stop: (phase, eye, eyes)."""
    if stop < start or step <= 0:
        raise ModelError("empty phase search")
    best = None
    for phase in np.arange(start, stop + step / 2, step):
        eyes = worst_eyes(edges, ui, phase)
        worst = min(eyes["after1"]["eye"], eyes["after0"]["eye"])
        if best is None or worst > best[1]:
            best = (float(phase), worst, eyes)
    return best


def single_pole(edges, tau):
    """Edge responses after a single pole of time constant tau.

    The recursion is exact for a response that is linear between its samples.
    """
    if tau < 0:
        raise ModelError(f"negative time constant {tau}")
    if tau == 0:
        return edges
    decay = math.exp(-edges.step / tau)
    lag = tau / edges.step * (1 - decay)

    def filtered(samples):
        output = [0.0] * len(samples)
        for i in range(1, len(samples)):
            output[i] = (decay * output[i - 1] + (1 - lag) * samples[i]
                         + (lag - decay) * samples[i - 1])
        return output

    return EdgeResponses(edges.step, filtered(edges.rise.tolist()),
                         filtered(edges.fall.tolist()), edges.vol, edges.voh)
