import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import measure  # noqa: E402

UI = lane.UI
LADDER = {"base": 0.3525, "step": 0.0065, "offset": 15, "taps": 94}


# data launch against the clock

def test_launch_delay_puts_edges_at_the_lag():
    rises = [3.1e-9, 5.6e-9]
    lag = 1.9e-9
    delay = lane.launch_delay(rises, lag, start=0.0)
    assert 0.0 <= delay < UI
    # some bit's launch plus the lag lands on the ck0 edge
    assert ((rises[0] - lag - delay) / UI) == pytest.approx(round((rises[0] - lag - delay) / UI))
    assert delay == pytest.approx((3.1e-9 - 1.9e-9) % UI)


def test_launch_delay_respects_start():
    delay = lane.launch_delay([1.0e-9], 0.2e-9, start=30e-9)
    assert 30e-9 <= delay < 30e-9 + UI
    cycles = (delay - (1.0e-9 - 0.2e-9)) / UI
    assert cycles == pytest.approx(round(cycles), abs=1e-9)


def test_launch_delay_needs_an_edge():
    with pytest.raises(lane.LaneError):
        lane.launch_delay([], 1e-9)


# sampling phase error

def test_phase_error_known_offsets():
    zero = 1e-9
    instants = zero + np.arange(30) * UI
    instants[12] += 7e-12
    instants[20] -= 11e-12
    assert lane.phase_error(instants, zero, 10, 16) == pytest.approx(11e-12)
    # the late edge alone once the early one is outside the compared bits
    assert lane.phase_error(instants, zero, 10, 8) == pytest.approx(7e-12)


def test_phase_error_ignores_start_up():
    zero = 0.0
    instants = np.arange(40) * UI
    instants[2] += 200e-12
    assert lane.phase_error(instants, zero, 10, 20) == pytest.approx(0.0, abs=1e-18)


def test_phase_error_without_compared_edges_fails():
    with pytest.raises(measure.MeasureError):
        lane.phase_error(np.arange(5) * UI, 0.0, 10, 20)


# threshold lines

def test_line_disturbance_both_signs():
    tap = 0.945
    high = lane.line_disturbance([0.945, 0.947, 0.944], tap)
    low = lane.line_disturbance([0.945, 0.943, 0.946], tap)
    assert high[0] == pytest.approx(0.002)
    assert low[0] == pytest.approx(0.002)
    assert high[1] == pytest.approx(0.003)
    assert lane.line_disturbance([0.944, 0.947], tap)[0] == pytest.approx(0.002)
    assert lane.line_disturbance([0.947, 0.944], tap)[0] == pytest.approx(0.002)


def test_line_disturbance_counts_static_error():
    worst, spread = lane.line_disturbance([0.955] * 4, 0.945)
    assert worst == pytest.approx(0.010)
    assert spread == pytest.approx(0.0)


def test_line_disturbance_empty_fails():
    with pytest.raises(measure.MeasureError):
        lane.line_disturbance([], 0.9)


def test_tap_voltage():
    assert lane.tap_voltage(LADDER, 1.35, 53) == pytest.approx(1.35 * (0.3525 + 0.0065 * 53))


# phase hops

def test_hop_means_unequal():
    base = np.arange(10) * 4 * UI
    edges = {"ck0": base, "ck90": base + 600e-12, "ck180": base + 1250e-12,
             "ck270": base + 1900e-12}
    hops = lane.hop_means(edges)
    assert hops == pytest.approx([600e-12, 650e-12, 650e-12, 600e-12])


def test_hop_means_short_fails():
    edges = {name: np.array([1e-9]) for name in lane.PHASES}
    with pytest.raises(measure.MeasureError):
        lane.hop_means(edges)


# codes from the sequencer

def test_lane_codes_addresses():
    codes = lane.lane_codes({"vref": 38, "w_pu": 8, "w_pd": 6, "trims": [30, 31, 32, 33]},
                            LADDER)
    assert (codes["a_ref"], codes["a_hi"], codes["a_lo"]) == (53, 61, 47)
    swapped = lane.lane_codes({"vref": 38, "w_pu": 6, "w_pd": 8, "trims": [32] * 4}, LADDER)
    assert (swapped["a_hi"], swapped["a_lo"]) == (59, 45)


@pytest.mark.parametrize("trained", [
    {"vref": 38, "w_pu": 8, "w_pd": 6},
    {"vref": 64, "w_pu": 8, "w_pd": 6, "trims": [32] * 4},
    {"vref": 38, "w_pu": 16, "w_pd": 6, "trims": [32] * 4},
    {"vref": 38, "w_pu": 8, "w_pd": 6, "trims": [32] * 3},
    {"vref": 38, "w_pu": 8, "w_pd": 6, "trims": [32, 32, 64, 32]},
])
def test_lane_codes_garbled_fails(trained):
    with pytest.raises(lane.LaneError):
        lane.lane_codes(trained, LADDER)


