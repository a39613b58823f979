"""Behavioural receiver that closes the training loops around the logic in cocotb."""

import bisect
import math

import numpy as np

from . import ModelError
from .pda import pattern_levels
from .slice import LEVELS, UNITS, load

WORD_BITS = 8
WORD_NS = 5.0
VREF_RESET = 38
TRIM_MID = 32
JITTER_PROBE = 5e-12


class Line:
    """A threshold line that settles to each new tap exponentially with time constant tau."""

    def __init__(self, tau_ns):
        self.tau_ns = tau_ns
        self.starts = []
        self.segments = []

    def at(self, t_ns):
        if not self.segments:
            raise ModelError("threshold line read before any code was written")
        index = max(bisect.bisect_right(self.starts, t_ns) - 1, 0)
        start, initial, target = self.segments[index]
        if t_ns < start:
            return initial
        if self.tau_ns == 0:
            return target
        return target + (initial - target) * math.exp(-(t_ns - start) / self.tau_ns)

    def write(self, t_ns, target):
        if not self.segments:
            self.starts.append(t_ns)
            self.segments.append((t_ns, target, target))
            return
        if target == self.segments[-1][2]:
            return
        present = self.at(t_ns)
        self.starts.append(t_ns)
        self.segments.append((t_ns, present, target))


class Receiver:
    """Four DFE units deciding a periodic bit stream against the ladder's threshold lines.

    Unit k decides bits k, k+4, ... and its decision picks the next unit's threshold, V_HI
    after a 1 and V_LO after a 0. A decision is 1 when the data less the threshold, plus the
    unit's input-referred offset and trim, plus noise, is positive. With cal_en the data is
    tied to the threshold, so the bit is the sign of the trimmed offset alone.
    """

    def __init__(self, slice, bits, seed=1, offsets_mv=None):
        self.slice = load(slice)
        s = self.slice
        levels = pattern_levels(s.edges, bits, s.ui, s.phase)
        early = max(s.phase - JITTER_PROBE, 0.0)
        later = pattern_levels(s.edges, bits, s.ui, s.phase + JITTER_PROBE)
        earlier = pattern_levels(s.edges, bits, s.ui, early)
        slopes = (later - earlier) / (s.phase + JITTER_PROBE - early)
        self.levels, self.slopes = levels.tolist(), slopes.tolist()
        if offsets_mv is None:
            offsets_mv = s.unit_offset_mv
        if len(offsets_mv) != UNITS:
            raise ModelError(f"offsets_mv needs {UNITS} values")
        self.offsets = [float(v) * 1e-3 for v in offsets_mv]
        calibration = s.summer_at(s.summer_offset_mv, s.tap(s.tap_offset + VREF_RESET))
        self.drift_table = ([s.summer_levels[name] for name in LEVELS],
                            [(s.summer_offset_mv[name] - calibration) * 1e-3 for name in LEVELS])
        self.trim_lsb = [float(v) * 1e-3 for v in s.trim_lsb_mv]
        self.pu_errors = self.weight_errors(s.w_pu_mv)
        self.pd_errors = self.weight_errors(s.w_pd_mv)
        self.rng = np.random.default_rng(seed)
        self.lines = {name: Line(s.line_tau * 1e9) for name in ("hi", "lo")}
        self.write_times = []
        self.settings = []
        self.position = 0
        self.previous = 0

    # codes from the logic

    def set_codes(self, a_ref, a_hi, a_lo, trims, cal_en, t_ns):
        addresses = [int(a) for a in (a_ref, a_hi, a_lo)]
        trims = [int(t) for t in trims]
        if len(trims) != UNITS or not all(0 <= t <= 63 for t in trims):
            raise ModelError(f"trims {trims} are not four 6-bit codes")
        if self.write_times and t_ns < self.write_times[-1]:
            raise ModelError(f"code write at {t_ns} ns precedes the last one")
        # V_REF only feeds a mux in reset, so only V_HI and V_LO reach a decision
        targets = [self.slice.tap(a) for a in addresses]
        self.lines["hi"].write(float(t_ns), targets[1])
        self.lines["lo"].write(float(t_ns), targets[2])
        self.write_times.append(float(t_ns))
        self.settings.append((addresses, trims, bool(cal_en)))

    def setting_at(self, t_ns):
        if not self.settings:
            raise ModelError("word requested before any code was written")
        index = max(bisect.bisect_right(self.write_times, t_ns) - 1, 0)
        return self.settings[index]

    # thresholds and offsets

    def weight_errors(self, table_mv):
        """Measured weight less the ladder's own steps, per code (V)."""
        return [float(w) * 1e-3 - code * self.slice.weight_step for code, w in enumerate(table_mv)]

    @staticmethod
    def weight_error(errors, code):
        """A tap pair outside the table takes the error of the nearest code."""
        return errors[min(max(code, 0), len(errors) - 1)]

    def threshold(self, addresses, previous, t_ns):
        """V_HI after a 1 and V_LO after a 0, each with its weight table's error."""
        a_ref, a_hi, a_lo = addresses
        if previous:
            return self.lines["hi"].at(t_ns) + self.weight_error(self.pu_errors, a_hi - a_ref)
        return self.lines["lo"].at(t_ns) - self.weight_error(self.pd_errors, a_ref - a_lo)

    def drift(self, level):
        """Summer offset at a level less its offset at the calibration level (V)."""
        points, values = self.drift_table
        if level <= points[0]:
            return values[0]
        for k in range(1, len(points)):
            if level <= points[k]:
                share = (level - points[k - 1]) / (points[k] - points[k - 1])
                return values[k - 1] + share * (values[k] - values[k - 1])
        return values[-1]

    def offset(self, unit, trim, level):
        """Input-referred offset of a unit at a data level with its trim code applied."""
        return self.offsets[unit] + self.drift(level) + (trim - TRIM_MID) * self.trim_lsb[unit]

    # received words

    def word(self, t_ns):
        """The next eight decisions as word[7:0], earliest bit in bit 0.

        The word leaving the deserialiser at t_ns was decided pipeline_words words earlier,
        against the codes and line voltages of that instant.
        """
        s = self.slice
        ui_ns = s.ui * 1e9
        start = t_ns - (s.pipeline_words + 1) * WORD_NS
        noise = (self.rng.standard_normal(WORD_BITS) * s.noise).tolist()
        jitter = (self.rng.standard_normal(WORD_BITS) * s.jitter).tolist()
        result = 0
        for i in range(WORD_BITS):
            t_bit = start + i * ui_ns
            addresses, trims, cal_en = self.setting_at(t_bit)
            threshold = self.threshold(addresses, self.previous, t_bit)
            unit = (self.position + i) % UNITS
            if cal_en:
                data = threshold
            else:
                n = (self.position + i) % len(self.levels)
                data = self.levels[n] + self.slopes[n] * jitter[i]
            offset = self.offset(unit, trims[unit], threshold)
            decision = int(data - threshold + offset + noise[i] > 0)
            result |= decision << i
            self.previous = decision
        self.position += WORD_BITS
        return result
