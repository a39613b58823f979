#!/usr/bin/env python3
"""Channel check: S21 from .ac, and the transient pulse against the pulse that S21 predicts."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

PORT = 50.0
F_STEP = 10e6
F_STOP = 10e9
UI = 625e-12
EDGE = 80e-12              # 0 to 100 %, both edges
PULSE_START = 1e-9
TRAN_STOP = 12e-9
TRAN_STEP = 1e-12

DECK = f"""* channel between {PORT:.0f} ohm ports: S21 and pulse response
.include channel.spice

Vsrc src 0 dc 0 ac 1 pulse(0 1 {PULSE_START:g} {EDGE:g} {EDGE:g} {UI - EDGE:g} 1)
Rsrc src a {PORT:g}
Xline a b 0 channel
Rload b 0 {PORT:g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc Vsrc 1 1 1
let gain_dc = v(b)
echo "gain_dc = $&gain_dc"
ac lin {round((F_STOP - F_STEP) / F_STEP) + 1} {F_STEP:g} {F_STOP:g}
wrdata ac.txt v(b)
tran {TRAN_STEP:g} {TRAN_STOP:g} 0 {TRAN_STEP:g}
wrdata tran.txt v(b)
.endc
.end
"""


def fail(folder, message):
    sys.exit(f"tb_channel: {message} (run folder {folder})")


def simulate(folder, channel=HERE / "channel.spice"):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(channel, folder / "channel.spice")
    (folder / "tb_channel.sp").write_text(DECK)
    for name in ("ac.txt", "tran.txt"):
        (folder / name).unlink(missing_ok=True)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "tb_channel.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in text.lower():
        fail(folder, "ngspice failed, see ngspice.log")

    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            values[name.strip()] = value.strip()
    if "gain_dc" not in values:
        fail(folder, "no DC gain in the log")
    return float(values["gain_dc"]), folder / "ac.txt", folder / "tran.txt"


def read_ac(path, folder):
    if not path.exists():
        fail(folder, "no ac.txt")
    data = np.loadtxt(path, skiprows=1)
    expected = round((F_STOP - F_STEP) / F_STEP) + 1
    if data.ndim != 2 or data.shape[0] != expected or data.shape[1] < 3:
        fail(folder, f"ac.txt holds {data.shape} values, expected {expected} points")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_tran(path, folder):
    if not path.exists():
        fail(folder, "no tran.txt")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data[-1, 0] < 0.999 * TRAN_STOP:
        fail(folder, "transient waveform is short")
    return data[:, 0], data[:, 1]


def source_pulse(time):
    rise = np.clip((time - PULSE_START) / EDGE, 0, 1)
    fall = np.clip((time - PULSE_START - UI) / EDGE, 0, 1)
    return rise - fall


def predicted_pulse(gain_dc, transfer, dt=1e-12):
    """Input pulse times the .ac transfer on an F_STEP grid, back to time; above F_STOP it is zero."""
    period = 1 / F_STEP
    count = int(round(period / dt))
    time = np.arange(count) * dt
    spectrum = np.fft.rfft(source_pulse(time))
    response = np.zeros(spectrum.size, dtype=complex)
    response[0] = gain_dc
    response[1:transfer.size + 1] = transfer
    return time, np.fft.irfft(spectrum * response, count)


def plot(path, freq, s21_db, time, tran, pred):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    marker = np.argmin(abs(freq - 0.8e9))
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    left.semilogx(freq / 1e9, s21_db, color="tab:blue")
    left.plot(freq[marker] / 1e9, s21_db[marker], "o", color="tab:red")
    left.annotate(f"{s21_db[marker]:.2f} dB at 0.8 GHz", (freq[marker] / 1e9, s21_db[marker]),
                  textcoords="offset points", xytext=(-110, -20))
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("|S21| (dB)")
    left.set_ylim(-60, 2)
    left.grid(True, which="both", alpha=0.3)
    left.set_title("channel loss (schematic)")

    window = time < 8e-9
    right.plot(time[window] * 1e9, tran[window] * 1e3, label="transient", color="tab:blue")
    right.plot(time[window] * 1e9, pred[window] * 1e3, "--", label="from S21 (FFT)",
               color="tab:orange")
    right.set_xlabel("time (ns)")
    right.set_ylabel("far end (mV)")
    right.set_title("625 ps pulse, 1 V source")
    right.legend(frameon=False)
    right.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "bench" / "channel"))
    parser.add_argument("--dir", default=default, help="run folder")
    parser.add_argument("--plot", default=str(ROOT / "doc" / "plots" / "channel_loss.png"))
    parser.add_argument("--channel", default=str(HERE / "channel.spice"),
                        help="channel netlist (default benches/channel.spice)")
    args = parser.parse_args()
    folder = Path(args.dir).resolve()

    gain_dc, ac_path, tran_path = simulate(folder, Path(args.channel))
    freq, transfer = read_ac(ac_path, folder)
    time, tran = read_tran(tran_path, folder)

    # S21 = 2 V(b) / V(source) between equal ports
    s21_db = 20 * np.log10(2 * np.abs(transfer))
    at_800mhz = np.interp(0.8e9, freq, s21_db)

    grid, pred = predicted_pulse(gain_dc, transfer)
    window = grid <= TRAN_STOP
    tran_on_grid = np.interp(grid[window], time, tran)
    peak = np.max(tran_on_grid)
    if not peak > 0:
        fail(folder, "no pulse at the far end")
    error = np.max(np.abs(tran_on_grid - pred[window])) / peak

    print(f"s21_db_800mhz = {at_800mhz:.3f}")
    print(f"s21_db_dc = {20 * np.log10(2 * gain_dc):.3f}")
    phase = np.unwrap(np.angle(transfer))
    print(f"phase_delay_ns_800mhz = {-np.interp(0.8e9, freq, phase) / (2 * np.pi * 0.8e9) * 1e9:.3f}")
    print(f"pulse_peak_mv = {peak * 1e3:.2f}")
    print(f"pulse_error_pct = {100 * error:.3f}")

    plot(args.plot, freq, s21_db, grid[window], tran_on_grid, pred[window])


if __name__ == "__main__":
    main()
