"""Bench steps on a pool of two workers, with the CPU time of each step."""

import multiprocessing
import os
import resource
import threading
from concurrent.futures import ProcessPoolExecutor

from setup import BenchError


class StepError(BenchError):
    pass


def cpu_seconds():
    """User and system time of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_steps(steps, workers=2):
    """Run steps on a pool of worker threads: ({name: result}, {name: error}).

    steps is an ordered {name: (needs, function)}. A function gets the results so far once
    every step it needs has one, and a free worker takes the first such step in the order.
    A step whose inputs failed is not run and fails in turn, while the others still run.
    """
    for name, (needs, _) in steps.items():
        unknown = set(needs) - set(steps)
        if unknown:
            raise StepError(f"step {name} needs unknown steps {sorted(unknown)}")
    waiting = dict(steps)
    results, failures = {}, {}
    running = set()
    change = threading.Condition()

    def take():
        while True:
            for name, (needs, _) in list(waiting.items()):
                lost = [need for need in needs if need in failures]
                if lost:
                    del waiting[name]
                    failures[name] = StepError(f"{name} not run, {', '.join(lost)} failed")
            for name, (needs, function) in waiting.items():
                if all(need in results for need in needs):
                    del waiting[name]
                    running.add(name)
                    return name, function
            if not waiting:
                return None, None
            if not running:
                raise StepError(f"steps {sorted(waiting)} wait on each other")
            change.wait()

    def work():
        while True:
            with change:
                try:
                    name, function = take()
                except StepError as error:
                    failures.setdefault("schedule", error)
                    waiting.clear()
                    change.notify_all()
                    return
            if name is None:
                return
            try:
                result, error = function(results), None
            except Exception as caught:
                result, error = None, caught
            with change:
                if error is None:
                    results[name] = result
                else:
                    failures[name] = error
                running.discard(name)
                change.notify_all()

    threads = [threading.Thread(target=work, name=f"step-{k}") for k in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results, failures


# numpy's BLAS starts a thread per core in every process that imports it, which cost each
# step's process a quarter of a CPU-second; the benches' Python work is single-threaded.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

# A step runs in a process of its own, started fresh, so that the CPU time it reports covers
# exactly its own work and the ngspice runs it waited for, while the other worker runs
# another step beside it. The process is spawned, not forked, because the parent has threads.
SPAWN = multiprocessing.get_context("spawn")


def _timed(function, args):
    try:
        result = function(*args)
    except BenchError:
        raise
    except Exception as error:
        # the error crosses back by pickling, so it goes as a plain bench error
        raise BenchError(f"{type(error).__name__}: {error}") from None
    return result, cpu_seconds()


class Ledger:
    """CPU seconds of each named step, filled as steps end in their own processes."""

    def __init__(self):
        self.seconds = {}
        self.lock = threading.Lock()

    def add(self, name, seconds):
        with self.lock:
            self.seconds[name] = self.seconds.get(name, 0.0) + seconds

    def run(self, name, function, *args):
        """function(*args) in a fresh process; its CPU time is booked under name."""
        with ProcessPoolExecutor(max_workers=1, mp_context=SPAWN) as pool:
            result, seconds = pool.submit(_timed, function, args).result()
        self.add(name, seconds)
        return result

    def figures(self):
        with self.lock:
            return {f"cpu_{name}_s": seconds for name, seconds in self.seconds.items()}
