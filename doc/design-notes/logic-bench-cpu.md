# Logic bench and model training over their CPU share

**What failed.** The logic bench (`python3 tb/run_cases.py`) took 712 CPU-s and 15.2 minutes
of wall time in one simulator, and one training on the model (`python3 tb/train.py --slice
tests/cases/slice_CORNER.json`, PRBS15) took 139 to 149 CPU-s. Training runs inside every
blocks and lane bench, so together with the bench and its rerun under the fault
logic_classes these runs were the largest share of CI after the transistor decks. All figures
in this note were taken on the shared CI machine at a load of 9 to 13 on its 8 cores (model
receiver, RTL in Icarus 13), so they run higher than on a quiet machine.

**Cause.** cocotb woke Python on every 200 MHz word edge, 714,036 times in one PRBS15
training at tt, and the behavioural receiver then decided the word's eight bits one at a time
in Python, at about 72 µs a word. Under cProfile the receiver took 240 s and the trigger
handling most of the other 150 s of 390 s. The status poll between two register reads also
woke Python on each of 256 clock edges. Icarus itself costs about 23 µs a cycle with the logic
idle, and several times that while the sequencer trains, which is now most of what is left.

**Fix.** The words are planned ahead (`tb/word_plan.py`). The receiver's noise and jitter
draws are taken in blocks in the order `Receiver.word` takes them, and every bit is decided
in numpy with the same floating-point operations in the same order, with `math.exp` for the
settling lines. The DFE feedback from bit to bit is resolved afterwards, because each bit
either decides the same after a 0 and a 1, repeats the bit before or inverts it. The
testbench top (`tb/dq_bench.sv`) holds a queue of 1,024 words in 32-word rows and hands out
one word per clk_word edge, where the bench used to write it. Python tops the queue up every
256 words and keeps it 512 words ahead.

A code write only changes the words whose bits are decided after it. With the four-word
pipeline these leave the queue at least 20 ns after the write, so the bench rewrites them at
the next falling edge and raises if a changed word was already delivered. The poll waits on
one timer that ends where the 256th edge would have ended it, and BLAS is kept to one thread
because its idle threads were spinning beside vvp (about 4 % of the samples). The cases of the
logic bench run three at a time, each in its own simulator and folder on one compiled image,
and their results print in the declared order as before.

| run (Icarus, model) | CPU-s before | CPU-s after | wall before | wall after |
|---|---|---|---|---|
| `tb/train.py`, tt, PRBS15 | 139.0 | 58.6 | 2:57 | 3:01 |
| `tb/train.py`, ss, PRBS15 | 148.5 | 65.8 | 3:08 | 1:20 |
| `tb/train.py`, ff, PRBS15 | 146.6 | 55.6 | 3:05 | 0:56 |
| `tb/run_cases.py`, 16 cases and the reset test | 712.4 | 300.4 | 15:14 | 4:12 |

The wall times follow the machine's load more than the run, which is why tt took longer
after than its CPU time. The three trainings return the same train.json in every field and
the same `--trace` file row for row, and the 14 trainings inside the logic bench log the same
codes, with the same 14 passes and the same two listed misses. `tests/test_tb_words.py`
compares the planned words with `Receiver.word` over random code writes, and
`tests/test_train_ahead.py` compares a whole PRBS7 training with `tb/train.py
--word-by-word`, which keeps the old path as the reference.

Verilator 5.046 was tried in place of Icarus through cocotb and left out. Its build costs
about 30 CPU-s, and the first PRBS7 training at tt did not match Icarus even word by word,
because the first offset measurement saw the trim write late. The training's own cycles
(357,000 at tt) were not shortened, because a different settle time, window or budget would
change the codes.

## Second round: more cases in less time

**What failed.** The review's cases (training from reset, the slow fall on two patterns, the
self-test against the model and a time-out case per step) add a PRBS15 training, a PRBS7
training and six short runs to the bench, which already took 349.7 CPU-s for 16 cases and the
reset test (`python3 tb/run_cases.py --jobs 2`, commit 348c7a2, machine load 9 to 15). CI runs
the bench twice, once more for the fault logic_classes, against about 6 CPU-minutes each.

**Cause.** Six PRBS15 trainings of about 357,000 cycles each are most of the bench. Under
`perf`, Icarus spent most of a training cycle in behavioural code that reads vectors through
dynamic casts: the loop that adds each word's ones per unit, the saturating-add function of
the checker's six counters, and an `always_comb` block for the reference bits that Icarus wakes
on every bit of the history. A plain Verilog test bench written for this measurement and not
kept, which trains on ideal PRBS15 data, took 20.1 CPU-s for 150,000 cycles.

**Fix.** The loop is unrolled, the counters add through continuous assignments one bit wider
than the counter, and the reference bits are continuous assignments, with no change to the
logic. That bench then took 11.6 to 13 CPU-s (runs on a loaded machine vary by about a
third). Writing the population counts as adder trees instead of `$countones` made it slower
(31.5 CPU-s), so `$countones` stays. The short cases run one after another in one simulator
(`SHARED` in `tb/run_cases.py`), which saves a start-up each, and the corner cases train from
reset, so the training from reset values needs no run of its own.

| run (`python3 tb/run_cases.py --jobs 2`) | cases | CPU-s | wall |
|---|---|---|---|
| commit 348c7a2 | 16 and the reset test | 349.7 | 7:58 |
| this round | 23 and the reset test | 250.0 | 2:22 |
| the same with signoff/faults/logic_classes.patch applied (`--root` a patched copy) | 23 and the reset test | 307.7 (12 failures) | 2:42 |

The machine's load fell from about 12 to about 7 between the first and the last of these runs,
which accounts for part of the drop in CPU time. An earlier full run of this round, before the
last RTL changes and at a load of about 10, took 288.8 CPU-s. Both runs stay within the 6
CPU-minutes that CI allows each.
