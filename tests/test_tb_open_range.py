"""The model's open VREF range that the self-test is held against, on a pattern worked by hand."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from model.receiver import Receiver  # noqa: E402
from open_range import open_range  # noqa: E402

# Seven bits, so each passes through every unit in turn. After a 1 the 0s lie at 0.955 and
# 0.965 V and the 1 at 1.205 V; after a 0 the 0s lie at 0.805 and 0.785 V, the 1s at 1.005 and
# 1.025 V.
BITS = [0, 0, 1, 1, 0, 1, 0]
LEVELS = [0.805, 0.785, 1.005, 1.205, 0.955, 1.025, 0.965]
W_PU, W_PD = 5, 3


class Ladder:
    tap_offset = 15
    taps = 94

    @staticmethod
    def tap(address):
        return 0.5 + 0.01 * address


class Model:
    """What open_range reads of a Receiver: 10 mV taps and weight tables without error."""

    weight_error = staticmethod(Receiver.weight_error)

    def __init__(self, offsets=(0.0, 0.0, 0.0, 0.0), levels=LEVELS):
        self.slice = Ladder()
        self.levels = list(levels)
        self.pu_errors = [0.0] * 16
        self.pd_errors = [0.0] * 16
        self.offsets = offsets

    def offset(self, unit, trim, level):
        return self.offsets[unit] + (trim - 32) * 0.001


def test_range_by_hand():
    # T1 = 0.70 + 0.01 VREF must lie between 0.965 and 1.205 (VREF 27 to 50) and
    # T0 = 0.62 + 0.01 VREF between 0.805 and 1.005 (VREF 19 to 38). With T1 and T0 swapped
    # no VREF would be open.
    assert open_range(Model(), BITS, 30, W_PU, W_PD, [32] * 4) == (27, 38)
    assert open_range(Model(), BITS, 38, W_PU, W_PD, [32] * 4) == (27, 38)


def test_a_closed_vref_has_no_range():
    assert open_range(Model(), BITS, 26, W_PU, W_PD, [32] * 4) is None
    assert open_range(Model(), BITS, 39, W_PU, W_PD, [32] * 4) is None


def test_the_worst_unit_sets_each_end():
    # +20 mV on unit 1 raises the low end to 29 (T1 above 0.985), -7 mV on unit 3 lowers the
    # high end to 37 (T0 below 0.998); with the signs wrong the range would be 28 to 36
    assert open_range(Model((0.0, 0.020, 0.0, -0.007)), BITS, 32, W_PU, W_PD, [32] * 4) == (29, 37)
    assert open_range(Model((0.0, -0.007, 0.0, 0.020)), BITS, 32, W_PU, W_PD, [32] * 4) == (29, 37)


def test_trims_count():
    # trim 52 on unit 0 is +20 mV, as the offset above
    assert open_range(Model(), BITS, 32, W_PU, W_PD, [52, 32, 32, 32]) == (29, 38)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        open_range(Model(), BITS[:-1], 30, W_PU, W_PD, [32] * 4)
    with pytest.raises(ValueError):
        open_range(Model(), BITS, 30, W_PU, W_PD, [32] * 3)
    with pytest.raises(ValueError):
        open_range(Model(), BITS, 64, W_PU, W_PD, [32] * 4)
