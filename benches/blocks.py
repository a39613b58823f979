#!/usr/bin/env python3
"""hookback-dq blocks bench: pulse responses, summer, weights, trim, loop, clock and the model."""

import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import ckpath  # noqa: E402
import pulses  # noqa: E402
import summer  # noqa: E402
import trim  # noqa: E402
import txcal  # noqa: E402
import weights  # noqa: E402
# the pulse deck and its lead are also read through this module
from pulses import LEAD, STEP, TRAINING_PRBS, UI, pulse_deck  # noqa: E402,F401
from setup import (TAP_BASE, TAP_OFFSET, TAP_STEP, TAPS, TRIM_MID, BenchError,  # noqa: E402
                   Setup)
from steps import Ledger, cpu_seconds, run_steps  # noqa: E402

# The deserialiser's three UI and the word stage put a decision four 200 MHz words behind
# its bit; the lane bench measures the same latency on transistors.
PIPELINE_WORDS = 4

MODEL_NOTE = ("the edge eyes, sampling phase, V_mid and anchors, the *_optimum, *_trained, "
              "train_*, self_test_* and trim_trained_* figures and asym_margin_gain_pct and "
              "asym_margin_gain_free_pct are "
              "model figures; every other figure is from the circuit ({source})")


# Steps run by the worker processes

def loop_code(setup, code, summer_gain, centre):
    """One loop deck. Every failure in it is kept as the result, not raised (see loop_result)."""
    import loop

    try:
        return loop.code_figures(setup.header, setup.netlist, Path(setup.folder) / "loop",
                                 setup.vdd, setup.vddq, summer_gain, code, centre)
    except Exception as error:
        return BenchError(f"{type(error).__name__}: {error}")


def loop_result(by_code, summer_result, trips):
    """Figures of the three loop decks. A loop deck that runs but finds no settled step is a
    result of the circuit, not a broken bench: loop_ps is then left out, so its row fails for
    want of a figure, and the other rows of this run still print."""
    import loop

    figures = {}
    failed = [f"trim code {code}: {result}" for code, result in by_code.items()
              if isinstance(result, Exception)]
    if failed:
        figures["loop_measured"] = 0
        print(f"blocks.py: no loop_ps, {'; '.join(failed)}", file=sys.stderr)
        return figures
    try:
        combined = loop.combine(by_code, summer_result["gain"]["mid"], trips["ramp"])
    except Exception as error:
        figures["loop_measured"] = 0
        print(f"blocks.py: no loop_ps, {type(error).__name__}: {error}", file=sys.stderr)
        return figures
    figures["loop_measured"] = 1
    figures["loop_ps"] = combined["loop_ps"]
    for code, value in sorted(combined["by_code"].items()):
        figures[f"loop_ps_trim{code}"] = value
    figures["select_overlap_ps"] = combined["select_overlap_ps"]
    figures["loop_overdrive_mv"] = combined["overdrive_mv"]
    return figures


def kick_offset(pulsed, lag, ui=UI):
    """Where the pulse deck's samplers fired against where the lane's will, the model's
    sampling phase plus the summer's lag after a launch: (-UI/2, UI/2], positive when the
    deck fired early."""
    offset = (pulsed["phase"] + lag - pulsed["kick_s"]) % ui
    return offset - ui if offset > ui / 2 else offset


def trim_result(trimmed):
    figures = {"trim_range_mv": trimmed["range_mv"],
               "trim_range_low_mv": trimmed["range_low_mv"],
               "trim_range_high_mv": trimmed["range_high_mv"]}
    for unit, lsb in enumerate(trimmed["lsb_mv"]):
        figures[f"trim_lsb_unit{unit}_mv"] = lsb
    figures["trim_coarse_codes"] = len(trimmed["coarse_codes"])
    if trimmed["coarse_codes"]:
        print(f"blocks.py: ramp trips of trim codes {trimmed['coarse_codes']} are the wide "
              "pass's", file=sys.stderr)
    figures["trim_toggle_measured"] = 0 if trimmed["toggle_error"] else 1
    if trimmed["toggle_error"]:
        print(f"blocks.py: no toggle trips, {trimmed['toggle_error']}", file=sys.stderr)
    for code, value in sorted(trimmed["toggle_vs_ramp_mv"].items()):
        figures[f"trim_toggle_vs_ramp_code{code}_mv"] = value
    return figures


