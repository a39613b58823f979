"""Cases of the logic bench, each named by the finding it covers."""

import copy
import json

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles

from bench import (CONTROL, CONTROL_COUNT, CONTROL_PRBS15, CONTROL_RELOCK, COMMAND,
                   COMMAND_CLEAR, COMMAND_RESTART, ERR_AFTER0, ERR_AFTER1, ERR_RUN0, ERR_RUN1,
                   ERR_TOTAL, FLAG_NAMES, ROOT, SEED_LIMIT, STATUS, STEP_NAMES, TIMEOUT_FLAGS,
                   TRIM0, VREF, W_LOCK, W_PD, W_PU, WINDOW, WORDS, Bench, BenchError, Stream,
                   value)
from model.pda import pattern_levels
from model.prbs import period
from model.receiver import VREF_RESET, Receiver
from model.slice import load
from model.train_target import optimum, pattern_eyes
from open_range import open_range
from sim import FAILED_CHECKS

CASES = ROOT / "tests" / "cases"
PRBS7 = period(7)
PRBS15 = period(15)
MAX_CYCLES = {len(PRBS7): 400_000, len(PRBS15): 2_000_000}
# words counted per measurement: eight PRBS7 periods, or one PRBS15 period (the reset value)
WINDOW_WORDS = {len(PRBS7): 64, len(PRBS15): 2048}

# Training runs on PRBS15. PRBS7's one run of six 0s follows its run of seven 1s, so its
# long-run levels put V_mid high and clip the high search at ff (design note anchor-rule-offset).
TRAINING_PATTERN = PRBS15


def corner_slice(corner):
    """The corner's slice, written by the blocks bench."""
    path = CASES / f"slice_{corner}.json"
    if not path.is_file():
        raise BenchError(f"no slice file {path}")
    return path


class Checks:
    """The named checks of one case. Every check is made, and the case then fails with the
    names of those that failed, so a listed miss can name the checks it is expected to fail."""

    def __init__(self, log):
        self.log = log
        self.failed = []

    def __call__(self, name, condition, message):
        if condition:
            self.log.info("ok %s: %s", name, message)
        else:
            self.log.error("FAILED %s: %s", name, message)
            if name not in self.failed:
                self.failed.append(name)
        return bool(condition)

    def close(self):
        if self.failed:
            raise AssertionError(f"{FAILED_CHECKS} {' '.join(self.failed)}")


def raised(result, names=FLAG_NAMES):
    return [name for name in names if result["flags"][name]]


def tap_position(slice_data, voltage):
    return (voltage / slice_data.vddq - slice_data.tap_base) / slice_data.tap_step


async def start_receiver(dut, slice_data, bits=PRBS7, seed=1, offsets_mv=None):
    bench = Bench(dut, Receiver(slice_data, bits, seed=seed, offsets_mv=offsets_mv))
    await bench.reset()
    bench.start()
    return bench


async def train_slice(dut, slice_data, bits=PRBS7, seed=1, offsets_mv=None, control=None,
                      setup=True):
    """Train on the receiver of slice_data. With setup, CONTROL and WINDOW are written for the
    pattern first; without it the registers keep their reset values and the start command is
    the only write."""
    bench = await start_receiver(dut, slice_data, bits, seed, offsets_mv)
    if setup:
        long = len(bits) == len(PRBS15)
        if control is None:
            control = CONTROL_RELOCK | (CONTROL_PRBS15 if long else 0)
        await bench.write(CONTROL, control)
        await bench.write(WINDOW, WINDOW_WORDS[len(bits)])
    result = await bench.train(MAX_CYCLES[len(bits)])
    bench.stop()
    dut._log.info("trained %s", json.dumps(result))
    return result, bench


