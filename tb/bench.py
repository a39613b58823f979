"""Bench parts shared by the cocotb tests of dq_logic: clocks, bus, word source and codes."""

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import (ClockCycles, Event, FallingEdge, First, ReadOnly, RisingEdge, Timer,
                             ValueChange)

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.receiver import WORD_NS, Receiver  # noqa: E402
from word_plan import WordPlan  # noqa: E402

# register map (doc/registers.md)
CONTROL = 0x00
COMMAND = 0x01
STATUS = 0x02
FLAGS = 0x03
OFFSET_FLAGS = 0x04
VREF = 0x08
W_PU = 0x09
W_PD = 0x0A
TAP_REF = 0x0B
TAP_HI = 0x0C
TAP_LO = 0x0D
TRIM0 = 0x10
SETTLE = 0x14
WINDOW = 0x15
BUDGET_1_3 = 0x16
SEED_LIMIT = 0x17
ERR_TOTAL = 0x18
ERR_AFTER1 = 0x19
ERR_AFTER0 = 0x1A
ERR_RUN0 = 0x1B
ERR_RUN1 = 0x1C
WORDS = 0x1D
BUDGET_4_6 = 0x1E
ANCHOR_LOW = 0x20
ANCHOR_HIGH = 0x21
OPEN_LOW = 0x22
OPEN_HIGH = 0x23
RANGE_PU = 0x24
RANGE_PD = 0x25
CYCLES_LOW = 0x26
CYCLES_HIGH = 0x27

CONTROL_PRBS15 = 1 << 0
CONTROL_RELOCK = 1 << 1
CONTROL_COUNT = 1 << 2
CONTROL_CAL = 1 << 3

# weights of the lock step
W_LOCK = 8

COMMAND_TRAIN = 1 << 0
COMMAND_RESTART = 1 << 1
COMMAND_CLEAR = 1 << 2

FLAG_NAMES = ["timeout_offset", "timeout_lock", "timeout_anchor", "timeout_w_pu",
              "timeout_w_pd", "timeout_selftest", "clipped_low", "clipped_high",
              "empty_w_pu", "empty_w_pd", "empty_selftest"]
TIMEOUT_FLAGS = 6
STEP_NAMES = ["idle", "offset", "lock", "anchor", "w_pu", "w_pd", "selftest"]
# each step's budget is 2^n cycles, n in a 5-bit field, three steps a register
BUDGET_FIELD = 5
BUDGET_LOG_LAST = 24

CLOCK_NS = 10.0
STEPS_PER_NS = 1000
QUEUE = 1024
ROW = 32
# the word queue is topped up this often and kept this far ahead, in words
REFILL = 256
AHEAD = 512


class BenchError(Exception):
    pass


def value(handle):
    """An unsigned value of a signal; an x or z bit raises."""
    try:
        return int(handle.value)
    except ValueError as error:
        raise BenchError(f"{handle._path} holds an unknown bit: {handle.value}") from error


def now_ns():
    return float(get_sim_time("ns"))


class Stream:
    """A plain bit stream as a word source: a periodic pattern, bits flipped at given places.

    `errors` holds absolute bit numbers whose received value is inverted, and `slips` bit
    numbers that are dropped from the stream (a lost bit moves every later bit by one).
    """

    def __init__(self, bits, errors=(), slips=()):
        self.bits = [int(b) for b in bits]
        self.errors = set(errors)
        self.slips = set(slips)
        self.position = 0
        self.sent = 0

    def set_codes(self, *args):
        pass

    def word(self, t_ns):
        result = 0
        for i in range(8):
            if self.sent in self.slips:
                self.position += 1
            bit = self.bits[self.position % len(self.bits)]
            if self.sent in self.errors:
                bit ^= 1
            result |= bit << i
            self.position += 1
            self.sent += 1
        return result


