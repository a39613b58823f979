import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from corner import CROSSED, corners, header_text  # noqa: E402
from setup import BenchError, subcircuits  # noqa: E402
import txcal  # noqa: E402

CASES = ROOT / "tests" / "cases"


def hand_run():
    return txcal.read_run(CASES / "tx_edges-ascii-raw.txt")


def run_from(points, supply=1.35):
    """A driver run from (time ns, din, dq) breakpoints, with the hand case's held drivers."""
    time, din, dq = (np.array(column, dtype=float) for column in zip(*points))
    steady = np.ones_like(time)
    return {"time": time * 1e-9, "v(vddq_tx)": supply * steady, "v(din)": din, "v(dq)": dq,
            "v(dq_up)": 0.7 * supply * steady, "v(dq_down)": 0.7 * supply * steady,
            "i(vup)": 0.3 * supply / 60 * steady, "i(vdown)": -0.7 * supply / 40 * steady}


# A fast 80 ps rise (20 % at 0.65 ns, 80 % at 0.73 ns) and a slow 120 ps fall (80 % at
# 2.24 ns, 20 % at 2.36 ns), between 0.5 V and VDDQ.
SWAPPED = [
    (0.00, 0.0, 0.5), (0.15, 0.0, 0.5), (0.20, 0.0, 0.5), (0.25, 1.35, 0.5),
    (0.60, 1.35, 0.5), (0.65, 1.35, 0.67), (0.73, 1.35, 1.18), (0.80, 1.35, 1.35),
    (1.70, 1.35, 1.35), (1.75, 1.35, 1.35), (1.80, 0.0, 1.35), (2.20, 0.0, 1.35),
    (2.24, 0.0, 1.18), (2.36, 0.0, 0.67), (2.45, 0.0, 0.5), (2.60, 0.0, 0.5),
]


# hand-written runs with known figures

def test_hand_run():
    figures = txcal.driver_figures(hand_run())
    assert figures["tx_pu_ohm"] == pytest.approx(60.0, rel=1e-6)
    assert figures["tx_pd_ohm"] == pytest.approx(40.0, rel=1e-6)
    assert figures["tx_rise_ps"] == pytest.approx(120.0, abs=0.01)
    assert figures["tx_fall_ps"] == pytest.approx(80.0, abs=0.01)
    assert figures["tx_vol_v"] == pytest.approx(0.5, abs=1e-9)
    assert figures["tx_voh_v"] == pytest.approx(1.35, abs=1e-9)
    # 50 % of the swing at 0.71 and 2.28 ns, input midpoints at 0.225 and 1.775 ns
    assert figures["tx_delay_rise_ps"] == pytest.approx(485.0, abs=0.01)
    assert figures["tx_delay_fall_ps"] == pytest.approx(505.0, abs=0.01)


def test_swapped_edges():
    figures = txcal.driver_figures(run_from(SWAPPED))
    assert figures["tx_rise_ps"] == pytest.approx(80.0, abs=0.01)
    assert figures["tx_fall_ps"] == pytest.approx(120.0, abs=0.01)


def test_double_drop_doubles_resistance():
    data = hand_run()
    data["v(dq_up)"] = data["v(vddq_tx)"] - 2 * (data["v(vddq_tx)"] - data["v(dq_up)"])
    data["v(dq_down)"] = 2 * data["v(dq_down)"]
    figures = txcal.driver_figures(data)
    assert figures["tx_pu_ohm"] == pytest.approx(120.0, rel=1e-6)
    assert figures["tx_pd_ohm"] == pytest.approx(80.0, rel=1e-6)


def test_worst_error_both_orders():
    first = {"tx_pu_ohm": 61.8, "tx_pd_ohm": 40.0, "tx_rise_ps": 120.0, "tx_fall_ps": 76.8}
    assert txcal.worst_error(first) == ("tx_fall_ps", pytest.approx(-4.0))
    second = {"tx_pu_ohm": 57.6, "tx_pd_ohm": 40.0, "tx_rise_ps": 120.0, "tx_fall_ps": 82.4}
    assert txcal.worst_error(second) == ("tx_pu_ohm", pytest.approx(-4.0))


# inputs that must give no figure

