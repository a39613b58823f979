"""word8's input budget as the logic's constraint gives it, and the deserialiser's margins to it."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SDC = ROOT / "flow" / "constraint.sdc"

DELAY = re.compile(r"^\s*set_input_delay\s+(.*?)\s+-(min|max)\s+(\S+)\s+"
                   r"\[get_ports\s+\{?word8\[\*\]\}?\]\s*$")
COMMENT = re.compile(r"^\s*#.*|;\s*#.*")
MEAN = re.compile(r"^\s*set\s+(\w+)\s+\[at_mean_arrival\s+clk_word\]\s*$")


class BudgetError(Exception):
    pass


def read(text):
    """{"min": ns, "max": ns, "from": "port" or "registers"} of word8's set_input_delay lines.

    "port" counts from the clk_word port, "registers" from the mean clock arrival at the
    logic's registers, which lies a clock tree later."""
    means = set()
    found = {}
    origins = set()
    for line in text.splitlines():
        line = COMMENT.sub("", line)
        match = MEAN.match(line)
        if match:
            means.add(match.group(1))
            continue
        if "word8" not in line or "set_input_delay" not in line:
            continue
        match = DELAY.match(line)
        if not match:
            raise BudgetError(f"unread word8 budget line: {line.strip()}")
        clock, side, value = match.groups()
        if side in found:
            raise BudgetError(f"word8 has two -{side} input delays")
        try:
            found[side] = float(value)
        except ValueError:
            raise BudgetError(f"word8's -{side} input delay {value} is not a number") from None
        if clock.split() == ["-clock", "clk_word"]:
            origins.add("port")
        elif clock.startswith("{*}$") and clock[4:] in means:
            origins.add("registers")
        else:
            raise BudgetError(f"word8's -{side} input delay counts from {clock!r}, "
                              "neither clk_word nor its mean arrival")
    missing = [side for side in ("min", "max") if side not in found]
    if missing:
        raise BudgetError(f"no -{' or -'.join(missing)} input delay on word8")
    if len(origins) != 1:
        raise BudgetError("word8's -min and -max count from different clock points")
    if found["min"] > found["max"]:
        raise BudgetError("word8's -min input delay exceeds its -max")
    return {**found, "from": origins.pop()}


def load(path=SDC):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"missing {path}")
    return read(path.read_text())


def margins(budget, earliest, latest):
    """Hold and setup margins of word changes earliest to latest after the clk_word port, in ns.

    A budget counted from the registers lies a clock tree later than the port, so from the port
    it is at least its own number. That bounds the hold margin from above and the setup margin
    from below: a margin that the bound cannot decide is None."""
    hold = earliest - budget["min"]
    setup = budget["max"] - latest
    if budget["from"] == "registers":
        hold = hold if hold < 0 else None
        setup = setup if setup >= 0 else None
    return {"hold": hold, "setup": setup}
