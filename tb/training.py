"""cocotb test behind tb/train.py: one training run on the behavioural receiver."""

import json
from pathlib import Path

import cocotb

from bench import CONTROL, CONTROL_PRBS15, CONTROL_RELOCK, WINDOW, Bench, environment, write_trace
from model.prbs import period
from model.receiver import Receiver
from model.slice import load


@cocotb.test()
async def train_slice(dut):
    slice_path = environment("DQ_SLICE")
    order = int(environment("DQ_PRBS"))
    seed = int(environment("DQ_SEED"))
    window = int(environment("DQ_WINDOW"))
    out = Path(environment("DQ_OUT"))
    slice_data = load(slice_path)
    bits = period(order)

    ahead = environment("DQ_AHEAD") == "1"
    bench = Bench(dut, Receiver(slice_data, bits, seed=seed), ahead=ahead)
    await bench.reset()
    bench.start()
    control = CONTROL_RELOCK | (CONTROL_PRBS15 if order == 15 else 0)
    await bench.write(CONTROL, control)
    await bench.write(WINDOW, window)
    result = await bench.train(max_cycles=await bench.budget_cycles() + 1024)
    bench.stop()

    result.update({"slice": str(slice_path), "corner": slice_data.corner,
                   "slice_source": slice_data.source, "pattern": f"prbs{order}",
                   "seed": seed, "window_words": window, "measurements": len(bench.trace)})
    out.write_text(json.dumps(result, indent=1) + "\n")
    trace_path = environment("DQ_TRACE")
    if trace_path:
        write_trace(trace_path, bench.trace)
