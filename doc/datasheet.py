#!/usr/bin/env python3
"""Fill doc/datasheet.in.md with the figures of one sign-off run and write doc/datasheet.md."""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
UI_NS = 0.625
BIT_RATE_GBPS = 1.6
FIELD = re.compile(r"\{\{([A-Za-z0-9_.]+)(?::([^}]*))?\}\}")
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.M)


class DatasheetError(Exception):
    pass


def printed(path):
    """name = value lines of one command log; a log that is missing or prints nothing fails."""
    if not path.is_file():
        raise DatasheetError(f"no log {path}")
    values = {}
    for name, text in LINE.findall(path.read_text(errors="replace")):
        try:
            values[name] = float(text)
        except ValueError:
            continue
    if not values:
        raise DatasheetError(f"{path} prints no figure")
    return values


def only_log(folder):
    logs = sorted(folder.glob("*/command.log"))
    if len(logs) != 1:
        raise DatasheetError(f"expected one run under {folder}, found {len(logs)}")
    return logs[0]


def model_figures(slice_path):
    run = subprocess.run([sys.executable, "-m", "model.report", str(slice_path)], cwd=ROOT,
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise DatasheetError(f"model.report failed on {slice_path}: {run.stderr.strip()}")
    values = {name: float(text) for name, text in LINE.findall(run.stdout)}
    if not values:
        raise DatasheetError(f"model.report printed nothing for {slice_path}")
    return values


def offset_figures(folder):
    logs = sorted(folder.glob("*/command.log"))
    if not logs:
        raise DatasheetError(f"no offset samples under {folder}")
    worst = []
    for log in logs:
        values = printed(log)
        if "residual_mv" not in values:
            raise DatasheetError(f"{log} prints no residual_mv")
        worst.append(values["residual_mv"])
    return {"samples": len(worst), "min_mv": min(worst), "max_mv": max(worst),
            "over": sum(value > 10.0 for value in worst)}


def collect(run, unit):
    spec = run / "spec"
    figures = {}
    for bench in ("lane", "blocks", "summer"):
        for corner in CORNERS:
            figures[f"{bench}.{corner}"] = printed(spec / bench / corner / "command.log")
    for corner in CORNERS:
        figures[f"unitloop.{corner}"] = printed(unit / "spec" / "loop" / corner / "command.log")
    for corner in CORNERS:
        figures[f"model.{corner}"] = model_figures(spec / "blocks" / corner / "slice.json")
    figures["lane2g.tt"] = printed(spec / "lane2g" / "tt" / "command.log")
    figures["flow"] = printed(only_log(spec / "flow"))
    figures["logic"] = printed(only_log(spec / "logic"))
    figures["offset"] = offset_figures(spec / "offset")
    report = unit / "report.json"
    if not report.is_file():
        raise DatasheetError(f"no {report}")
    figures["unit"] = {name.split(".", 1)[1]: value
                       for name, value in json.loads(report.read_text())["figures"].items()}
    derive(figures)
    return figures


def derive(figures):
    """Figures the datasheet gives in other units."""
    for corner in CORNERS:
        lane = figures[f"lane.{corner}"]
        for name in ("latency_ui", "energy_pj_per_bit"):
            if name not in lane:
                raise DatasheetError(f"the lane at {corner} prints no {name}")
        lane["latency_ns"] = lane["latency_ui"] * UI_NS
        lane["power_mw"] = lane["energy_pj_per_bit"] * BIT_RATE_GBPS
    if "area_um2" not in figures["unit"]:
        raise DatasheetError("the unit's report holds no area_um2")
    figures["unit"]["four_units_um2"] = 4 * figures["unit"]["area_um2"]


def lookup(figures, key):
    group, _, name = key.rpartition(".")
    if group not in figures or name not in figures[group]:
        raise DatasheetError(f"no figure {key}")
    return figures[group][name]


def weight_table(figures):
    lines = ["| code | W_PU tt | W_PD tt | W_PU ss | W_PD ss | W_PU ff | W_PD ff |",
             "|---|---|---|---|---|---|---|"]
    for code in range(16):
        cells = [f"{abs(lookup(figures, f'blocks.{corner}.w_{side}_c{code}_mv')):.1f}"
                 for corner in CORNERS for side in ("pu", "pd")]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def trim_table(figures):
    lines = ["| unit | trim step tt (mV) | ss | ff | trained code tt | ss | ff |",
             "|---|---|---|---|---|---|---|"]
    for unit in range(4):
        steps = [f"{lookup(figures, f'blocks.{corner}.trim_lsb_unit{unit}_mv'):.2f}" for corner in CORNERS]
        codes = [f"{lookup(figures, f'lane.{corner}.trim{unit}_code'):.0f}" for corner in CORNERS]
        lines.append(f"| {unit} | " + " | ".join(steps + codes) + " |")
    return "\n".join(lines)


TABLES = {"weights": weight_table, "trims": trim_table}


def fill(template, figures, name):
    def field(match):
        key, spec = match.group(1), match.group(2)
        if key == "run":
            return name
        if key.startswith("table."):
            table = TABLES.get(key.split(".", 1)[1])
            if table is None:
                raise DatasheetError(f"no table {key}")
            return table(figures)
        value = lookup(figures, key)
        return format(value, spec or ".4g")

    return FIELD.sub(field, template)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the dq sign-off folder of a whole run (build/signoff/dq)")
    parser.add_argument("unit", help="the dfe_unit sign-off folder of the same run")
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--template", default=str(ROOT / "doc" / "datasheet.in.md"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args()
    try:
        figures = collect(Path(args.run), Path(args.unit))
        text = fill(Path(args.template).read_text(), figures, args.name)
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
