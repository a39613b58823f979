"""Slice parameters from slice.json, checked key by key."""

import json
import math
from pathlib import Path

import numpy as np

from . import ModelError
from .pda import EdgeResponses

LEVELS = ("low", "mid", "high")
UNITS = 4
CODES = 16
MIN_SPAN_UI = 30


def _get(table, key, where):
    if not isinstance(table, dict):
        raise ModelError(f"{where} is not a table")
    if key not in table:
        raise ModelError(f"{where} has no key {key!r}")
    return table[key]


def _number(table, key, where, low=-math.inf, high=math.inf):
    value = _get(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}.{key} = {value!r} is not a finite number")
    if not low <= value <= high:
        raise ModelError(f"{where}.{key} = {value} lies outside {low} to {high}")
    return float(value)


def _numbers(table, key, where, count=None, low=-math.inf, high=math.inf):
    value = _get(table, key, where)
    if not isinstance(value, list) or (count is not None and len(value) != count):
        raise ModelError(f"{where}.{key} is not a list of {count or 'some'} numbers")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise ModelError(f"{where}.{key} holds {item!r}")
        if not low <= item <= high:
            raise ModelError(f"{where}.{key} holds {item}, outside {low} to {high}")
    return np.array(value, dtype=float)


def _levels(table, key, where, low=-math.inf, high=math.inf):
    value = _get(table, key, where)
    return {name: _number(value, name, f"{where}.{key}", low, high) for name in LEVELS}


class Slice:
    """One corner of the slice: edges, summer, trim, weights, ladder, noise and jitter."""

    def __init__(self, data):
        where = "slice"
        self.data = data
        self.corner = _get(data, "corner", where)
        self.source = _get(data, "source", where)
        if not isinstance(self.corner, str) or not isinstance(self.source, str):
            raise ModelError("corner and source must be names")
        self.vdd = _number(data, "vdd", where, 1.0, 2.5)
        self.vddq = _number(data, "vddq", where, 0.8, 2.0)
        self.ui = _number(data, "ui", where, 1e-11, 1e-8)
        self.phase = _number(data, "phase", where, 0.0, 50 * self.ui)

        # edges
        edges = _get(data, "edges", where)
        step = _number(edges, "step", "edges", 1e-14, self.ui)
        vol = _number(edges, "vol", "edges", 0.0, self.vddq)
        voh = _number(edges, "voh", "edges", 0.0, 1.1 * self.vddq)
        if voh - vol < 0.1 * self.vddq:
            raise ModelError(f"edges swing {voh - vol:.3f} V is too small (VOL {vol}, VOH {voh})")
        rise = _numbers(edges, "rise", "edges", low=-self.vddq, high=2 * self.vddq)
        fall = _numbers(edges, "fall", "edges", low=-self.vddq, high=2 * self.vddq)
        swing = voh - vol
        for name, response in (("rise", rise), ("fall", fall)):
            span = (response.size - 1) * step
            if span < MIN_SPAN_UI * self.ui * (1 - 1e-9):
                raise ModelError(f"edges.{name} spans {span / self.ui:.1f} UI, "
                                 f"less than {MIN_SPAN_UI} UI: truncated record")
            if abs(response[0]) > 0.1 * swing:
                raise ModelError(f"edges.{name} starts at {response[0]:.3f} V, not near zero")
            if abs(response[-1] - swing) > 0.15 * swing:
                raise ModelError(f"edges.{name} ends at {response[-1]:.3f} V, "
                                 f"far from the swing {swing:.3f} V")
        self.edges = EdgeResponses(step, rise, fall, vol, voh)

        # summer
        summer = _get(data, "summer", where)
        self.summer_levels = _levels(summer, "levels_v", "summer", 0.0, self.vddq * 1.1)
        if not self.summer_levels["low"] < self.summer_levels["mid"] < self.summer_levels["high"]:
            raise ModelError("summer.levels_v must rise from low through mid to high")
        self.summer_gain = _levels(summer, "gain", "summer", 0.01, 100.0)
        self.summer_offset_mv = _levels(summer, "offset_mv", "summer", -500.0, 500.0)
        self.summer_tau = _number(summer, "tau_ps", "summer", 0.0, 1000.0) * 1e-12

        # trim, weights, ladder
        trim = _get(data, "trim", where)
        self.trim_lsb_mv = _numbers(trim, "lsb_mv", "trim", UNITS, 0.01, 50.0)
        self.trim_range_mv = _number(trim, "range_mv", "trim", 0.0, 1000.0)
        self.unit_offset_mv = _numbers(trim, "offset_mv", "trim", UNITS, -500.0, 500.0)
        weights = _get(data, "weights", where)
        self.w_pu_mv = _numbers(weights, "pu_mv", "weights", CODES, -100.0, 1000.0)
        self.w_pd_mv = _numbers(weights, "pd_mv", "weights", CODES, -100.0, 1000.0)
        ladder = _get(data, "ladder", where)
        self.tap_base = _number(ladder, "base", "ladder", 0.0, 1.0)
        self.tap_step = _number(ladder, "step", "ladder", 1e-4, 0.1)
        self.tap_offset = int(_number(ladder, "offset", "ladder", 0, 127))
        self.taps = int(_number(ladder, "taps", "ladder", 2, 128))
        if self.tap_base + self.tap_step * (self.taps - 1) > 1.0:
            raise ModelError("ladder taps run above VDDQ")

        # line, pipeline, noise, jitter
        self.line_tau = _number(data, "line_tau_ns", where, 0.0, 1000.0) * 1e-9
        self.pipeline_words = int(_number(data, "pipeline_words", where, 0, 64))
        self.noise = _number(data, "noise_mv_rms", where, 0.0, 100.0) * 1e-3
        self.jitter = _number(data, "jitter_ps_rms", where, 0.0, 100.0) * 1e-12

    @property
    def weight_step(self):
        return self.tap_step * self.vddq

    def tap(self, address):
        if not 0 <= address < self.taps:
            raise ModelError(f"tap {address} is off the string (0 to {self.taps - 1})")
        return self.vddq * (self.tap_base + self.tap_step * address)

    def summer_at(self, table, level):
        """A summer figure at a data level, linear between the three measured levels."""
        points = [self.summer_levels[name] for name in LEVELS]
        return float(np.interp(level, points, [table[name] for name in LEVELS]))


def load(source):
    """A Slice from a path to slice.json or from its parsed dict."""
    if isinstance(source, Slice):
        return source
    if isinstance(source, (str, Path)):
        path = Path(source)
        if not path.is_file():
            raise ModelError(f"no slice file {path}")
        try:
            source = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path} is not JSON: {error}") from error
    if not isinstance(source, dict):
        raise ModelError("a slice is a JSON object")
    return Slice(source)
