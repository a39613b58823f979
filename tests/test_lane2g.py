"""The lane's two bit rates: what each plans and writes into its decks."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import ckpath  # noqa: E402
import lane  # noqa: E402
import rx  # noqa: E402

LADDER = {"base": 0.3525, "step": 0.0065, "offset": 15, "taps": 94}


class FakeSetup:
    corner = "tt"
    vdd = 1.8
    vddq = 1.35

    def includes(self, parts=None):
        return ".include header.spice"


def codes():
    return lane.lane_codes({"vref": 41, "w_pu": 7, "w_pd": 7, "trims": [31] * 4}, LADDER)


def pwl_times(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(name))
    points = line[line.index("(") + 1:line.index(")")].split()
    return [float(value) for value in points[0::2]]


# rate plans

def test_plan_at_2g():
    rate = lane.RATES["2.0"]
    assert rate.bench == "lane2g"
    assert rate.ui == pytest.approx(500e-12, rel=1e-12)
    assert rate.clock_period == pytest.approx(1e-9, rel=1e-12)


def test_plan_at_1g6_unchanged():
    rate = lane.RATES["1.6"]
    assert rate.bench == "lane"
    assert rate.ui == lane.UI == 625e-12
    assert rate.clock_period == ckpath.PERIOD_CK == 1250e-12
    assert blocks.UI == 625e-12


def test_rx_modes():
    assert rx.MODES["lane"] == ("lane", [])
    assert rx.MODES["lane2g"] == ("lane", ["--rate", "2.0"])


def test_unknown_rate_fails():
    with pytest.raises(SystemExit) as stop:
        lane.main(["--rate", "2.4"])
    assert stop.value.code != 0


# clock source

def test_source_params_at_each_rate():
    assert ckpath.source_params(1250e-12) == ""
    assert ckpath.source_params(1e-9) == " period=1000p width=437.5p"
    with pytest.raises(ckpath.BenchError):
        ckpath.source_params(120e-12)


def test_cksrc_defaults_are_800_mhz():
    text = (ROOT / "benches" / "cksrc.spice").read_text()
    header = re.search(r"^\.subckt cksrc .*$", text, re.M | re.I)[0]
    assert "period=1250p" in header and "width=562.5p" in header
    # the flat top is half a period less one ramp, as source_params writes it
    assert 1250e-12 / 2 - ckpath.SOURCE_RAMP == pytest.approx(562.5e-12)


def test_state_deck_clock_at_each_rate():
    slow = ckpath.state_deck("h.spice", "n.spice", 1.8, 200e-9, "num_threads=1", 25e-12)
    fast = ckpath.state_deck("h.spice", "n.spice", 1.8, 200e-9, "num_threads=1", 25e-12,
                             period=1e-9)
    assert "xck ckp ckn cksrc swing=0.3 delay=0" in slow.splitlines()
    assert "xck ckp ckn cksrc swing=0.3 delay=0 period=1000p width=437.5p" in fast.splitlines()
    tran = next(line for line in fast.splitlines() if line.startswith(".tran")).split()
    assert float(tran[2]) == pytest.approx(202e-9) and float(tran[3]) == pytest.approx(198e-9)
    tran = next(line for line in slow.splitlines() if line.startswith(".tran")).split()
    assert float(tran[2]) == pytest.approx(202.5e-9) and float(tran[3]) == pytest.approx(197.5e-9)


def test_ckpath_deck_clock_at_2g(tmp_path):
    for period, folder in ((1e-9, tmp_path / "fast"), (1250e-12, tmp_path / "slow")):
        ckpath.write_deck(folder, tmp_path / "h.spice", tmp_path / "n.spice", 0.15, 200e-9,
                          145e-9, period)
    fast = (tmp_path / "fast" / "tb_ckpath.sp").read_text().splitlines()
    slow = (tmp_path / "slow" / "tb_ckpath.sp").read_text().splitlines()
    assert "xsrc ckp ckn cksrc swing={swing} delay=0 period=1000p width=437.5p" in fast
    assert "xsrc ckp ckn cksrc swing={swing} delay=0" in slow


# lane and pulse decks

def test_lane_deck_at_2g():
    deck = lane.lane_deck(FakeSetup(), "t", [0, 1, 1, 0, 1], codes(), 0.3e-9, {}, 5e-9,
                          ui=500e-12)
    lines = deck.splitlines()
    assert "xck ckp ckn cksrc swing=0.3 delay=0 period=1000p width=437.5p" in lines
    times = pwl_times(deck, "Vdata")
    # rising edge of bit 1, falling of bit 3, rising of bit 4, end of bit 5
    assert times[1] == pytest.approx(0.3e-9 + 500e-12)
    assert times[3] == pytest.approx(0.3e-9 + 1500e-12)
    assert times[5] == pytest.approx(0.3e-9 + 2000e-12)
    assert times[-1] == pytest.approx(0.3e-9 + 2500e-12)


def test_lane_deck_at_1g6_unchanged():
    deck = lane.lane_deck(FakeSetup(), "t", [0, 1, 1, 0, 1], codes(), 0.3e-9, {}, 5e-9)
    assert deck == lane.lane_deck(FakeSetup(), "t", [0, 1, 1, 0, 1], codes(), 0.3e-9, {}, 5e-9,
                                  ui=625e-12)
    assert "xck ckp ckn cksrc swing=0.3 delay=0" in deck.splitlines()
    assert pwl_times(deck, "Vdata")[3] == pytest.approx(0.3e-9 + 1875e-12)


def test_pulse_deck_bit_spacing():
    slow = pwl_times(blocks.pulse_deck(FakeSetup()), "Vdata")
    fast = pwl_times(blocks.pulse_deck(FakeSetup(), 500e-12), "Vdata")
    # the lone 1 after 32 zeros, then its return to 0
    assert slow[3] - slow[1] == pytest.approx(625e-12)
    assert fast[3] - fast[1] == pytest.approx(500e-12)
    assert fast[1] == pytest.approx(blocks.LEAD + 32 * 500e-12)


def test_launch_uses_the_plan_ui():
    assert lane.launch({"launch_delay": 1e-9, "ui": 500e-12}, 4) == pytest.approx(3e-9)
    assert lane.launch({"launch_delay": 1e-9, "ui": 625e-12}, 4) == pytest.approx(3.5e-9)
    with pytest.raises(KeyError):
        lane.launch({"launch_delay": 1e-9}, 4)


def test_deck_plan_cuts_the_compared_bits_at_words():
    assert lane.deck_plan(1) == [(0, lane.COMPARED)]
    pieces = lane.deck_plan(2)
    assert pieces == [(0, 256), (256, 252)]
    assert sum(count for _, count in pieces) == lane.COMPARED
    assert all(start % 8 == 0 for start, _ in pieces)
    assert lane.RATES["2.0"].decks == 2 and lane.RATES["1.6"].decks == 1


def _part(samples, count, **figures):
    part = {"samples": samples, "compared": count, "errors": 0, "latency": 3.0,
            "latency_words": 10, "latency_uncrossed": 1, "energy": 4e-12, "disturbance": 1e-3,
            "spread": 1e-3, "hops": [500e-12] * 4, "duty_ck0": 0.5, "duty_ck": 0.5,
            "phase_error": 5e-12, "offset": 3, "word_early": 0.3e-9, "word_late": 0.4e-9,
            "word_changes": 20}
    part.update(figures)
    return part


def test_merge_puts_each_deck_on_the_whole_sequence():
    bits = [0, 0, 0, 0, 1, 1, 1, 1] + [1, 1, 1, 1, 0, 0, 0, 0] + [0] * 8
    # deck 0 sees global bits 0..7; deck 1 starts at global bit 8, so its local bit n is
    # global bit 8 + n, whose value is the opposite of bit n here
    first = {unit: [(n, 0.2 if bits[n] else -0.2) for n in range(unit, 8, 4)] for unit in range(4)}
    second = {unit: [(n, 0.1 if bits[8 + n] else -0.3) for n in range(unit, 8, 4)]
              for unit in range(4)}
    parts = [_part(first, 100, errors=1, energy=6e-12, latency=3.5, hops=[490e-12] * 4,
                   word_late=0.45e-9),
             _part(second, 300, errors=2, energy=2e-12, disturbance=4e-3, word_early=0.28e-9)]
    result = lane.merge(parts, [0, 8], bits)
    assert result["errors"] == 3
    assert result["energy"] == pytest.approx((6e-12 * 100 + 2e-12 * 300) / 400)
    assert result["latency"] == 3.5 and result["disturbance"] == 4e-3
    assert result["hops"] == pytest.approx([495e-12] * 4)
    assert result["compared"] == 400
    assert result["eye"] == pytest.approx(0.1 - (-0.2))
    assert result["unit_first"] == [0, 1, 2, 3]
    assert (result["word_early"], result["word_late"]) == (0.28e-9, 0.45e-9)
    assert result["word_changes"] == 40
    # read at its own positions the second deck would close every eye
    unshifted = lane.merge(parts, [0, 0], bits)
    assert unshifted["eye"] < 0


def test_merge_refuses_a_deck_off_the_word_phase():
    samples = {unit: [(unit, 0.1)] for unit in range(4)}
    with pytest.raises(lane.LaneError):
        lane.merge([_part(samples, 8)], [4], [1] * 20)
    with pytest.raises(lane.LaneError):
        lane.merge([], [], [1] * 20)
