"""The hand-made slices in tests/cases, rebuilt from their formula and checked against it.

Run this file as a script to write slice_example.json and slice_swapped.json again.
"""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import slice as slice_model  # noqa: E402

CASES = ROOT / "tests" / "cases"
UI = 625e-12
STEP = 5e-12
SPAN = 32 * UI
VOL, VOH = 0.56, 1.35

# edge shape: second-order fast part and a slow exponential tail of one time constant
DELAY_RISE, DELAY_FALL = 1.02e-9, 1.0e-9
SLOW_RISE, SLOW_FALL = 0.459, 0.4165
TAU_SLOW = 2.894e-9
EXAMPLE_TAUS, EXAMPLE_PHASE = (182.7e-12, 165.2e-12), 1.645e-9
SWAPPED_TAUS, SWAPPED_PHASE = (94.8e-12, 238.1e-12), 1.65e-9


def tail(time, delay):
    """Exponential decay from 1 at arrival that reaches exactly 0 at the end of the record."""
    end = np.exp(-(SPAN - delay) / TAU_SLOW)
    return (np.exp(-time / TAU_SLOW) - end) / (1 - end)


def edge(delay, tau, slow):
    time = np.arange(0, SPAN + STEP / 2, STEP)
    after = np.clip(time - delay, 0, None)
    x = after / tau
    deficit = (1 - slow) * (1 + x) * np.exp(-x) + slow * tail(after, delay)
    return np.where(time < delay, 0.0, (VOH - VOL) * (1 - deficit))


ABOUT = ("Hand-made asymmetric slice. Each edge is VOH-VOL times 1 less a deficit "
         "(1-s)(1+x)exp(-x) + s*e(t), x = (t - delay)/tau, where e(t) decays with 2.894 ns from "
         "arrival and is tapered to reach zero at 20 ns. The rise has delay 1.02 ns and "
         "s = 0.459, the fall delay 1.0 ns and s = 0.4165. {detail} A 0 after five 0s and a 1 "
         "after five 1s of PRBS7 sit about 75 mV from VOL and VOH, and the edges lack about "
         "55 mV at ten UI. Written by tests/test_model_cases.py.")


def build(taus, phase, detail):
    return {
        "corner": "tt",
        "source": "model-test",
        "about": ABOUT.format(detail=detail),
        "vdd": 1.8,
        "vddq": 1.35,
        "ui": UI,
        "edges": {"step": STEP,
                  "rise": np.round(edge(DELAY_RISE, taus[0], SLOW_RISE), 7).tolist(),
                  "fall": np.round(edge(DELAY_FALL, taus[1], SLOW_FALL), 7).tolist(),
                  "vol": VOL, "voh": VOH},
        "phase": phase,
        "summer": {"levels_v": {"low": 0.63, "mid": 0.955, "high": 1.28},
                   "gain": {"low": 2.0, "mid": 2.0, "high": 2.0},
                   "offset_mv": {"low": 1.0, "mid": 0.0, "high": -1.0},
                   "tau_ps": 32.0},
        "trim": {"lsb_mv": [2.0, 2.0, 2.0, 2.0], "range_mv": 62.0,
                 "offset_mv": [7.0, -12.0, 3.5, -4.0]},
        "weights": {"pu_mv": [round(8.8 * c, 3) for c in range(16)],
                    "pd_mv": [round(8.8 * c, 3) for c in range(16)]},
        "ladder": {"base": 0.3525, "step": 0.0065, "offset": 15, "taps": 94},
        "line_tau_ns": 5.0,
        "pipeline_words": 4,
        "noise_mv_rms": 1.0,
        "jitter_ps_rms": 2.8,
    }


def example():
    return build(EXAMPLE_TAUS, EXAMPLE_PHASE,
                 "The fast parts have tau 182.7 ps (rise) and 165.2 ps (fall), so at the "
                 "phase p_PU[1] = 70 mV and p_PD[1] = 140 mV.")


def swapped():
    """The first post-cursors in the other order over the same tails and long-run levels."""
    return build(SWAPPED_TAUS, SWAPPED_PHASE,
                 "The fast parts have tau 94.8 ps (rise) and 238.1 ps (fall), so at the "
                 "phase p_PU[1] = 140 mV and p_PD[1] = 70 mV, the other order of "
                 "slice_example.json over the same tails.")


def write():
    for name, data in (("slice_example.json", example()), ("slice_swapped.json", swapped())):
        (CASES / name).write_text(json.dumps(data, indent=1) + "\n")


# the files match their formula

@pytest.mark.parametrize("name, build", [("slice_example.json", example),
                                         ("slice_swapped.json", swapped)])
def test_case_file_matches_formula(name, build):
    stored = json.loads((CASES / name).read_text())
    fresh = build()
    for key in ("rise", "fall"):
        assert np.allclose(stored["edges"][key], fresh["edges"][key], atol=1e-6)
    assert stored["summer"] == fresh["summer"]
    assert stored["trim"] == fresh["trim"]


@pytest.mark.parametrize("name, p_pu1, p_pd1", [("slice_example.json", 0.070, 0.140),
                                                ("slice_swapped.json", 0.140, 0.070)])
def test_case_cursors_and_tail(name, p_pu1, p_pd1):
    case = slice_model.load(CASES / name)
    up = case.edges.pulse("up", case.ui, case.phase, 2)
    down = case.edges.pulse("down", case.ui, case.phase, 2)
    assert up[1] == pytest.approx(p_pu1, abs=1e-3)
    assert down[1] == pytest.approx(p_pd1, abs=1e-3)
    for rising, expected in ((True, 0.059), (False, 0.053)):
        lack = case.edges.swing - case.edges.response(rising, [10 * case.ui])[0]
        assert lack == pytest.approx(expected, abs=2e-3)


if __name__ == "__main__":
    write()