def against_optimum(dut, slice_data, result, bits=PRBS7):
    best = optimum(slice_data, bits)
    low = tap_position(slice_data, best["low_anchor"])
    high = tap_position(slice_data, best["high_anchor"])
    dut._log.info("optimum vref %d w_pu %d w_pd %d, trained vref %d w_pu %d w_pd %d",
                  best["vref"], best["w_pu"], best["w_pd"],
                  result["vref"], result["w_pu"], result["w_pd"])
    dut._log.info("anchors: model low %.2f high %.2f (tap), trained failing taps %d and %d",
                  low, high, result["anchors"]["low"], result["anchors"]["high"])

    # sub-eye centres over the pattern itself, which is all that the sequencer sees
    pattern = np.asarray(bits)
    levels = pattern_levels(slice_data.edges, pattern, slice_data.ui, slice_data.phase)
    before = np.roll(pattern, 1)
    centres = []
    for previous in (1, 0):
        ones = levels[(before == previous) & (pattern == 1)].min()
        zeros = levels[(before == previous) & (pattern == 0)].max()
        centres.append(0.5 * (ones + zeros))
    step = slice_data.weight_step
    dut._log.info("pattern's own sub-eye centres: W_PU %.1f and W_PD %.1f codes from V_mid "
                  "(optimum %.1f and %.1f mV, all patterns)",
                  (centres[0] - best["v_mid"]) / step, (best["v_mid"] - centres[1]) / step,
                  best["w_pu_mv"], best["w_pd_mv"])
    return best, low, high


async def corner_case(dut, corner, bits=TRAINING_PATTERN):
    """Train a corner's slice and hold the codes, flags and self-test against the model.

    On the training pattern the bench writes nothing but the start command, so the training
    runs on the registers' reset values (PRBS15, a window of 2048 words)."""
    path = corner_slice(corner)
    dut._log.info("slice %s", path)
    slice_data = load(path)
    from_reset = bits is TRAINING_PATTERN
    result, bench = await train_slice(dut, slice_data, bits, setup=not from_reset)
    best, _, _ = against_optimum(dut, slice_data, result, bits)
    check = Checks(dut._log)
    check("no_timeout", result["timeouts"] == 0, f"no time-out at {corner}")
    check("not_clipped", not raised(result, ["clipped_low", "clipped_high"]),
          f"no clipped range at {corner} ({raised(result)})")
    check("not_empty", not raised(result, ["empty_w_pu", "empty_w_pd", "empty_selftest"]),
          f"no empty range at {corner} ({raised(result)})")
    check("vref", abs(result["vref"] - best["vref"]) <= 1,
          f"anchor {result['vref']} within one code of V_mid {best['vref']} at {corner}")
    check("w_pu", abs(result["w_pu"] - best["w_pu"]) <= 2,
          f"W_PU {result['w_pu']} within two codes of {best['w_pu']} at {corner}")
    check("w_pd", abs(result["w_pd"] - best["w_pd"]) <= 2,
          f"W_PD {result['w_pd']} within two codes of {best['w_pd']} at {corner}")
    self_test(check, bench.source, bits, result)
    check.close()


def self_test(check, receiver, bits, result):
    """The self-test range holds the trained VREF and matches the model's own open range."""
    low, high = result["self_test_range"]
    check("self_test_holds_vref", low <= result["vref"] <= high,
          f"self-test range {low} to {high} holds VREF {result['vref']}")
    model = open_range(receiver, bits, result["vref"], result["w_pu"], result["w_pd"],
                       result["trims"])
    if model is None:
        check("self_test_model", False, f"the model has no open range at VREF {result['vref']}")
        return
    check("self_test_model", abs(low - model[0]) <= 1 and abs(high - model[1]) <= 1,
          f"self-test range {low} to {high} within one code of the model's {model[0]} to "
          f"{model[1]}")


@cocotb.test()
async def l9_train_tt(dut):
    """The tt slice trained from reset with one write: codes, flags and self-test (L9, S6, S8)."""
    await corner_case(dut, "tt")


@cocotb.test()
async def r4_train_ss(dut):
    """The ss slice trained from reset with one write: no clipped range (R4, S6, S8)."""
    await corner_case(dut, "ss")


