"""Parallel fingers of an extracted netlist merged into one device with m."""

import re
from collections import OrderedDict
from pathlib import Path

from setup import BenchError, spice_lines

MOS = re.compile(r"^sky130_fd_pr__[np]fet\w*$", re.I)
AREAS = ("ad", "as", "pd", "ps")

# The corner runs hold mismatch off. With it on, every finger draws its own deviation, and
# one device with m would draw one for all of them.
NO_MISMATCH = re.compile(r"^\s*\.param\s+mc_mm_switch\s*=\s*0\b", re.I | re.M)


def device(line):
    """(name, d, g, s, b, model, {parameter: text}) of a kit MOS line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "xX" or not MOS.match(words[5]):
        return None
    parameters = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise BenchError(f"unreadable device line: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    # a size given by an expression belongs to a schematic, which is left as it is
    if any(value.startswith("{") for value in parameters.values()):
        return None
    for key in ("w", "l", *AREAS):
        try:
            float(parameters.get(key, "x"))
        except ValueError:
            raise BenchError(f"device line without a number for {key}: {line}") from None
    return (words[0], *words[1:5], words[5], parameters)


def merge_block(lines):
    """Element lines of one subcircuit with parallel MOS merged: (lines, devices before, after).

    Devices merge when they share model, W, L, every other parameter, gate and body, and
    their drain and source nets in either order. The merged device takes m as the sum and
    each junction area and perimeter as the mean over all instances, each finger's drain
    side counted on the drain, so the diodes keep their total area and perimeter."""
    groups = OrderedDict()
    order = []
    before = 0
    for line in lines:
        found = device(line)
        if found is None:
            order.append(line)
            continue
        before += 1
        name, drain, gate, source, body, model, parameters = found
        fixed = tuple((key, value) for key, value in parameters.items()
                      if key not in (*AREAS, "m"))
        key = (model.lower(), gate, body, frozenset((drain, source)), fixed)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, drain, source, parameters))
    merged = []
    for entry in order:
        if not isinstance(entry, tuple):
            merged.append(entry)
            continue
        members = groups[entry]
        name, drain, source, first = members[0]
        model, gate, body = entry[0], entry[1], entry[2]
        count = 0.0
        sums = dict.fromkeys(AREAS, 0.0)
        for _, member_drain, _, parameters in members:
            m = float(parameters.get("m", "1"))
            swapped = member_drain != drain
            count += m
            sums["ad"] += m * float(parameters["as" if swapped else "ad"])
            sums["as"] += m * float(parameters["ad" if swapped else "as"])
            sums["pd"] += m * float(parameters["ps" if swapped else "pd"])
            sums["ps"] += m * float(parameters["pd" if swapped else "ps"])
        words = [name, drain, gate, source, body, model]
        words += [f"{key}={value}" for key, value in first.items() if key not in (*AREAS, "m")]
        words += [f"{key}={sums[key] / count:.6g}" for key in AREAS]
        if count != 1:
            words.append(f"m={count:g}")
        merged.append(" ".join(words))
    after = sum(1 for line in merged if device(line) is not None)
    return merged, before, after


def merge_netlist(source, target):
    """Write target, the netlist of source with every subcircuit's parallel MOS merged.
    Returns {subcircuit: (devices before, after)}."""
    out, counts = [], {}
    block, name = None, None
    for line in spice_lines(source):
        first = line.split()[0].lower()
        if first == ".subckt":
            block, name = [], line.split()[1]
            out.append(line)
        elif first == ".ends":
            if block is None:
                raise BenchError(f"{source}: .ends without .subckt")
            lines, before, after = merge_block(block)
            counts[name] = (before, after)
            out += lines
            out.append(line)
            block = None
        elif block is not None:
            block.append(line)
        else:
            out.append(line)
    if block is not None:
        raise BenchError(f"{source}: subcircuit {name} has no .ends")
    Path(target).write_text("* parallel fingers merged by benches/fingers.py from "
                            f"{Path(source).name}\n" + "\n".join(out) + "\n")
    return counts


def without_mismatch(header_text):
    return bool(NO_MISMATCH.search(header_text))
