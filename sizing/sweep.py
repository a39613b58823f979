#!/usr/bin/env python3
"""gm/ID, FO4 and latch tables of the SKY130 core devices at each corner."""

import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from corner import corners, header_text  # noqa: E402

SIZING = Path(__file__).resolve().parent

WIDTH = 5.0
VDS = 0.6
VGS_START = 0.1
VGS_STEP = 0.01

DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", "xn", (0.15, 0.35, 0.5, 1.0)),
    "nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", "xnl", (0.35, 0.5, 1.0)),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", "xp", (0.15, 0.35, 0.5, 1.0)),
}
OUTPUTS = ("id", "gm", "gds", "vth", "cgg", "cgso", "cgdo", "cgbo")
GMID_TARGETS = (8, 12, 16, 20)

GMID_COLUMNS = "L_um,VGS_V,ID_W_uA_per_um,gm_ID_per_V,fT_GHz,gds_ID_per_V,Vth_V"
DELAY_COLUMNS = ("fo4_rise_ps,fo4_fall_ps,fo4_avg_ps,fo4_input_slew_ps,"
                 "latch_trip_V,latch_tau_ps,latch_10mV_to_0p9vdd_ps")

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class RunFailed(Exception):
    pass


def fail(folder, why):
    raise RunFailed(f"sweep.py: {why} (run folder {folder})")


# ngspice runs

def run_ngspice(deck, folder, data):
    log = folder / (deck.stem + ".log")
    for path in data:
        (folder / path).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        fail(folder, f"ngspice exited with {result.returncode} on {deck.name}, see {log.name}")
    for line in text.splitlines():
        lowered = line.lower()
        if ("error" in lowered or "failed" in lowered or "aborted" in lowered
                or "timestep too small" in lowered or "singular matrix" in lowered):
            fail(folder, f"{deck.name}: {line.strip()}")
    print(f"  {folder.name}/{deck.name}: {cpu:.2f} CPU s")
    return text, cpu


def printed_value(text, name, folder, deck):
    values = re.findall(rf"^\s*{name}\s*=\s*{NUMBER}", text, re.MULTILINE)
    if not values:
        fail(folder, f"{deck}: no value for {name}")
    if len(set(values)) != 1:
        fail(folder, f"{deck}: {name} printed with different values {sorted(set(values))}")
    return float(values[0])