@cocotb.test()
async def r4_train_ff(dut):
    """The ff slice trained from reset with one write: no clipped range (R4, S6, S8)."""
    await corner_case(dut, "ff")


@cocotb.test()
async def r4_train_ff_calibrated(dut):
    """The ff slice measured with the calibrated bench driver, trained from reset (R4, S6)."""
    await corner_case(dut, "ff_calibrated")


@cocotb.test()
async def r4_train_ff_prbs7(dut):
    """ff pulse responses trained on PRBS7, which clips the high search (a listed miss)."""
    await corner_case(dut, "ff", bits=PRBS7)


@cocotb.test()
async def offset_beyond_trim(dut):
    """A unit offset beyond the trim range ends the training in the offset time-out."""
    slice_data = load(CASES / "slice_example.json")
    reach = max(32 * max(slice_data.trim_lsb_mv), slice_data.trim_range_mv)
    offsets = [0.0, 2.5 * reach, 0.0, 0.0]
    result, _ = await train_slice(dut, slice_data, offsets_mv=offsets)
    check = Checks(dut._log)
    check("timeout_flag", result["flags"]["timeout_offset"], "offset time-out flag set")
    check("unit_flagged", result["offset_flags"] == 0b0010,
          f"unit 1 alone flagged ({result['offset_flags']:#x})")
    check("one_timeout", result["timeouts"] == 1, "no other time-out")
    check("ended_early", result["cycles"] < 20_000,
          f"ended after the offset step ({result['cycles']} cycles)")
    check.close()


@cocotb.test()
async def r3_closed_eye_trains(dut):
    """A channel whose W = 0 eye is closed still locks at W = 8 and trains."""
    slice_data = load(CASES / "logic_closed_w0.json")
    bits = np.asarray(PRBS7)
    levels = pattern_levels(slice_data.edges, bits, slice_data.ui, slice_data.phase)
    eye_w0 = levels[bits == 1].min() - levels[bits == 0].max()
    check = Checks(dut._log)
    check("eye_closed", eye_w0 < 0, f"the eye without DFE is closed ({eye_w0 * 1e3:.0f} mV)")
    result, _ = await train_slice(dut, slice_data)
    best, _, _ = against_optimum(dut, slice_data, result)
    check("no_timeout", result["timeouts"] == 0, "no time-out")
    check("w_pu", abs(result["w_pu"] - best["w_pu"]) <= 2,
          f"W_PU {result['w_pu']} near {best['w_pu']}")
    check("w_pd", abs(result["w_pd"] - best["w_pd"]) <= 2,
          f"W_PD {result['w_pd']} near {best['w_pd']}")
    check.close()


@cocotb.test()
async def r2_r15_asymmetry_both_orders(dut):
    """Asymmetric post-cursors in both orders give swapped codes, each near its optimum."""
    check = Checks(dut._log)
    trained = {}
    for name in ("logic_asym", "logic_asym_swapped"):
        slice_data = load(CASES / f"{name}.json")
        result, _ = await train_slice(dut, slice_data)
        best, _, _ = against_optimum(dut, slice_data, result)
        check("no_timeout", result["timeouts"] == 0, f"no time-out on {name}")
        check("w_pu", abs(result["w_pu"] - best["w_pu"]) <= 2,
              f"{name}: W_PU {result['w_pu']} within two codes of {best['w_pu']}")
        check("w_pd", abs(result["w_pd"] - best["w_pd"]) <= 2,
              f"{name}: W_PD {result['w_pd']} within two codes of {best['w_pd']}")
        trained[name] = result
    first, second = trained["logic_asym"], trained["logic_asym_swapped"]
    check("split_swaps", (first["w_pu"] - first["w_pd"]) * (second["w_pu"] - second["w_pd"]) < 0,
          f"the split swaps: {first['w_pu']}/{first['w_pd']} against "
          f"{second['w_pu']}/{second['w_pd']}")
    check.close()