# model against transistors

def test_model_eye_error_worst_unit():
    eyes = {0: {"eye": 0.200}, 1: {"eye": 0.100}, 2: {"eye": 0.200}, 3: {"eye": 0.200}}
    worst, each = lane.model_eye_error([210.0, 130.0, 190.0, 200.0], eyes)
    assert worst == pytest.approx(30.0)
    assert each == pytest.approx([5.0, 30.0, 5.0, 0.0])
    worst, _ = lane.model_eye_error([200.0, 70.0, 200.0, 200.0], eyes)
    assert worst == pytest.approx(30.0)


def test_model_eye_error_closed_eye_fails():
    eyes = {0: {"eye": -0.01}}
    with pytest.raises(lane.LaneError):
        lane.model_eye_error([50.0], eyes)


def test_model_eye_error_unit_count_fails():
    with pytest.raises(lane.LaneError):
        lane.model_eye_error([50.0, 60.0], {0: {"eye": 0.05}})


# channel delay from the edge responses

def test_edge_crossing_interpolates():
    edges = {"step": 5e-12, "rise": [0.0, 0.1, 0.3, 0.5, 0.7], "fall": [0.0, 0.2, 0.4, 0.6, 0.8]}
    assert lane.edge_crossing(edges, 0.2, "rise") == pytest.approx(7.5e-12)
    assert lane.edge_crossing(edges, 0.2, "fall") == pytest.approx(5e-12)


def test_edge_crossing_never_fails():
    edges = {"step": 5e-12, "rise": [0.0, 0.1, 0.2], "fall": [0.0, 0.1, 0.2]}
    with pytest.raises(lane.LaneError):
        lane.edge_crossing(edges, 0.5, "rise")


# lane deck

class FakeSetup:
    corner = "tt"
    vdd = 1.8
    vddq = 1.35

    def includes(self):
        return ".include header.spice"


def test_deck_codes_trims_and_state():
    codes = lane.lane_codes({"vref": 38, "w_pu": 8, "w_pd": 6, "trims": [5, 32, 63, 0]}, LADDER)
    deck = lane.lane_deck(FakeSetup(), "t", [0, 1, 1, 0], codes, 0.3e-9,
                          {"xrx.ck0": 1.8, "xrx.v_ref": 0.9}, 5e-9)
    lines = deck.splitlines()
    assert lines[0] == "* t"
    # a_ref 53 = 0b0110101
    assert "Va_ref0 a_ref0 0 1.8" in lines and "Va_ref1 a_ref1 0 0" in lines
    assert "Va_ref5 a_ref5 0 1.8" in lines and "Va_ref6 a_ref6 0 0" in lines
    # unit 0 trim 5 = 0b000101, unit 2 trim 63
    assert "Vtrim0_0 trim0_0 0 1.8" in lines and "Vtrim0_1 trim0_1 0 0" in lines
    assert all(f"Vtrim2_{bit} trim2_{bit} 0 1.8" in lines for bit in range(6))
    assert all(f"Vtrim3_{bit} trim3_{bit} 0 0" in lines for bit in range(6))
    assert ".ic v(xrx.ck0)=1.8" in lines and ".ic v(xrx.v_ref)=0.9" in lines
    assert "xck ckp ckn cksrc swing=0.3 delay=0" in lines
    assert lane.txcal.tx_instance("tt", "din", "txdie", "vddq_tx", "vss") in lines
    # the first rising bit is launched one UI after the delay
    source = next(line for line in lines if line.startswith("Vdata"))
    points = source[source.index("(") + 1:source.index(")")].split()
    assert float(points[2]) == pytest.approx(0.3e-9 + UI)
    assert float(points[5]) == pytest.approx(1.35)


