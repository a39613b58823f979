"""Clocked pulse deck: the pad's arrival, the data launch against the clock, the clock's
continuity and where the samplers fired."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import pulses  # noqa: E402
from setup import BenchError  # noqa: E402

UI = pulses.UI


class FakeSetup:
    corner = "tt"
    vdd = 1.8
    vddq = 1.35

    def includes(self, parts=None):
        return ".include header.spice"


def pad_run(rise_delay, fall_delay, low=0.54, high=1.30, edge=200e-12, step=1e-12):
    """Pad of the arrival deck: linear edges whose mid crossings lie the given delays after
    the launches of its rise and its fall."""
    bits = pulses.ARRIVAL_BITS
    rise_at = pulses.launch(bits.index(1))
    fall_at = pulses.launch(len(bits) - bits[::-1].index(1))
    time = np.arange(0, pulses.launch(len(bits)) + 1e-9, step)
    up = np.clip((time - (rise_at + rise_delay - edge / 2)) / edge, 0, 1)
    down = np.clip((time - (fall_at + fall_delay - edge / 2)) / edge, 0, 1)
    return {"time": time, "v(pad)": low + (high - low) * (up - down)}


# arrival at the pad

def test_arrival_known_answer():
    assert pulses.arrival(pad_run(1.70e-9, 1.70e-9)) == pytest.approx(1.70e-9, abs=1e-12)


@pytest.mark.parametrize("rise, fall", [(1.66e-9, 1.74e-9), (1.74e-9, 1.66e-9)])
def test_arrival_is_the_mean_of_both_edges(rise, fall):
    assert pulses.arrival(pad_run(rise, fall)) == pytest.approx(1.70e-9, abs=1e-12)


def test_arrival_of_a_dead_or_missing_pad_fails():
    run = pad_run(1.7e-9, 1.7e-9)
    with pytest.raises(BenchError):
        pulses.arrival({"time": run["time"], "v(pad)": np.full_like(run["time"], 0.9)})
    with pytest.raises(BenchError):
        pulses.arrival({"time": run["time"]})
    with pytest.raises(BenchError):
        pulses.arrival({"time": run["time"][:1000], "v(pad)": run["v(pad)"][:1000]})


# data launch against the running clock

@pytest.mark.parametrize("first_rise", [0.4164e-9, 1.05e-9])
def test_clock_rises_the_set_time_after_the_arrival(first_rise):
    state = {"ck0_rises_s": [first_rise, first_rise + 2 * 1.25e-9]}
    arrival = 1.668e-9
    lead = pulses.data_lead(state, arrival)
    assert pulses.LEAD <= lead < pulses.LEAD + UI
    fired = (first_rise - lead - arrival - pulses.SAMPLE_AFTER_ARRIVAL) % UI
    assert min(fired, UI - fired) == pytest.approx(0.0, abs=1e-15)


def test_data_lead_without_state_or_edges():
    assert pulses.data_lead(None, 1.7e-9) == pulses.LEAD
    with pytest.raises(BenchError):
        pulses.data_lead({"ck0_rises_s": []}, 1.7e-9)


def test_clocked_deck_starts_from_the_state():
    state = {"ic": {"ckp": 1.25, "ckn": 0.95, "xrx.ck0": 1.8, "xrx.ck90": 1.8,
                    "xrx.ck180": 0.0, "xrx.ck270": 0.0, "xrx.nbias": 0.6},
             "ck0_rises_s": [0.4e-9, 2.9e-9]}
    deck = pulses.pulse_deck(FakeSetup(), UI, state, 1.668e-9)
    lines = deck.splitlines()
    assert ".ic v(xrx.ck0)=1.8" in lines and ".ic v(ckp)=1.25" in lines
    # units 0 and 1 have decided, units 2 and 3 are in reset
    assert ".ic v(xrx.outn0)=0" in lines and ".ic v(xrx.outn2)=1.8" in lines
    assert any(line.startswith("xtx din txdie vddq_tx vss pod_tx ") for line in lines)
    assert any(line.startswith("xu1 pad v_ref v_hi v_lo outp0 outn0 ck90 ") for line in lines)
    points = next(line for line in lines if line.startswith("Vdata"))
    first = float(points[points.index("(") + 1:].split()[2])
    assert first == pytest.approx(pulses.data_lead(state, 1.668e-9) + 32 * UI, abs=1e-15)
    assert ".ic" not in pulses.pulse_deck(FakeSetup())


# continuity of the clock

def square(edges_at, stop, step=1e-12, width=1.25e-9):
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    for start in edges_at:
        wave[(time >= start) & (time < start + width)] = 1.8
    return time, wave


def test_clock_slip_known_answer():
    planned = np.arange(0.4e-9, 20e-9, 2.5e-9)
    time, ck0 = square(planned + 7e-12, 21e-9)
    assert pulses.clock_slip(time, ck0, planned, 1.8) == pytest.approx(7e-12, abs=1.5e-12)
    time, ck0 = square(planned - 12e-12, 21e-9)
    assert pulses.clock_slip(time, ck0, planned, 1.8) == pytest.approx(12e-12, abs=1.5e-12)


def test_a_stopped_clock_fails():
    planned = np.arange(0.4e-9, 20e-9, 2.5e-9)
    time = np.arange(0, 21e-9, 1e-12)
    with pytest.raises(BenchError):
        pulses.clock_slip(time, np.zeros_like(time), planned, 1.8)


# where the samplers fired against the lane's sampling instant

@pytest.mark.parametrize("lag, expected", [(61e-12, 1e-12), (0.0, -60e-12), (400e-12, -285e-12)])
def test_kick_offset_wraps_into_half_a_ui(lag, expected):
    pulsed = {"phase": 1832.5e-12, "kick_s": (1832.5e-12 + 60e-12) % UI}
    assert blocks.kick_offset(pulsed, lag) == pytest.approx(expected, abs=1e-15)