@cocotb.test()
async def r1_prbs7_sent_as_prbs15(dut):
    """PRBS7 sent while the checker expects PRBS15 ends in the lock time-out, not a hang."""
    slice_data = load(CASES / "slice_example.json")
    result, _ = await train_slice(dut, slice_data,
                                  control=CONTROL_RELOCK | CONTROL_PRBS15)
    check = Checks(dut._log)
    check("timeout_flag", result["flags"]["timeout_lock"], "lock time-out flag set")
    check("one_timeout", result["timeouts"] == 1, "no other time-out")
    check("ended_early", result["cycles"] < 20_000, f"ended soon ({result['cycles']} cycles)")
    check.close()


def expected_classes(bits, errors):
    """Counts by class of injected errors, from the sent pattern alone."""
    count = {"total": 0, "after1": 0, "after0": 0, "run0": 0, "run1": 0}
    size = len(bits)
    for place in sorted(errors):
        count["total"] += 1
        if place - 1 in errors:
            continue
        history = [bits[(place - k) % size] for k in range(1, 6)]
        bit = bits[place % size]
        count["after1" if history[0] else "after0"] += 1
        if bit == 0 and not any(history):
            count["run0"] += 1
        if bit == 1 and all(history):
            count["run1"] += 1
    return count


def find_place(bits, start, wanted):
    """First bit number from start whose pattern history matches wanted(bit, history)."""
    size = len(bits)
    for place in range(start, start + 4 * size):
        history = [bits[(place - k) % size] for k in range(1, 6)]
        if wanted(bits[place % size], history):
            return place
    raise BenchError("no bit of the wanted class in the pattern")