def test_training_on_a_missing_slice_fails(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.train(tmp_path / "missing.json", tmp_path / "codes")


# progress

def test_process_stat_with_a_bracketed_name():
    ticks = lane.os.sysconf("SC_CLK_TCK")
    text = f"4242 (ng (spice) x) S 4000 4242 4242 0 -1 4194304 10 0 0 0 {3 * ticks} {ticks} 0 0 20"
    assert lane.process_stat(text) == (4242, 4000, "S", pytest.approx(4.0))


def test_process_stat_garbled_fails():
    with pytest.raises(ValueError):
        lane.process_stat("4242 ngspice S 4000")


def test_running_children_sees_a_live_child():
    child = lane.subprocess.Popen([sys.executable, "-c", "import time; time.sleep(5)"])
    try:
        found = lane.running_children()
        assert child.pid in found
        assert "time.sleep(5)" in found[child.pid][1]
    finally:
        child.kill()
        child.wait()
    assert child.pid not in lane.running_children()


def watched(tstop, chunks, marks=10):
    seen = []
    watch = lane.TransientWatch(tstop, lambda time, fraction: seen.append((time, fraction)),
                                marks)
    for chunk in chunks:
        watch.feed(chunk)
    return watch, seen


def test_watch_marks_each_tenth_once():
    values = [0.0, 4e-9, 10.5e-9, 11e-9, 19e-9, 35e-9, 100e-9]
    text = b"".join(b" Reference value :  %.5e\r" % value for value in values)
    watch, seen = watched(100e-9, [text])
    # 35 ns passes the 20 and 30 % marks together, so only 30 % is told
    assert [fraction for _, fraction in seen] == pytest.approx([0.0, 0.1, 0.3, 1.0])
    assert seen[2][0] == pytest.approx(35e-9)
    assert watch.reached == pytest.approx(100e-9)


def test_watch_joins_a_value_split_between_chunks():
    watch, seen = watched(10e-9, [b"noise\n Reference val", b"ue :  5.00000e-09\r tail"])
    assert seen == [(pytest.approx(5e-9), pytest.approx(0.5))]
    assert watch.reached == pytest.approx(5e-9)


def test_watch_ignores_other_and_garbled_lines():
    watch, seen = watched(10e-9, [b"Reference value : nonsense\rvvdd#branch -0.002\n"])
    assert seen == [] and watch.reached is None


def test_watch_never_goes_back():
    _, seen = watched(10e-9, [b" Reference value : 6e-09\r Reference value : 2e-09\r"])
    assert [fraction for _, fraction in seen] == pytest.approx([0.6])


def test_progress_steps_and_failure():
    import io

    stream = io.StringIO()
    spent = iter([10.0, 25.0, 30.0, 31.0])
    progress = lane.Progress("lane tt", stream, heartbeat=None, cpu=lambda: next(spent))
    with progress.step("block decks"):
        pass
    with pytest.raises(RuntimeError):
        with progress.step("training"):
            raise RuntimeError("no")
    lines = stream.getvalue().splitlines()
    assert lines == ["lane tt: block decks started, 10 CPU-s so far",
                     "lane tt: block decks done in 15 CPU-s, 25 so far",
                     "lane tt: training started, 30 CPU-s so far",
                     "lane tt: training failed after 1 CPU-s"]
    # signoff reads 'name = number' lines of both streams as figures
    assert not any(" = " in line for line in lines)


def test_simulate_watched_reads_its_raw(tmp_path):
    deck = "* rc\nV1 a 0 PULSE(0 1 0 10p 10p 1n 2n)\nR1 a b 1k\nC1 b 0 1p\n" \
        ".tran 10p 4n\n.option num_threads=1\n.end\n"
    watch = lane.TransientWatch(4e-9, lambda time, fraction: None)
    data = lane.simulate_watched(tmp_path, "rc", deck, watch)
    assert data["time"][-1] == pytest.approx(4e-9)
    assert (tmp_path / "rc.log").exists() and watch.pid


def test_simulate_watched_fails_on_a_broken_deck(tmp_path):
    deck = "* broken\nR1 a 0 1k\nXnone a b nosuchcell\n.tran 10p 1n\n.end\n"
    watch = lane.TransientWatch(1e-9, lambda time, fraction: None)
    with pytest.raises(lane.bench_setup.BenchError):
        lane.simulate_watched(tmp_path, "broken", deck, watch)


def test_transient_control_pauses_at_each_tenth_and_writes_its_raw():
    lines = lane.transient_control(10e-9, "lane.raw")
    assert lines[0] == ".control" and lines[-2:] == ["write lane.raw", ".endc"]
    stops = [float(line.split(">")[1]) for line in lines if line.startswith("stop when time >")]
    assert stops == pytest.approx([k * 1e-9 for k in range(1, 10)])
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert lines.count("resume") == 9
    # every stop is deleted before the next, or the condition would hold at every step
    assert lines.count("delete all") == 10


def test_watch_reads_the_pauses_of_a_controlled_run():
    seen = []
    watch = lane.TransientWatch(10e-9, lambda time, fraction: seen.append(fraction))
    watch.feed(b"42: condition met: stop  when time > 1e-09\ndoAnalyses: Too many iter")
    watch.feed(b"ations without convergence\n43: condition met: stop  when time > 2e-09\n")
    watch.feed(b"44: condition met: stop  when time > nonsense\n")
    assert seen == pytest.approx([0.1, 0.2])


def test_controlled_deck_runs_to_its_end(tmp_path):
    deck = "\n".join(["* rc", "V1 a 0 PULSE(0 1 0 10p 10p 1n 2n)", "R1 a b 1k", "C1 b 0 1p",
                      ".save v(b)", ".option num_threads=1",
                      *lane.transient_control(4e-9, "rc.raw", marks=4), ".end", ""])
    seen = []
    watch = lane.TransientWatch(4e-9, lambda time, fraction: seen.append(fraction), marks=4)
    data = lane.simulate_watched(tmp_path, "rc", deck, watch)
    assert data["time"][-1] == pytest.approx(4e-9)
    assert seen == pytest.approx([0.25, 0.5, 0.75])
