"""Clock path measurement code: slopes, duty, hops, stage noise and the ck0 grid."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ckpath  # noqa: E402

CASES = ROOT / "tests" / "cases"


def trapezoid(rise, fall, high, period=1e-9, step=1e-12, cycles=8):
    """0 to 1 V clock: rise and fall times, time held high, from t = 0."""
    time = np.arange(0, cycles * period, step)
    phase = time % period
    wave = np.clip(phase / rise, 0, 1)
    falling = phase - (rise + high)
    wave = np.where(falling > 0, np.clip(1 - falling / fall, 0, 1), wave)
    return time, wave


@pytest.mark.parametrize("rise, fall", [(100e-12, 50e-12), (50e-12, 100e-12)])
def test_slope_takes_the_slower_edge(rise, fall):
    time, wave = trapezoid(rise, fall, 400e-12)
    assert ckpath.slope_at_crossings(time, wave) == pytest.approx(1e10, rel=0.02)


def test_duty_known_answer():
    time, wave = trapezoid(10e-12, 10e-12, 390e-12)
    # high from the rising to the falling mid crossing: 5 + 390 + 5 ps of 1 ns
    assert ckpath.duty_of(time, wave, 0.5, 1e-9) == pytest.approx(40.0, abs=0.2)
    assert ckpath.duty_of(time, 1 - wave, 0.5, 1e-9) == pytest.approx(60.0, abs=0.2)


def test_duty_needs_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ckpath.BenchError):
        ckpath.duty_of(time, np.zeros_like(time), 0.5, 1e-9)


def ring(hops, cycles=6, start=1e-9):
    rise = {name: [] for name in ckpath.PHASES}
    t = start
    for _ in range(cycles):
        for name, hop in zip(ckpath.PHASES, hops):
            rise[name].append(t)
            t += hop
    return {name: np.array(times) for name, times in rise.items()}


def test_hops_in_ring_order():
    hops = ckpath.phase_hops(ring([620e-12, 630e-12, 627e-12, 623e-12]))
    assert hops.shape == (5, 4)
    assert np.allclose(hops.mean(axis=0), [620e-12, 630e-12, 627e-12, 623e-12])


def test_hops_refuse_a_broken_order():
    rise = ring([625e-12] * 4)
    rise["ck90"], rise["ck180"] = rise["ck180"], rise["ck90"]
    with pytest.raises(ckpath.BenchError):
        ckpath.phase_hops(rise)


def test_stage_noise_sums_leaves_only():
    entries = ckpath.noise_entries(CASES / "ckpath_noise.txt")
    assert ckpath.stage_noise(entries, ["xbuf.xi1np.", "xbuf.xi1pp."]) == pytest.approx(1.3e-3)
    assert ckpath.stage_noise(entries, ["xbuf.xrbp."]) == pytest.approx(2.0e-3)
    with pytest.raises(ckpath.BenchError):
        ckpath.stage_noise(entries, ["xdiv.xa1pd."])


def test_noise_summary_missing_or_empty():
    with pytest.raises(ckpath.BenchError):
        ckpath.noise_entries(CASES / "no_such_noise.txt")
    with pytest.raises(ckpath.BenchError):
        ckpath.noise_entries(CASES / "ckpath_noise_empty.txt")


def test_ck0_grid_in_the_lane_frame():
    time = np.arange(0, 20e-9, 1e-12)
    ck0 = np.where(((time - 1e-9) % 2.5e-9) < 1.25e-9, 1.8, 0.0)
    ck0[time < 1e-9] = 0.0
    rises = ckpath.ck0_grid(time, ck0, 1.8, 10e-9, 7e-9)
    assert rises == pytest.approx([1.0e-9, 3.5e-9, 6.0e-9], abs=2e-12)


def test_ck0_grid_refuses_a_clock_off_period():
    time = np.arange(0, 20e-9, 1e-12)
    ck0 = np.where((time % 2.0e-9) < 1.0e-9, 1.8, 0.0)
    with pytest.raises(ckpath.BenchError):
        ckpath.ck0_grid(time, ck0, 1.8, 10e-9, 6e-9)


def test_unit_state_follows_the_clock_levels():
    state = {"xrx.ck0": 1.8, "xrx.ck90": 1.8, "xrx.ck180": 0.0, "xrx.ck270": 0.0,
             "xrx.v_ref": 0.94, "xrx.v_lo": 0.89}
    nodes = ckpath.unit_state(state, 1.8)
    # units 0 and 1 have decided, so muxes 1 and 2 sit on v_lo
    assert nodes["xrx.outn0"] == 0.0 and nodes["xrx.outp0"] == 1.8
    assert nodes["xrx.xu1.vth"] == 0.89 and nodes["xrx.xu2.vth"] == 0.89
    # units 2 and 3 are in reset, so muxes 3 and 0 hold v_ref
    assert nodes["xrx.outp2"] == nodes["xrx.outn2"] == 1.8
    assert nodes["xrx.xu3.vth"] == 0.94 and nodes["xrx.xu0.vth"] == 0.94


def test_running_state_refuses_a_clock_state_of_another_instant(tmp_path):
    clock = {"ic": {}, "ck0_rises_s": [0.4e-9], "capture_s": 100e-9, "period_s": 1.25e-9}
    codes = {"a_ref": 53, "a_hi": 60, "a_lo": 46}
    with pytest.raises(ckpath.BenchError, match="another instant"):
        ckpath.running_state("header", "netlist", tmp_path, 1.8, 1.35, codes, clock=clock)
    clock["capture_s"] = ckpath.CAPTURE
    with pytest.raises(ckpath.BenchError, match="another instant"):
        ckpath.running_state("header", "netlist", tmp_path, 1.8, 1.35, codes, period=1e-9,
                             clock=clock)


def test_clock_deck_takes_its_step(tmp_path):
    ckpath.write_deck(tmp_path, "header", "netlist", 0.15, 200e-9, 145e-9)
    lines = (tmp_path / "tb_ckpath.sp").read_text().splitlines()
    assert ".tran 1p {tstop} {tsave} 12.5p" in lines
    ckpath.write_deck(tmp_path, "header", "netlist", 0.15, 200e-9, 145e-9, max_step=6.25e-12)
    assert ".tran 1p {tstop} {tsave} 6.25p" in (tmp_path / "tb_ckpath.sp").read_text()