def clock_result(clock):
    figures = {"duty_pct": clock["duty_pct"]}
    for k, hop in enumerate(clock["hops_ps"]):
        figures[f"hop{k}_ps"] = hop
    figures["hop_error_ps"] = clock["hop_error_ps"]
    figures["jitter_ps_rms"] = clock["jitter_ps_rms"]
    figures["clock_swing_v"] = clock["swing_v"]
    return figures


# The slice for the model

def build_slice(setup, analog, ladder, ui=UI):
    pulsed, summed = analog["pulses"], analog["summer"]
    trimmed, weighed, clock = ladder["trim"], ladder["weights"], ladder["clock"]
    # the trip point is where d less V_REF flips the decision; the model adds its offset to d
    unit_offset = -trimmed["trip_mv"][TRIM_MID]
    return {
        "corner": setup.corner,
        "source": setup.source,
        "vdd": setup.vdd,
        "vddq": setup.vddq,
        "ui": ui,
        "edges": {"step": STEP, "rise": [float(v) for v in pulsed["rise"]],
                  "fall": [float(v) for v in pulsed["fall"]],
                  "vol": pulsed["vol"], "voh": pulsed["voh"]},
        "phase": analog["phase"],
        "summer": {"levels_v": summed["levels_v"], "gain": summed["gain"],
                   "offset_mv": {name: -value for name, value in summed["offset_mv"].items()},
                   "tau_ps": summed["tau_ps"]},
        "trim": {"lsb_mv": [float(v) for v in trimmed["lsb_mv"]],
                 "range_mv": trimmed["range_mv"],
                 "offset_mv": [unit_offset] * 4},
        "weights": {"pu_mv": weighed["pu_mv"], "pd_mv": weighed["pd_mv"]},
        "ladder": {"base": TAP_BASE, "step": TAP_STEP, "offset": TAP_OFFSET, "taps": TAPS},
        "line_tau_ns": ladder["line_tau_ns"],
        "pipeline_words": PIPELINE_WORDS,
        "noise_mv_rms": analog["noise"]["noise_mv_rms"],
        "noise_about": "summer with the sampler as load from .noise, and in quadrature the "
                       "sampler's own noise from .noise at the start of evaluation over its "
                       "integration time (benches/sampler_noise.py), both at the summer input",
        "jitter_ps_rms": float(np.sqrt(2.0)) * clock["jitter_ps_rms"],
        "jitter_about": "clock path jitter of one edge times sqrt(2), between two edges",
    }


# The model's rows

