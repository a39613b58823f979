"""Bench step runner: order, inputs, at most two steps at a time, failures, CPU per step."""

import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import steps as bench_steps  # noqa: E402


class Recorder:
    def __init__(self):
        self.lock = threading.Lock()
        self.started = []
        self.active = 0
        self.most = 0

    def step(self, name, value, hold=0.05, fail=False):
        def function(done):
            with self.lock:
                self.started.append(name)
                self.active += 1
                self.most = max(self.most, self.active)
            time.sleep(hold)
            with self.lock:
                self.active -= 1
            if fail:
                raise RuntimeError(f"{name} broke")
            return value(done) if callable(value) else value
        return function


def test_inputs_reach_the_steps_that_need_them():
    record = Recorder()
    steps = {
        "a": ((), record.step("a", 2)),
        "b": ((), record.step("b", 3)),
        "c": (("a", "b"), record.step("c", lambda done: done["a"] * done["b"])),
        "d": (("c",), record.step("d", lambda done: done["c"] + 1)),
    }
    results, failures = bench_steps.run_steps(steps)
    assert failures == {}
    assert results == {"a": 2, "b": 3, "c": 6, "d": 7}
    assert record.started.index("c") > max(record.started.index("a"), record.started.index("b"))


def test_never_more_than_two_at_once():
    record = Recorder()
    steps = {f"s{k}": ((), record.step(f"s{k}", k)) for k in range(6)}
    results, failures = bench_steps.run_steps(steps)
    assert failures == {} and len(results) == 6
    assert record.most == 2


def test_first_ready_step_in_order_is_taken():
    record = Recorder()
    # with one worker the order is that of the table, except where a step waits on an input
    steps = {
        "late": (("early",), record.step("late", 0, hold=0.0)),
        "early": ((), record.step("early", 0, hold=0.0)),
        "other": ((), record.step("other", 0, hold=0.0)),
    }
    bench_steps.run_steps(steps, workers=1)
    assert record.started == ["early", "late", "other"]


def test_failure_stops_its_dependants_only():
    record = Recorder()
    steps = {
        "a": ((), record.step("a", 0, fail=True)),
        "b": (("a",), record.step("b", 0)),
        "c": (("b",), record.step("c", 0)),
        "d": ((), record.step("d", 5)),
    }
    results, failures = bench_steps.run_steps(steps)
    assert results == {"d": 5}
    assert set(failures) == {"a", "b", "c"}
    assert isinstance(failures["a"], RuntimeError)
    assert isinstance(failures["c"], bench_steps.StepError)
    assert "b" not in record.started and "c" not in record.started


def test_unknown_input_is_refused():
    with pytest.raises(bench_steps.StepError):
        bench_steps.run_steps({"a": (("nothing",), lambda done: 0)})


def test_steps_waiting_on_each_other_fail():
    steps = {"a": (("b",), lambda done: 0), "b": (("a",), lambda done: 0)}
    results, failures = bench_steps.run_steps(steps)
    assert results == {}
    assert "schedule" in failures


# steps in processes of their own

def test_ledger_returns_the_result_and_books_its_cpu():
    import math
    ledger = bench_steps.Ledger()
    assert ledger.run("factorial", math.factorial, 10) == 3628800
    first = ledger.figures()["cpu_factorial_s"]
    assert first > 0
    ledger.run("factorial", math.factorial, 5)
    assert ledger.figures()["cpu_factorial_s"] > first
    assert list(ledger.figures()) == ["cpu_factorial_s"]


def test_ledger_passes_a_failure_on_as_a_bench_error():
    import math
    ledger = bench_steps.Ledger()
    with pytest.raises(bench_steps.BenchError, match="ValueError"):
        ledger.run("factorial", math.factorial, -1)
    assert ledger.figures() == {}