async def lock_user(bench, prbs15=False, limit=600):
    control = CONTROL_RELOCK | CONTROL_COUNT | (CONTROL_PRBS15 if prbs15 else 0)
    await bench.write(CONTROL, control)
    await bench.write(COMMAND, COMMAND_RESTART)
    for _ in range(limit // 16):
        await ClockCycles(bench.dut.clk, 16)
        status = await bench.read(STATUS)
        if status & 0x4:
            return status
    raise BenchError(f"the checker did not lock (status {status:#06x})")


async def counters(bench):
    names = {"total": ERR_TOTAL, "after1": ERR_AFTER1, "after0": ERR_AFTER0,
             "run0": ERR_RUN0, "run1": ERR_RUN1}
    return {name: await bench.read(address) for name, address in names.items()}


@cocotb.test()
async def r1_one_error_counted_once(dut):
    """Each injected error counts once, in the class of the reference's previous bits."""
    check = Checks(dut._log)
    for order, bits in ((7, PRBS7), (15, PRBS15)):
        stream = Stream(bits)
        bench = Bench(dut, stream)
        await bench.reset()
        bench.start()
        await lock_user(bench, prbs15=(order == 15))
        await bench.write(COMMAND, COMMAND_CLEAR)
        place = stream.sent + 96
        wanted = [
            lambda bit, h: h[0] == 1 and not all(h),
            lambda bit, h: h[0] == 0 and any(h),
            lambda bit, h: bit == 0 and not any(h),
            lambda bit, h: bit == 1 and all(h),
        ]
        errors = []
        for rule in wanted:
            place = find_place(bits, place + 64, rule)
            errors.append(place)
        # two wrong bits in a row: the second is counted but never classed
        place = find_place(bits, place + 64, lambda bit, h: h[0] == 1)
        errors += [place, place + 1]
        stream.errors.update(errors)
        while stream.sent < max(errors) + 128:
            await ClockCycles(dut.clk, 8)
        found = await counters(bench)
        expected = expected_classes(bits, errors)
        bench.stop()
        check("classes", found == expected, f"PRBS{order}: counters {found} equal {expected}")
        check("once", found["total"] == len(errors), f"PRBS{order}: each error counted once")
    check.close()


@cocotb.test()
async def r1_lost_lock_and_reseed(dut):
    """A slipped bit loses the lock and re-seeds; a stream that is no PRBS ends in lock_fail."""
    check = Checks(dut._log)
    stream = Stream(PRBS7)
    bench = Bench(dut, stream)
    await bench.reset()
    bench.start()
    await lock_user(bench)
    status = await bench.read(STATUS)
    check("first_seed", (status >> 8 & 0xF) == 1, "locked on the first seed")
    stream.slips.add(stream.sent + 64)
    lost = False
    for _ in range(120):
        await ClockCycles(dut.clk, 2)
        lost = lost or not value(bench.logic.u_check.locked)
    check("lost", lost, "the slip loses the lock")
    status = await bench.read(STATUS)
    check("relocked", status & 0x4 and not status & 0x8, f"locked again (status {status:#06x})")
    check("one_reseed", (status >> 8 & 0xF) == 2, "after one re-seed")

    # bits that follow no PRBS
    rng = np.random.default_rng(5)
    stream.bits = [int(b) for b in rng.integers(0, 2, 4093)]
    await bench.write(SEED_LIMIT, 3)
    await bench.write(COMMAND, COMMAND_RESTART)
    await ClockCycles(dut.clk, 3 * 18 + 20)
    status = await bench.read(STATUS)
    bench.stop()
    check("lock_fail", status & 0x8 and not status & 0x4,
          f"lock_fail raised (status {status:#06x})")
    check("seed_limit", (status >> 8 & 0xF) == 3, "after the seed limit")
    check.close()


@cocotb.test()
async def r11_writes_during_traffic(dut):
    """Code writes during traffic move the three taps together and cost no error."""
    check = Checks(dut._log)
    slice_data = load(CASES / "logic_plain.json")
    best = optimum(slice_data, PRBS7)
    bench = await start_receiver(dut, slice_data)
    settings = {"vref": best["vref"], "w_pu": best["w_pu"], "w_pd": best["w_pd"]}
    for name, address in (("vref", VREF), ("w_pu", W_PU), ("w_pd", W_PD)):
        await bench.write(address, settings[name])
    await ClockCycles(dut.clk, 8)
    await lock_user(bench)
    await bench.write(COMMAND, COMMAND_CLEAR)

    def taps(s):
        a_ref = 15 + s["vref"]
        return (a_ref, a_ref + s["w_pu"], a_ref - s["w_pd"])

    allowed = {taps(settings)}
    start = len(bench.code_log)
    steps = [("vref", VREF, +1), ("w_pu", W_PU, +1), ("w_pd", W_PD, -1), ("vref", VREF, -2),
             ("w_pu", W_PU, -2), ("w_pd", W_PD, +2), ("vref", VREF, +1), ("w_pu", W_PU, +1),
             ("w_pd", W_PD, -1)]
    for name, address, change in steps:
        settings[name] += change
        allowed.add(taps(settings))
        await bench.write(address, settings[name])
        await ClockCycles(dut.clk, 24)
    await ClockCycles(dut.clk, 40)
    found = await counters(bench)
    words = await bench.read(WORDS)
    bench.stop()
    seen = [entry[1] for entry in bench.code_log[start:]]
    mixed = [triple for triple in seen if triple not in allowed]
    check("whole_settings", not mixed,
          f"every tap triple belongs to one register setting ({len(seen)} changes)")
    check("one_change_a_write", len(seen) == len(steps),
          f"one tap change per write ({len(seen)} for {len(steps)})")
    check("traffic", words > 100, f"traffic counted ({words} words)")
    check("no_error", found["total"] == 0, f"no error during the writes ({found['total']})")
    check.close()


@cocotb.test()
async def r11_latency_and_settling(dut):
    """Training with pipeline latency and line settling modelled gives the codes found without."""
    check = Checks(dut._log)
    base = json.loads((CASES / "logic_plain.json").read_text())
    ideal = copy.deepcopy(base)
    ideal["pipeline_words"] = 0
    ideal["line_tau_ns"] = 0.0
    modelled, _ = await train_slice(dut, load(base))
    without, _ = await train_slice(dut, load(ideal))
    keys = ("vref", "w_pu", "w_pd", "trims")
    check("same_codes", all(modelled[k] == without[k] for k in keys),
          f"same codes: {[modelled[k] for k in keys]} and {[without[k] for k in keys]}")
    check("no_timeout", modelled["timeouts"] == 0 and without["timeouts"] == 0, "no time-out")
    check.close()


def first_run(bits, length=6):
    """Index of the last 0 of the pattern's first run of `length` 0s."""
    size = bits.size
    return next(i for i in range(size) if not any(bits[(i - k) % size] for k in range(length)))


async def anchor_case(dut, name, bits=TRAINING_PATTERN):
    """Train a hand-made slice and hold its low anchor and VREF against the pattern's levels.

    Returns the checks, the result and the levels of the pattern's first run of six 0s."""
    slice_data = load(CASES / name)
    result, _ = await train_slice(dut, slice_data, bits)
    best, low, _ = against_optimum(dut, slice_data, result, bits)
    bits = np.asarray(bits)
    levels = pattern_levels(slice_data.edges, bits, slice_data.ui, slice_data.phase)
    run = first_run(bits)
    zeros = [levels[(run - 5 + k) % bits.size] for k in range(6)]
    dut._log.info("run of six 0s at %s mV", [round(z * 1e3) for z in zeros])
    check = Checks(dut._log)
    check("no_timeout", result["timeouts"] == 0, "no time-out")
    check("low_anchor", abs(result["anchors"]["low"] - np.floor(low)) <= 1,
          f"low anchor tap {result['anchors']['low']} within one tap of {np.floor(low):.0f}")
    check("vref", abs(result["vref"] - best["vref"]) <= 1,
          f"anchor {result['vref']} within one code of V_mid {best['vref']}")
    return check, result, zeros


@cocotb.test()
async def l10_second_zero_above_last(dut):
    """Run of six 0s falling steadily: the scanned V_LO meets the second 0 first."""
    check, result, zeros = await anchor_case(dut, "logic_plain.json")
    check("not_clipped", not result["flags"]["clipped_low"], "low search not clipped")
    check("zero_order", zeros[1] > zeros[5], "second 0 above the sixth")
    check.close()


@cocotb.test()
async def l10_second_zero_below_last(dut):
    """Run of six 0s with a dip: the second 0 lies below the sixth."""
    check, result, zeros = await anchor_case(dut, "logic_run_dip.json")
    check("not_clipped", not result["flags"]["clipped_low"], "low search not clipped")
    check("zero_order", zeros[1] < zeros[5], "second 0 below the sixth")
    check.close()


@cocotb.test()
async def l10_second_zero_below_last_prbs7(dut):
    """The same dip trained on PRBS7, whose sixth 0 is then never classed (a listed miss)."""
    check, result, zeros = await anchor_case(dut, "logic_run_dip.json", PRBS7)
    check("not_clipped", not result["flags"]["clipped_low"], "low search not clipped")
    check("zero_order", zeros[1] < zeros[5], "second 0 below the sixth")
    check.close()


async def held_case(dut, bits):
    """The slow fall: the first 0 after a long run of 1s lies above V_HI at the lock setting."""
    name = "logic_slow_fall.json"
    slice_data = load(CASES / name)
    pattern = np.asarray(bits)
    levels = pattern_levels(slice_data.edges, pattern, slice_data.ui, slice_data.phase)
    size = pattern.size
    first = [i for i in range(size)
             if pattern[i] == 0 and all(pattern[(i - k) % size] for k in range(1, 6))]
    lock_hi = slice_data.tap(slice_data.tap_offset + VREF_RESET + W_LOCK)
    highest = max(levels[i] for i in first)
    check, result, _ = await anchor_case(dut, name, bits)
    best = optimum(slice_data, bits)
    check("w_pu", abs(result["w_pu"] - best["w_pu"]) <= 2,
          f"W_PU {result['w_pu']} within two codes of {best['w_pu']}")
    check("w_pd", abs(result["w_pd"] - best["w_pd"]) <= 2,
          f"W_PD {result['w_pd']} within two codes of {best['w_pd']}")
    check("zero_above_held", highest > lock_hi,
          f"a first 0 after five 1s at {highest * 1e3:.0f} mV, above V_HI at lock "
          f"({lock_hi * 1e3:.0f} mV)")
    eye = pattern_eyes(slice_data.edges, slice_data.ui, slice_data.phase, pattern)["after1"]
    check("closed_flagged", eye["eye"] > 0 or result["flags"]["clipped_low"],
          f"the pattern's sub-eye after a 1 ({eye['eye'] * 1e3:.0f} mV) is open or the low "
          f"search is flagged clipped")
    missed = set(check.failed) & {"low_anchor", "vref", "w_pu", "w_pd"}
    clipped = raised(result, ["clipped_low", "clipped_high"])
    check("no_silent_miss", not missed or clipped,
          f"a missed {sorted(missed)} comes with a clipped flag ({clipped})")
    return check, result


@cocotb.test()
async def s7_zero_above_held_hi(dut):
    """A run's first 0 above V_HI at lock on PRBS15, whose sub-eye after a 1 is closed here."""
    check, _ = await held_case(dut, PRBS15)
    check.close()


@cocotb.test()
async def s7_zero_above_held_hi_prbs7(dut):
    """The same slice on PRBS7, whose run of six 0s follows the run of seven 1s."""
    check, _ = await held_case(dut, PRBS7)
    check.close()


async def timeout_case(dut, step):
    """Train with a budget of one cycle for one step: that step's time-out and nothing loaded.

    PRBS7 with a window of eight words keeps the steps before it short."""
    slice_data = load(CASES / "logic_plain.json")
    bench = await start_receiver(dut, slice_data, PRBS7)
    await bench.write(CONTROL, CONTROL_RELOCK)
    await bench.write(WINDOW, 8)
    await bench.set_budget(step, 0)
    before = [await bench.read(address) for address in (VREF, W_PU, W_PD)]
    before += [await bench.read(TRIM0 + k) for k in range(4)]
    result = await bench.train(await bench.budget_cycles() + 1024)
    bench.stop()
    dut._log.info("trained %s", json.dumps(result))
    after = [result["vref"], result["w_pu"], result["w_pd"], *result["trims"]]
    name = FLAG_NAMES[step - 1]
    check = Checks(dut._log)
    check("timeout_flag", result["flags"][name], f"{name} set")
    check("one_timeout", raised(result, FLAG_NAMES[:TIMEOUT_FLAGS]) == [name],
          f"no other time-out ({raised(result)})")
    check("nothing_loaded", after == before, f"codes {after} as before the training {before}")
    check.close()


@cocotb.test()
async def s8_timeout_offset(dut):
    """A one-cycle budget for the offset step sets its time-out flag."""
    await timeout_case(dut, STEP_NAMES.index("offset"))


@cocotb.test()
async def s8_timeout_lock(dut):
    """A one-cycle budget for the lock step sets its time-out flag."""
    await timeout_case(dut, STEP_NAMES.index("lock"))


@cocotb.test()
async def s8_timeout_anchor(dut):
    """A one-cycle budget for the anchor step sets its time-out flag."""
    await timeout_case(dut, STEP_NAMES.index("anchor"))


@cocotb.test()
async def s8_timeout_w_pu(dut):
    """A one-cycle budget for the W_PU step sets its time-out flag."""
    await timeout_case(dut, STEP_NAMES.index("w_pu"))


@cocotb.test()
async def s8_timeout_w_pd(dut):
    """A one-cycle budget for the W_PD step sets its time-out flag."""
    await timeout_case(dut, STEP_NAMES.index("w_pd"))


@cocotb.test()
async def s8_timeout_selftest(dut):
    """A one-cycle budget for the self-test sets its time-out flag."""
    await timeout_case(dut, STEP_NAMES.index("selftest"))