def train(setup, slice_path):
    folder = Path(setup.folder) / "train"
    out = folder / "train.json"
    folder.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    log = folder / "train.log"
    with open(log, "w") as handle:
        result = subprocess.run([sys.executable, str(ROOT / "tb" / "train.py"), "--slice",
                                 str(slice_path), "--out", str(out), "--dir", str(folder),
                                 "--prbs", str(TRAINING_PRBS)],
                                cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not out.exists():
        raise BenchError(f"training on the model failed (exit {result.returncode}, see {log})")
    try:
        trained = json.loads(out.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{out} is not JSON: {error}") from error
    if trained.get("pattern") != f"prbs{TRAINING_PRBS}":
        raise BenchError(f"training ran on {trained.get('pattern')!r}, not PRBS{TRAINING_PRBS}")
    return trained


def training_error(trained, optimum):
    """Worse of |W_PU trained - optimum| and |W_PD trained - optimum|, in codes."""
    for table, name in ((trained, "trained"), (optimum, "optimum")):
        for key in ("w_pu", "w_pd"):
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 15:
                raise BenchError(f"{name} {key} = {value!r} is not a 4-bit code")
    return max(abs(trained["w_pu"] - optimum["w_pu"]), abs(trained["w_pd"] - optimum["w_pd"]))


def model_figures(setup, slice_data, figures):
    from model.prbs import period
    from model.slice import load
    from model.train_target import optimum as train_optimum

    slice_path = Path(setup.folder) / "slice.json"
    slice_path.write_text(json.dumps(slice_data, indent=1))
    model = load(slice_path)
    bits = period(TRAINING_PRBS)
    best = train_optimum(model, bits)
    figures.update({
        "v_mid_v": best["v_mid"], "low_anchor_v": best["low_anchor"],
        "high_anchor_v": best["high_anchor"],
        "vref_optimum": best["vref"], "w_pu_optimum": best["w_pu"], "w_pd_optimum": best["w_pd"],
        "w_pu_optimum_mv": best["w_pu_mv"], "w_pd_optimum_mv": best["w_pd_mv"],
        "p_pu1_half_mv": best["p_pu1_half_mv"], "p_pd1_half_mv": best["p_pd1_half_mv"],
    })

    trained = train(setup, slice_path)
    figures.update({
        "vref_trained": trained["vref"], "w_pu_trained": trained["w_pu"],
        "w_pd_trained": trained["w_pd"],
        "anchor_low_code": trained["anchors"]["low"], "anchor_high_code": trained["anchors"]["high"],
        "train_cycles": trained["cycles"],
        "train_w_error_codes": training_error(trained, best),
        "train_timeouts": trained["timeouts"],
    })
    for unit, code in enumerate(trained["trims"]):
        figures[f"trim_trained_unit{unit}"] = code
    figures["self_test_low_code"], figures["self_test_high_code"] = trained["self_test_range"]
    for name, value in sorted(trained["flags"].items()):
        figures[f"train_flag_{name}"] = int(bool(value))

    # both weights against the best single weight, VREF at the trained anchor and then free
    from model.margin import asym_margin_gain_free_pct, asym_margin_gain_pct
    figures["asym_margin_gain_pct"] = asym_margin_gain_pct(model)
    figures["asym_margin_gain_free_pct"] = asym_margin_gain_free_pct(model)
    return best, trained


# The run: the block steps on two workers, then the model

def measure(setup, figures=None, model_rows=True, ui=UI, loop=True, clock=None):
    """Every block figure and the model's rows at the setup's corner: (figures, slice).

    figures, when given, is filled as the run goes, so a caller can print what was measured
    before a failure. Without model_rows the slice is written and checked but the optimum,
    the training and the margins are left to the caller, and without loop the two-unit loop
    decks are not run. ui sets the pulse run, the sampling phase search and the forwarded
    clock (two UI a period); the trim deck keeps its own 400 MHz unit clock. clock, when
    given, is filled with the clock path's running state that the pulse deck started from
    (ckpath.clock_state at the default capture), which ckpath.running_state can take.
    """
    figures = {} if figures is None else figures
    ledger = Ledger()
    folder = Path(setup.folder)

    # Each step runs in a process of its own, on two workers, so at most two ngspice runs
    # go at a time. A free worker takes the first step in this order whose inputs are ready.
    # The order keeps the long pulse run on one worker while the other runs the weights,
    # trim and clock, and leaves the loop decks for last. The loop decks drive unit k about
    # the trim deck's slow-ramp trips, found at 0.70 VDDQ against the loop's 0.697 VDDQ; the
    # static trips at the two levels differ by 0.04 mV.
    steps = {
        "pulse": ((), lambda done: ledger.run("pulse", pulses.pulse_figures, setup, ui)),
        "weights": ((), lambda done: ledger.run("weights", weights.weights_with_lines, setup)),
        "trips": ((), lambda done: ledger.run(
            "trim", trim.trip_search, setup.header, setup.netlist, folder / "trim")),
        "summer": (("pulse",), lambda done: ledger.run(
            "summer", summer.summer_with_noise, setup, done["pulse"][0]["levels"])),
        "trim": (("trips",), lambda done: ledger.run(
            "trim", trim.trim_figures, setup.header, setup.netlist, folder / "trim",
            done["trips"])),
        "tx": ((), lambda done: ledger.run("tx", txcal.tx_figures, setup)),
        "clock": ((), lambda done: ledger.run(
            "clock", ckpath.clock_figures, setup.header, setup.netlist, folder / "clock",
            setup.vdd, ckpath.HALF_SWING, 2 * ui)),
    }
    # The summer's headroom with the trim at its ends is the summer bench's (benches/headroom.py).
    loop_codes = _loop_module().TRIM_CODES if loop else ()
    for code in loop_codes:
        steps[f"loop{code}"] = (("summer", "trips"), lambda done, code=code: ledger.run(
            "loop", loop_code, setup, code, done["summer"][0]["gain"]["mid"],
            done["trips"]["ramp"][code]))
    done, failures = run_steps(steps)

    if "pulse" in done:
        figures.update(done["pulse"][1])
        if clock is not None:
            clock.update(done["pulse"][0]["clock_state"])
    if "summer" in done:
        figures.update(summer.figures_of(*done["summer"]))
    if "pulse" in done and "summer" in done:
        figures["pulse_kick_offset_ps"] = 1e12 * kick_offset(
            done["pulse"][0], done["summer"][0]["tau_ps"] * 1e-12, ui)
    if loop and "summer" in done and "trips" in done:
        by_code = {code: done.get(f"loop{code}", failures.get(f"loop{code}"))
                   for code in loop_codes}
        figures.update(loop_result(by_code, done["summer"][0], done["trips"]))
    if "weights" in done:
        figures["line_tau_ns"] = done["weights"][1]
        figures.update(weights.figures_of(done["weights"][0]))
    if "trim" in done:
        figures.update(trim_result(done["trim"]))
    if "clock" in done:
        figures.update(clock_result(done["clock"]))
    if "tx" in done:
        figures.update(done["tx"])
    figures.update(ledger.figures())
    if failures:
        first = next(iter(failures.values()))
        raise BenchError("; ".join(f"{name}: {error}" for name, error in failures.items())) \
            from first

    analog = {**done["pulse"][0], "summer": done["summer"][0], "noise": done["summer"][1]}
    ladder = {"weights": done["weights"][0], "trim": done["trim"], "clock": done["clock"],
              "line_tau_ns": done["weights"][1]}
    slice_data = build_slice(setup, analog, ladder, ui)
    if model_rows:
        from model import ModelError

        # Parameters outside the model's range (a weight table that falls, for one) are a
        # result of the circuit: the block figures still print, and the model's rows, left
        # without a figure, fail.
        start = cpu_seconds()
        try:
            model_figures(setup, slice_data, figures)
        except ModelError as error:
            figures["model_run"] = 0
            print(f"blocks.py: no model rows, {error}", file=sys.stderr)
        else:
            figures["model_run"] = 1
        figures["cpu_model_s"] = cpu_seconds() - start
    else:
        from model.slice import load
        (folder / "slice.json").write_text(json.dumps(slice_data, indent=1))
        load(slice_data)
    return figures, slice_data


def _loop_module():
    import loop
    return loop


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/blocks/CORNER)")
    parser.add_argument("--write-case", action="store_true",
                        help="copy the slice to tests/cases/slice_CORNER.json")
    argv = sys.argv[1:] if argv is None else list(argv)
    # benches/rx.py passes its own mode word along
    if argv[:1] == ["blocks"]:
        argv = argv[1:]
    args = parser.parse_args(argv)
    figures = {}
    try:
        setup = Setup(args.corner, args.dir, tag="blocks")
        figures, slice_data = measure(setup, figures)
    except Exception as error:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(f"blocks.py: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if args.write_case:
        target = ROOT / "tests" / "cases" / f"slice_{setup.corner}.json"
        shutil.copy(Path(setup.folder) / "slice.json", target)
        print(f"note: slice written to {target}", file=sys.stderr)
    print(f"note: {setup.source}, corner {setup.corner}, run folder {setup.folder}",
          file=sys.stderr)
    print(f"note: {MODEL_NOTE.format(source=setup.source)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