def test_garbled_run_fails():
    with pytest.raises(BenchError):
        txcal.driver_figures(txcal.read_run(CASES / "tx_edges_garbled-ascii-raw.txt"))


def test_missing_run_fails(tmp_path):
    with pytest.raises(BenchError):
        txcal.read_run(tmp_path / "tb_tx.raw")


def test_cut_run_fails(tmp_path):
    text = (CASES / "tx_edges-ascii-raw.txt").read_text().splitlines()
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(text[:-20]) + "\n")
    with pytest.raises(BenchError):
        txcal.read_run(cut)


def test_missing_vector_fails():
    data = hand_run()
    del data["i(vdown)"]
    with pytest.raises(BenchError, match="i\\(vdown\\)"):
        txcal.driver_figures(data)


def test_reversed_current_fails():
    data = hand_run()
    data["i(vup)"] = -data["i(vup)"]
    with pytest.raises(BenchError, match="pull-up"):
        txcal.driver_figures(data)


def test_unsettled_level_fails():
    points = [list(point) for point in SWAPPED]
    points[1][2] = 0.45
    with pytest.raises(BenchError, match="not settled"):
        txcal.driver_figures(run_from(points))


def test_dq_that_never_falls_fails():
    points = [(time, din, 1.35 if time >= 0.8 else dq) for time, din, dq in SWAPPED]
    with pytest.raises(BenchError):
        txcal.driver_figures(run_from(points))


def test_worst_error_needs_every_figure():
    with pytest.raises(BenchError):
        txcal.worst_error({"tx_pu_ohm": 60.0, "tx_pd_ohm": 40.0, "tx_rise_ps": 120.0})


# calibration table and placement

def parameters(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


def test_unknown_corner_is_refused():
    with pytest.raises(BenchError):
        txcal.tx_instance("fs", "din", "dq", "vddq_tx", "vss")


def test_corners_have_their_own_calibration():
    lines = {corner: txcal.tx_instance(corner, "din", "txdie", "vddq_tx", "vss")
             for corner in ("tt", "ss", "ff")}
    for corner, line in lines.items():
        words = line.split()
        assert words[:6] == ["xtx", "din", "txdie", "vddq_tx", "vss", "pod_tx"], corner
        assert list(parameters(line)) == list(txcal.WIDTHS), corner
    assert len({line for line in lines.values()}) == 3
    for name in txcal.WIDTHS:
        assert len({parameters(line)[name] for line in lines.values()}) > 1, name


def test_every_corner_is_calibrated():
    for corner in [*corners(), *CROSSED]:
        widths = parameters(txcal.tx_instance(corner, "a", "b", "c", "d"))
        assert all(float(widths[name]) > 0 for name in txcal.WIDTHS), corner


def test_driver_widths_have_no_default():
    ports, _ = subcircuits(ROOT / "benches" / "tx.spice")["pod_tx"]
    assert ports == ["din", "dq", "vddq", "vss"]
    text = re.sub(r"\n\+", " ", (ROOT / "benches" / "tx.spice").read_text())
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt pod_tx"))
    assert parameters(header) == {name: "uncalibrated" for name in txcal.WIDTHS}


def op_deck(folder, placement):
    (folder / "header.spice").write_text(header_text("tt"))
    deck = folder / "op.sp"
    deck.write_text("\n".join([
        "* bench driver placed for an operating point",
        ".include header.spice",
        f".include {ROOT / 'benches' / 'tx.spice'}",
        "Vvddqt vddq_tx 0 {vddq}",
        placement,
        "Rterm dq vddq_tx 60",
        ".control",
        "set num_threads=1",
        "op",
        "print v(dq)",
        ".endc",
        ".end", ""]))
    return subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)


def test_uncalibrated_driver_stops_ngspice(tmp_path):
    result = op_deck(tmp_path, "xtx 0 dq vddq_tx 0 pod_tx")
    assert result.returncode != 0
    assert "uncalibrated" in result.stdout + result.stderr


def test_calibrated_driver_runs(tmp_path):
    result = op_deck(tmp_path, txcal.tx_instance("tt", "0", "dq", "vddq_tx", "0"))
    assert result.returncode == 0, result.stdout + result.stderr
    low = float(re.search(r"v\(dq\)\s*=\s*(\S+)", result.stdout)[1])
    assert 0.45 < low < 0.6