def read_table(path, columns, folder):
    if not path.exists():
        fail(folder, f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        fail(folder, f"{path.name} holds no data")
    names = lines[0].split()
    if len(names) != columns:
        fail(folder, f"{path.name} has {len(names)} columns, expected {columns}")
    try:
        data = np.array([[float(item) for item in line.split()] for line in lines[1:]])
    except ValueError as error:
        fail(folder, f"{path.name}: unparsed row ({error})")
    if data.ndim != 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        fail(folder, f"{path.name}: ragged or non-finite rows")
    return names, data


# gm/ID sweep

def junction(width):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def gmid_deck(vdd):
    lines = ["* gm/ID sweep of the core devices", ".include header.spice", "",
             f"vgs g 0 {VGS_START}", f"vdn dn 0 {VDS}", "vsp sp 0 {vdd}",
             f"vdp sp dp {VDS}",
             "* the pfet gate follows vgs downward from its source, so VSG = v(g)",
             "egp sp gp g 0 1", ""]
    vectors = []
    for model, prefix, lengths in DEVICES.values():
        for index, length in enumerate(lengths):
            name = f"{prefix}{index}"
            pins = "dp gp sp sp" if prefix == "xp" else "dn g 0 0"
            lines.append(f"{name} {pins} {model} w={WIDTH} l={length} nf=1 {junction(WIDTH)}")
            for output in OUTPUTS:
                vectors.append(f"@m.{name}.m{model}[{output}]")
    stop = round(vdd, 3)
    lines += ["", ".control", "set num_threads=1", "save " + " ".join(vectors),
              f"dc vgs {VGS_START} {stop} {VGS_STEP}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata gmid.dat " + " ".join(vectors), ".endc", ".end", ""]
    points = int(round((stop - VGS_START) / VGS_STEP)) + 1
    return "\n".join(lines), 1 + len(vectors), points


def gmid_tables(folder, vdd):
    deck_text, columns, points = gmid_deck(vdd)
    deck = folder / "gmid.sp"
    deck.write_text(deck_text)
    _, cpu = run_ngspice(deck, folder, ["gmid.dat"])
    _, data = read_table(folder / "gmid.dat", columns, folder)
    if len(data) != points:
        fail(folder, f"gmid.dat has {len(data)} points, expected {points}")

    vgs = data[:, 0]
    tables = {}
    column = 1
    for key, (_, _, lengths) in DEVICES.items():
        rows = []
        for length in lengths:
            values = dict(zip(OUTPUTS, data[:, column:column + len(OUTPUTS)].T))
            column += len(OUTPUTS)
            drain = np.abs(values["id"])
            if np.any(drain <= 0) or np.any(values["gm"] <= 0):
                fail(folder, f"{key} L={length}: zero current or gm in the sweep")
            # cgg holds the intrinsic part only, so the overlaps are added back
            gate = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
            id_per_w = drain * 1e6 / WIDTH
            gm_id = values["gm"] / drain
            ft = values["gm"] / (2 * math.pi * gate) / 1e9
            gds_id = values["gds"] / drain
            vth = np.abs(values["vth"])
            for point in range(len(vgs)):
                rows.append((length, vgs[point], id_per_w[point], gm_id[point],
                             ft[point], gds_id[point], vth[point]))
        tables[key] = np.array(rows)
    return tables, cpu


def write_gmid(path, table):
    np.savetxt(path, table, delimiter=",", header=GMID_COLUMNS, comments="",
               fmt=("%.2f", "%.3f", "%.5g", "%.4g", "%.4g", "%.4g", "%.4f"))


def at_gmid(table, length, target):
    """ID/W, VGS and fT at the highest VGS where gm/ID still reaches target."""
    rows = table[table[:, 0] == length]
    reached = np.nonzero(rows[:, 3] >= target)[0]
    if len(reached) == 0 or reached[-1] == len(rows) - 1:
        return None
    # the pfet gm/ID is not monotonic in weak inversion, so only the last crossing counts
    below, above = rows[reached[-1]], rows[reached[-1] + 1]
    share = (below[3] - target) / (below[3] - above[3])
    id_per_w = below[2] * (above[2] / below[2]) ** share
    vgs = below[1] + share * (above[1] - below[1])
    ft = below[4] + share * (above[4] - below[4])
    return id_per_w, vgs, ft


# FO4 and latch

def delay_row(folder, vdd):
    deck = folder / "fo4.sp"
    deck.write_text((SIZING / "fo4.sp").read_text())
    text, fo4_cpu = run_ngspice(deck, folder, [])
    rise = printed_value(text, "tp_rise", folder, deck.name) * 1e12
    fall = printed_value(text, "tp_fall", folder, deck.name) * 1e12
    slew = printed_value(text, "slew_in", folder, deck.name) * 1e12

    deck = folder / "latch.sp"
    deck.write_text((SIZING / "latch.sp").read_text())
    text, latch_cpu = run_ngspice(deck, folder, ["latch.dat"])
    trip = printed_value(text, "trip_point", folder, deck.name)
    split = printed_value(text, "start_split", folder, deck.name)
    if abs(split - 0.010) > 1e-4:
        fail(folder, f"latch.sp started {split * 1e3:.2f} mV apart, not 10 mV")
    _, data = read_table(folder / "latch.dat", 3, folder)
    time, node_a, node_b = data.T
    if time[-1] < 399e-12:
        fail(folder, f"latch.dat stops at {time[-1] * 1e12:.1f} ps")
    tau, regeneration = regeneration_figures(time, node_a - node_b, vdd, folder)

    row = (rise, fall, (rise + fall) / 2, slew, trip, tau, regeneration)
    return row, fo4_cpu + latch_cpu


def regeneration_figures(time, split, vdd, folder):
    """Fit split = v0 exp(t / tau) while the pair is still linear (20 to 100 mV)."""
    linear = (split > 0.020) & (split < 0.100)
    if np.count_nonzero(linear) < 10:
        fail(folder, "latch.dat has too few points between 20 mV and 100 mV")
    slope, _ = np.polyfit(time[linear], np.log(split[linear]), 1)
    if slope <= 0:
        fail(folder, "latch split does not grow")
    tau = 1e12 / slope

    final = 0.9 * vdd
    crossed = np.nonzero(split >= final)[0]
    if len(crossed) == 0:
        fail(folder, f"latch split never reaches {final:.3f} V")
    after = crossed[0]
    before = after - 1
    regeneration = np.interp(final, split[before:after + 1], time[before:after + 1]) * 1e12
    return tau, regeneration


# summary

def summary_lines(name, corner, tables, delays):
    lines = [f"Corner {name}: {corner['process']}, VDD {corner['vdd']} V, {corner['temp']} C, "
             f"W = {WIDTH:g} um, |VDS| = {VDS} V (pfet figures are magnitudes)", ""]
    lines.append(f"{'device':<15}{'L um':>6}{'Vth V':>8}"
                 + "".join(f"{f'ID/W@{g}':>11}" for g in GMID_TARGETS)
                 + f"{'VGS@12':>8}{'fT@12 GHz':>11}")
    for key, table in tables.items():
        for length in DEVICES[key][2]:
            rows = table[table[:, 0] == length]
            at_vth = rows[np.argmin(np.abs(rows[:, 1] - rows[:, 6])), 6]
            cells = []
            for target in GMID_TARGETS:
                point = at_gmid(table, length, target)
                cells.append(f"{point[0]:>11.3g}" if point else f"{'-':>11}")
            typical = at_gmid(table, length, 12)
            vgs = f"{typical[1]:>8.3f}" if typical else f"{'-':>8}"
            ft = f"{typical[2]:>11.3g}" if typical else f"{'-':>11}"
            lines.append(f"{key:<15}{length:>6.2f}{at_vth:>8.3f}" + "".join(cells) + vgs + ft)
    rise, fall, average, slew, trip, tau, regeneration = delays
    lines += ["",
              "ID/W in uA/um at the gm/ID given (1/V), Vth where VGS = Vth.",
              f"FO4 inverter (n 1 um, p 2 um, L 0.15 um): rise {rise:.1f} ps, "
              f"fall {fall:.1f} ps, average {average:.1f} ps (input slew {slew:.1f} ps).",
              f"Latch pair (n 2 um, p 1 um, 10 fF a node, from 10 mV at {trip:.3f} V): "
              f"tau {tau:.1f} ps, 10 mV to 0.9 VDD in {regeneration:.1f} ps.",
              ""]
    return lines


def main():
    known = corners()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"], choices=sorted(known))
    parser.add_argument("--out", default=str(ROOT / "build" / "sizing"))
    args = parser.parse_args()

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    summary = ["Sizing tables from schematic-level sweeps of the SKY130 models.", ""]
    total = 0.0

    try:
        for name in args.corners:
            corner = known[name]
            folder = out / "run" / name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "header.spice").write_text(header_text(name))
            print(f"{name}: running in {folder}")

            tables, cpu = gmid_tables(folder, corner["vdd"])
            total += cpu
            for key, table in tables.items():
                write_gmid(out / f"gmid_{key}_{name}.csv", table)

            delays, cpu = delay_row(folder, corner["vdd"])
            total += cpu
            with open(out / f"delay_{name}.csv", "w") as handle:
                handle.write(DELAY_COLUMNS + "\n")
                handle.write(",".join(f"{value:.4g}" for value in delays) + "\n")

            summary += summary_lines(name, corner, tables, delays)
    except RunFailed as error:
        sys.exit(str(error))

    (out / "summary.txt").write_text("\n".join(summary))
    print(f"wrote gmid_*.csv, delay_*.csv and summary.txt to {out} ({total:.1f} CPU s in ngspice)")


if __name__ == "__main__":
    main()
