#!/usr/bin/env python3
"""Clock path figures (schematic): duty, phase hops, path delay, power and jitter."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner import ROOT, corners  # noqa: E402
from run_deck import run  # noqa: E402

BENCHES = ROOT / "benches"
CELLS = ["bias", "ckbuf", "ckdiv"]
PHASES = ["ck0", "ck90", "ck180", "ck270"]
COLUMNS = ["ckp", "ckn", "ck", "ckb"] + PHASES + ["vbp", "vbn", "op", "on", "a_qb"]
NOISE_BLOCKS = {"ckbuf": ("xsrc", "xbias", "xbuf"), "ckdiv": ("xdiv",)}
HOP = 625e-12
PERIOD_CK = 1250e-12


class BenchError(Exception):
    pass


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def read_waves(path):
    if not path.exists():
        raise BenchError(f"no waveform file {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS) or len(data) < 1000:
        raise BenchError(f"short or malformed waveform in {path}")
    time = data[:, 0]
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}


def crossings(time, wave, level, rising=True):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def measured(text, name):
    for line in text.splitlines():
        if line.split("=")[0].strip() == name and "=" in line:
            value = line.split("=")[1].split()[0]
            return float(value)
    raise BenchError(f"measure {name} missing")


def transient(corner, swing, folder, tstop, tsave):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "source").mkdir(exist_ok=True)
    deck = folder / "source" / "tb_ckpath.sp"
    (folder / "cksrc.spice").write_text((BENCHES / "cksrc.spice").read_text())
    text = (BENCHES / "tb_ckpath.sp").read_text()
    line = ".param swing=0.3 tstop=300n tsave=150n"
    if line not in text:
        raise BenchError(f"parameter line not found in tb_ckpath.sp for {folder}")
    text = text.replace(line, f".param swing={swing} tstop={tstop} tsave={tsave}")
    deck.write_text(text)
    log = run(deck, corner, folder, CELLS)
    return analyse(folder, corner, log)


def analyse(folder, corner, log):
    vdd = corners()[corner]["vdd"]
    time, waves = read_waves(folder / "ckpath.dat")
    mid = vdd / 2

    rise = {name: crossings(time, waves[name], mid) for name in ["ck", "ckb"] + PHASES}
    fall_ck = crossings(time, waves["ck"], mid, rising=False)
    diff = waves["ckp"] - waves["ckn"]
    source = crossings(time, diff, 0.0)
    if min(len(rise[name]) for name in PHASES) < 10 or len(rise["ck"]) < 20:
        raise BenchError(f"too few clock edges in {folder}")

    # duty of ck, one high time per rising edge
    highs = [fall_ck[fall_ck > t][0] - t for t in rise["ck"][:-1] if np.any(fall_ck > t)]
    duty_ck = 100 * np.mean(highs) / PERIOD_CK

    # hops in ring order, one cycle per ck0 rising edge
    hops = []
    for start in rise["ck0"]:
        edges = [start]
        for name in PHASES[1:] + PHASES[:1]:
            later = rise[name][rise[name] > edges[-1]]
            if len(later) == 0:
                break
            edges.append(later[0])
        if len(edges) == 5:
            hops.append(np.diff(edges))
    if len(hops) < 5:
        raise BenchError(f"too few complete phase cycles in {folder}")
    hops = np.array(hops)
    if np.any(hops > 2 * HOP):
        raise BenchError(f"phase order broken in {folder}")

    delays = [t - source[source < t][-1] for t in rise["ck0"] if np.any(source < t)]
    drift = max(np.ptp(waves["vbp"]), np.ptp(waves["vbn"]))

    figures = {
        "duty_ck": duty_ck,
        "duty_ckb": 100 * duty_of(time, waves["ckb"], mid),
        "hop_ck0_ck90_ps": 1e12 * hops[:, 0].mean(),
        "hop_ck90_ck180_ps": 1e12 * hops[:, 1].mean(),
        "hop_ck180_ck270_ps": 1e12 * hops[:, 2].mean(),
        "hop_ck270_ck0_ps": 1e12 * hops[:, 3].mean(),
        "hop_error_worst_ps": 1e12 * np.max(np.abs(hops - HOP)),
        "ckpath_delay_ps": 1e12 * np.mean(delays),
        "duty_loop_ripple_mv": 1e3 * drift,
        "p_bias_mw": measured(log, "p_bias_mw"),
        "p_ckbuf_mw": measured(log, "p_ckbuf_mw"),
        "p_ckdiv_mw": measured(log, "p_ckdiv_mw"),
    }
    for name in PHASES:
        figures[f"duty_{name}"] = 100 * duty_of(time, waves[name], mid, 2 * PERIOD_CK)
    slope = {
        "ckbuf": edge_slope(time, waves["op"] - waves["on"], -0.2, 0.2),
        "ckdiv": edge_slope(time, vdd - waves["a_qb"], 0.4 * vdd, 0.6 * vdd),
    }
    for block, sources in NOISE_BLOCKS.items():
        sigma = noise_rms(folder / f"noise_{block}.txt", sources)
        figures[f"jitter_{block}_fs"] = 1e15 * sigma / slope[block]
        figures[f"noise_{block}_mv"] = 1e3 * sigma
    return figures, slope


def noise_rms(path, sources):
    """Integrated output noise (V rms) of the noise sources inside the named instances."""
    if not path.exists():
        raise BenchError(f"no noise summary {path}")
    entries = {}
    for line in path.read_text().splitlines():
        # resistors print as onoise_total_r.x..., transistors as onoise_total.m.x...
        if line.startswith(("onoise_total_", "onoise_total.")) and " = " in line:
            name, value = line.split(" = ")
            entries[name[len("onoise_total_"):].strip()] = float(value)
    if not entries:
        raise BenchError(f"empty noise summary {path}")
    # only leaf sources, since a device's own entry repeats its parts
    leaves = [name for name in entries
              if not any(other != name and other.startswith((name + ".", name + "_"))
                         for other in entries)]
    power = sum(entries[name] ** 2 for name in leaves
                if "." in name and name.split(".")[1] in sources)
    return np.sqrt(power)


def duty_of(time, wave, mid, period=PERIOD_CK):
    up = crossings(time, wave, mid)
    down = crossings(time, wave, mid, rising=False)
    highs = [down[down > t][0] - t for t in up if np.any(down > t)]
    return np.mean(highs) / period


def edge_slope(time, wave, low, high):
    """Mean slope (V/s) of rising edges between two levels around the crossing."""
    start = crossings(time, wave, low)
    stop = crossings(time, wave, high)
    pairs = [stop[stop > t][0] - t for t in start if np.any(stop > t)]
    if not pairs:
        raise BenchError("no edge for the slope")
    return (high - low) / np.mean(pairs)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(corners()))
    parser.add_argument("--swing", type=float, nargs="*", default=[0.3, 0.15])
    parser.add_argument("--dir", default=str(ROOT / "build" / "clock" / "ckpath"))
    parser.add_argument("--tstop", default="300n")
    parser.add_argument("--tsave", default="150n")
    args = parser.parse_args()

    base = Path(args.dir)
    for swing in args.swing:
        folder = base / f"{args.corner}_swing{int(round(swing * 1000))}"
        before = cpu_seconds()
        try:
            figures, _ = transient(args.corner, swing, folder, args.tstop, args.tsave)
        except (BenchError, SystemExit, OSError, ValueError, IndexError) as error:
            print(f"ckpath: failed in {folder}: {error}", file=sys.stderr)
            sys.exit(1)
        tag = f"_swing{int(round(swing * 1000))}"
        for name, value in figures.items():
            if not np.isfinite(value):
                print(f"ckpath: {name} is not finite in {folder}", file=sys.stderr)
                sys.exit(1)
            print(f"{name}{tag} = {value:.4g}")
        print(f"cpu_s{tag} = {cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    main()
