"""Error-rate estimate from the worst-case distance with Gaussian noise and jitter.

The distance is the peak-distortion worst case, so the rate is an upper estimate. Noise is
input-referred and jitter moves the sampling instant, and the estimate states both.
"""

import math
from functools import lru_cache

import numpy as np
from scipy.special import erfcinv, log_ndtr, logsumexp

from . import ModelError
from .eye import thresholds
from .sampler import decision_view, distance, levels
from .train_target import optimum

TARGET = 1e-12
JITTER_SPAN = 10.0
JITTER_POINTS = 401


def q_inverse(rate):
    return math.sqrt(2) * float(erfcinv(2 * rate))


def log10_rate(distances, sigma_noise):
    """log10 of the rate at each distance (V) with noise only, exact far below 1e-300."""
    if not sigma_noise > 0:
        raise ModelError("the noise sigma must be positive")
    return log_ndtr(-np.asarray(distances, dtype=float) / sigma_noise) / math.log(10)


def with_jitter(phases, distances, sigma_noise, sigma_jitter, where=None):
    """log10 of the rate at each phase of the grid (or at the phases picked by where), the
    noise-only rate averaged over Gaussian jitter.

    Instants beyond the grid take its end distance, so the grid must reach into the closed
    eye on both sides.
    """
    phases = np.asarray(phases, dtype=float)
    distances = np.asarray(distances, dtype=float)
    if phases.size < 3 or phases.shape != distances.shape or np.any(np.diff(phases) <= 0):
        raise ModelError("the phase grid is too short or not rising")
    at = phases if where is None else phases[where]
    if sigma_jitter == 0:
        return log10_rate(distances if where is None else distances[where], sigma_noise)
    offsets = np.linspace(-JITTER_SPAN, JITTER_SPAN, JITTER_POINTS)
    weights = -0.5 * offsets ** 2
    weights -= logsumexp(weights)
    shifted = at[:, None] + offsets[None, :] * sigma_jitter
    near = np.interp(shifted, phases, distances)
    logs = log10_rate(near, sigma_noise) * math.log(10) + weights[None, :]
    return logsumexp(logs, axis=1) / math.log(10)


def jitter_opening(phases, distances, sigma_noise, sigma_jitter, target=TARGET):
    """opening(phases, with_jitter(...)), the jittered rate worked out only where it can
    place an edge.

    Jitter averages the noise-only rate over JITTER_SPAN sigmas. A phase whose noise-only
    rate is open (or closed) over that span and one more grid step on each side is open (or
    closed) with jitter too, and so are its neighbours, so neither it nor a neighbour is an
    edge. Where the rate has one open region the result is the same.
    """
    phases = np.asarray(phases, dtype=float)
    plain = with_jitter(phases, distances, sigma_noise, 0.0)
    if sigma_jitter == 0:
        return opening(phases, plain, target)
    reach = JITTER_SPAN * sigma_jitter
    closed = np.concatenate(([0], np.cumsum(plain > math.log10(target))))
    first = np.clip(np.searchsorted(phases, phases - reach, "right") - 2, 0, phases.size - 1)
    last = np.clip(np.searchsorted(phases, phases + reach, "left") + 1, 0, phases.size - 1)
    count = closed[last + 1] - closed[first]
    mixed = (count > 0) & (count < last + 1 - first)
    logs = plain.copy()
    if mixed.any():
        logs[mixed] = with_jitter(phases, distances, sigma_noise, sigma_jitter, mixed)
    return opening(phases, logs, target)


def opening(phases, logs, target=TARGET):
    """Width of the phase range around the lowest rate where the rate is at most target.

    The rates come as log10, and the edges are interpolated in them. A range that reaches
    the grid's end fails, because the grid did not cover the closed eye.
    """
    logs = np.asarray(logs, dtype=float)
    best = int(np.argmin(logs))
    limit = math.log10(target)
    if logs[best] > limit:
        return 0.0

    def edge(direction):
        k = best
        while 0 <= k + direction < logs.size and logs[k + direction] <= limit:
            k += direction
        if not 0 <= k + direction < logs.size:
            raise ModelError("the bathtub does not close inside the phase grid")
        outer = k + direction
        share = (limit - logs[k]) / (logs[outer] - logs[k])
        return phases[k] + share * (phases[outer] - phases[k])

    return float(edge(1) - edge(-1))


@lru_cache(maxsize=16)
def phase_levels(slice, span_ui=2.0, step=2.5e-12):
    """Worst levels at the sampler on a phase grid around its decision instant."""
    edges, centre = decision_view(slice)
    half = span_ui / 2 * slice.ui
    phases = np.arange(centre - half, centre + half + step / 2, step)
    phases = phases[phases >= 0]
    table = [levels(edges, slice.ui, p) for p in phases]
    return phases, {key: np.array([row[key] for row in table]) for key in table[0]}


def bathtub(slice, after1, after0):
    """Phases, distances (V) and log10 rates at the sampler around its decision instant for
    T1 and T0."""
    phases, worst = phase_levels(slice)
    distances = distance(worst, after1, after0)
    return phases, distances, with_jitter(phases, distances, slice.noise, slice.jitter)


def estimate(slice, bits=None):
    """Rate at the sampler at the slice's phase with the optimum codes (VREF at the trained
    anchor on the training pattern unless bits are given), and the sigmas it assumes."""
    codes = optimum(slice, bits)
    after1, after0 = thresholds(slice, codes)
    phases, distances, logs = bathtub(slice, after1, after0)
    centre = decision_view(slice)[1]
    here = int(np.argmin(np.abs(phases - centre)))
    return {"ber_log10": float(logs[here]), "distance_v": float(distances[here]),
            "sigma_noise_v": slice.noise, "sigma_jitter_s": slice.jitter,
            "timing_margin_s": opening(phases, logs), "codes": codes}
