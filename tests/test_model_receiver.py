import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ModelError, train_target  # noqa: E402
from model import prbs  # noqa: E402
from model import slice as slice_model  # noqa: E402
from model.receiver import Line, Receiver  # noqa: E402

CASES = ROOT / "tests" / "cases"
PRBS7 = prbs.period(7)
EXAMPLE = slice_model.load(CASES / "slice_example.json")
OPTIMUM = train_target.optimum(EXAMPLE)
A_REF = 15 + OPTIMUM["vref"]


def run(receiver, count, start_ns=0.0):
    """Received bits of count words, word clock from start_ns."""
    bits = []
    for k in range(count):
        word = receiver.word(start_ns + 5.0 * (k + 1))
        bits += [(word >> i) & 1 for i in range(8)]
    return np.array(bits)


def errors_by_class(received, first):
    """Errors on bits after a sent 1 and after a sent 0, the stream starting at bit first."""
    sent = np.array([PRBS7[(first + n) % 127] for n in range(received.size)])
    previous = np.roll(sent, 1)
    wrong = received != sent
    wrong[0] = False
    return int(wrong[previous == 1].sum()), int(wrong[previous == 0].sum())


# data decisions

def test_optimum_codes_receive_without_error():
    receiver = Receiver(EXAMPLE, PRBS7)
    receiver.set_codes(A_REF, A_REF + OPTIMUM["w_pu"], A_REF - OPTIMUM["w_pd"], [32] * 4,
                       False, 0.0)
    received = run(receiver, 400)
    assert errors_by_class(received, 0) == (0, 0)


@pytest.mark.parametrize("a_hi, a_lo, after1_fails", [(35, None, True), (None, -35, False)])
def test_wrong_threshold_fails_its_own_class(a_hi, a_lo, after1_fails):
    # V_HI set above the lowest 1 after a 1 fails only bits after a 1, V_LO set below the
    # highest 0 after a 0 only bits after a 0
    a_hi = A_REF + (OPTIMUM["w_pu"] if a_hi is None else a_hi)
    a_lo = A_REF + (-OPTIMUM["w_pd"] if a_lo is None else a_lo)
    receiver = Receiver(EXAMPLE, PRBS7)
    receiver.set_codes(A_REF, a_hi, a_lo, [32] * 4, False, 0.0)
    after1, after0 = errors_by_class(run(receiver, 400), 0)
    if after1_fails:
        assert after1 > 0 and after0 == 0
    else:
        assert after0 > 0 and after1 == 0


# calibration

@pytest.mark.parametrize("offsets, word", [([20, -20, 20, -20], 0x55), ([-20, 20, -20, 20], 0xAA)])
def test_calibration_bits_follow_offset_sign(offsets, word):
    receiver = Receiver(EXAMPLE, PRBS7, offsets_mv=offsets)
    receiver.set_codes(53, 53, 53, [32] * 4, True, 0.0)
    assert set(run(receiver, 20).reshape(-1, 8) @ (1 << np.arange(8))) == {word}


def test_trim_flips_where_it_cancels_the_offset():
    # +10 mV offset and 2 mV a code: the unit flips at code 27
    ones = {}
    for code in (25, 27, 29):
        receiver = Receiver(EXAMPLE, PRBS7, seed=3, offsets_mv=[10, 10, 10, 10])
        receiver.set_codes(53, 53, 53, [code] * 4, True, 0.0)
        ones[code] = run(receiver, 200).mean()
    assert ones[25] < 0.05 and ones[29] > 0.95
    assert 0.3 < ones[27] < 0.7


# pipeline and line settling

def test_code_write_shows_after_the_pipeline():
    receiver = Receiver(EXAMPLE, PRBS7, offsets_mv=[0, 0, 0, 0])
    receiver.set_codes(53, 53, 53, [12] * 4, True, 0.0)
    words = [receiver.word(5.0 * k) for k in range(1, 200)]
    receiver.set_codes(53, 53, 53, [52] * 4, True, 1000.0)
    words = [receiver.word(1000.0 + 5.0 * k) for k in range(0, 8)]
    assert words[:5] == [0] * 5
    assert words[5:] == [0xFF] * 3


def test_line_settles_with_its_time_constant():
    line = Line(5.0)
    line.write(0.0, 0.9)
    line.write(100.0, 1.0)
    assert line.at(50.0) == pytest.approx(0.9)
    assert line.at(105.0) == pytest.approx(1.0 - 0.1 / math.e)
    line.write(105.0, 0.8)
    assert line.at(110.0) == pytest.approx(0.8 + (0.2 - 0.1 / math.e) / math.e)


def test_unsettled_lines_cost_errors():
    # from thresholds 40 codes low to the optimum: only a slow line still errs afterwards
    counts = {}
    for tau in (0.0, 40.0):
        receiver = Receiver(dict(EXAMPLE.data, line_tau_ns=tau), PRBS7)
        receiver.set_codes(A_REF - 40, A_REF - 40 + OPTIMUM["w_pu"],
                           A_REF - 40 - OPTIMUM["w_pd"], [32] * 4, False, 0.0)
        assert sum(errors_by_class(run(receiver, 100), 0)) > 0
        receiver.set_codes(A_REF, A_REF + OPTIMUM["w_pu"], A_REF - OPTIMUM["w_pd"],
                           [32] * 4, False, 500.0)
        run(receiver, 5, 500.0)
        counts[tau] = sum(errors_by_class(run(receiver, 40, 525.0), 105 * 8))
    assert counts[0.0] == 0 and counts[40.0] > 0


# garbled use

def test_bad_use_fails():
    receiver = Receiver(EXAMPLE, PRBS7)
    with pytest.raises(ModelError):
        receiver.word(5.0)
    with pytest.raises(ModelError):
        receiver.set_codes(53, 53, 53, [32, 32, 32, 64], False, 0.0)
    with pytest.raises(ModelError):
        receiver.set_codes(53, 94, 53, [32] * 4, False, 0.0)
    receiver.set_codes(53, 53, 53, [32] * 4, False, 10.0)
    with pytest.raises(ModelError):
        receiver.set_codes(53, 53, 53, [32] * 4, False, 5.0)
    with pytest.raises(ModelError):
        Receiver(EXAMPLE, PRBS7, offsets_mv=[1, 2, 3])