class Bench:
    """dq_logic in tb/dq_bench.sv with a word source closing its loops.

    The source is a model.receiver.Receiver or a Stream. Every change of the taps, trims or
    cal_en is passed to the source with its time, and the source gives one word on every
    clk_word edge.
    """

    def __init__(self, dut, source, ahead=True):
        self.dut = dut
        self.source = source
        self.ahead = ahead and isinstance(source, Receiver)
        self.logic = dut.u_logic
        self.train_unit = dut.u_logic.u_train
        self.code_log = []
        self.trace = []
        self.running = False
        self.new_codes = Event()

    # start-up

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.word8.value = 0
        dut.queue_on.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.we.value = 0
        dut.re.value = 0
        await ClockCycles(dut.clk, 4)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        await ClockCycles(dut.clk, 4)
        await FallingEdge(dut.clk)

    def codes(self):
        d = self.dut
        taps = (value(d.a_ref), value(d.a_hi), value(d.a_lo))
        trims = [value(d.trim0), value(d.trim1), value(d.trim2), value(d.trim3)]
        return taps, trims, value(d.cal_en)

    def start(self):
        taps, trims, cal_en = self.codes()
        self.source.set_codes(*taps, trims, cal_en, now_ns())
        self.code_log.append((now_ns(), taps, trims, cal_en))
        self.running = True
        if self.ahead:
            cocotb.start_soon(self._queue())
        else:
            cocotb.start_soon(self._words())
        cocotb.start_soon(self._codes())
        cocotb.start_soon(self._measurements())

    async def _words(self):
        dut = self.dut
        while self.running:
            await RisingEdge(dut.clk_word)
            dut.word8.value = self.source.word(now_ns())

    async def _queue(self):
        """The receiver's words through the bench's queue, planned ahead between code writes.

        Word k leaves the queue on the (k+1)th clk_word edge after start(), where _words would
        have written it. The queue is written at falling edges only, never on a delivery.
        """
        dut = self.dut
        await FallingEdge(dut.clk_word)
        now = get_sim_time("step")
        if now / STEPS_PER_NS != now_ns():
            raise BenchError(f"the sim step is not 1 ps (step {now}, {now_ns()} ns)")
        word_steps = round(WORD_NS * STEPS_PER_NS)
        plan = WordPlan(self.source, now + word_steps // 2, word_steps, STEPS_PER_NS)
        base = value(dut.queue_read)
        rows = [dut.queue[i] for i in range(QUEUE // ROW)]
        ring = bytearray(QUEUE)
        queued = 0
        while True:
            delivered = (get_sim_time("step") - plan.first_step) // word_steps + 1
            if (value(dut.queue_read) - base - delivered) % QUEUE:
                raise BenchError(f"the word queue is at {value(dut.queue_read)}, "
                                 f"{delivered} words after {base}")
            end = delivered + AHEAD
            try:
                changed = plan.plan(end, keep=delivered)
            except ValueError as error:
                raise BenchError(str(error)) from error
            touched = set()
            for k in range(min(changed, queued), end):
                place = (base + k) % QUEUE
                ring[place] = plan.word(k)
                touched.add(place // ROW)
            for row in touched:
                rows[row].value = int.from_bytes(ring[row * ROW:(row + 1) * ROW], "little")
            queued = end
            if not self.running:
                break
            if delivered == 0:
                dut.queue_on.value = 1
            self.new_codes.clear()
            await First(Timer(REFILL * WORD_NS, "ns"), self.new_codes.wait())
            if self.new_codes.is_set():
                await FallingEdge(dut.clk_word)

    async def _codes(self):
        d = self.dut
        watched = [d.a_ref, d.a_hi, d.a_lo, d.trim0, d.trim1, d.trim2, d.trim3, d.cal_en]
        while self.running:
            await First(*[ValueChange(s) for s in watched])
            await ReadOnly()
            taps, trims, cal_en = self.codes()
            t = now_ns()
            self.source.set_codes(*taps, trims, cal_en, t)
            self.code_log.append((t, taps, trims, cal_en))
            self.new_codes.set()
            await RisingEdge(d.clk)

    async def _measurements(self):
        u = self.train_unit
        c = self.logic.u_check
        while self.running:
            await RisingEdge(u.measure_done)
            await ReadOnly()
            step = value(u.step)
            self.trace.append({
                "t_ns": now_ns(),
                "step": STEP_NAMES[step] if step < len(STEP_NAMES) else str(step),
                "vref": value(u.vref), "w_pu": value(u.w_pu), "w_pd": value(u.w_pd),
                "a_ref": value(self.dut.a_ref), "a_hi": value(self.dut.a_hi),
                "a_lo": value(self.dut.a_lo),
                "trims": [value(self.dut.trim0), value(self.dut.trim1),
                          value(self.dut.trim2), value(self.dut.trim3)],
                "err_total": value(c.err_total), "err_after1": value(c.err_after1),
                "err_after0": value(c.err_after0), "err_run0": value(c.err_run0),
                "err_run1": value(c.err_run1),
                "ones": [value(u.ones[k]) for k in range(4)],
            })

    # register bus, driven on the falling edge of clk

    async def write(self, addr, data):
        d = self.dut
        await FallingEdge(d.clk)
        d.addr.value = addr
        d.wdata.value = data & 0xFFFF
        d.we.value = 1
        await FallingEdge(d.clk)
        d.we.value = 0

    async def read(self, addr):
        d = self.dut
        await FallingEdge(d.clk)
        d.addr.value = addr
        d.re.value = 1
        await FallingEdge(d.clk)
        d.re.value = 0
        return value(d.rdata)

    # training

    async def train(self, max_cycles):
        """Start the sequencer and wait for it to finish; a run past max_cycles raises."""
        await self.write(COMMAND, COMMAND_TRAIN)
        await ClockCycles(self.dut.clk, 2)
        waited = 0
        while True:
            status = await self.read(STATUS)
            if status & 0x2 and not status & 0x1:
                break
            # A timer, not 256 clock edges, because each edge would wake Python. It ends a
            # quarter cycle before the 256th falling edge, where the edge count would have ended.
            await Timer(256 * CLOCK_NS - CLOCK_NS / 4, "ns")
            waited += 258
            if waited > max_cycles:
                raise BenchError(f"training still running after {waited} cycles "
                                 f"(status {status:#06x})")
        return await self.results()

    async def results(self):
        flags = await self.read(FLAGS)
        named = {name: bool(flags >> i & 1) for i, name in enumerate(FLAG_NAMES)}
        trims = [await self.read(TRIM0 + k) for k in range(4)]
        cycles = await self.read(CYCLES_LOW) | await self.read(CYCLES_HIGH) << 16
        return {
            "vref": await self.read(VREF),
            "w_pu": await self.read(W_PU),
            "w_pd": await self.read(W_PD),
            "trims": trims,
            "timeouts": sum(named[name] for name in FLAG_NAMES[:TIMEOUT_FLAGS]),
            "flags": named,
            "offset_flags": await self.read(OFFSET_FLAGS),
            "anchors": {"low": await self.read(ANCHOR_LOW), "high": await self.read(ANCHOR_HIGH)},
            "ranges": {"w_pu": await self.read(RANGE_PU), "w_pd": await self.read(RANGE_PD)},
            "cycles": cycles,
            "self_test_range": [await self.read(OPEN_LOW), await self.read(OPEN_HIGH)],
        }

    async def budgets(self):
        """The six steps' budget exponents, offset first."""
        fields = []
        for address in (BUDGET_1_3, BUDGET_4_6):
            word = await self.read(address)
            fields += [word >> (BUDGET_FIELD * k) & 0x1F for k in range(3)]
        return fields

    async def set_budget(self, step, exponent):
        """Set one step's budget to 2^exponent cycles (step 1 is the offset step)."""
        fields = await self.budgets()
        fields[step - 1] = exponent
        for address, group in ((BUDGET_1_3, fields[:3]), (BUDGET_4_6, fields[3:])):
            await self.write(address, sum(n << (BUDGET_FIELD * k) for k, n in enumerate(group)))

    async def budget_cycles(self):
        """Cycles the six budgets allow together."""
        return sum(2 ** min(n, BUDGET_LOG_LAST) for n in await self.budgets())

    def stop(self):
        self.running = False


def write_trace(path, trace):
    """Codes and error counts of every measurement of a training run, one row each."""
    columns = ["index", "t_ns", "step", "vref", "w_pu", "w_pd", "a_ref", "a_hi", "a_lo",
               "trim0", "trim1", "trim2", "trim3", "err_total", "err_after1", "err_after0",
               "err_run0", "err_run1", "ones0", "ones1", "ones2", "ones3"]
    lines = [",".join(columns)]
    for i, row in enumerate(trace):
        fields = [i, f"{row['t_ns']:.1f}", row["step"], row["vref"], row["w_pu"], row["w_pd"],
                  row["a_ref"], row["a_hi"], row["a_lo"], *row["trims"], row["err_total"],
                  row["err_after1"], row["err_after0"], row["err_run0"], row["err_run1"],
                  *row["ones"]]
        lines.append(",".join(str(f) for f in fields))
    Path(path).write_text("\n".join(lines) + "\n")


def environment(name):
    """A setting passed to the simulation by its runner; a missing one raises."""
    if name not in os.environ:
        raise BenchError(f"the simulation was started without {name}")
    return os.environ[name]


def load_json(path):
    return json.loads(Path(path).read_text())
