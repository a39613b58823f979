# Offset bench over its compute budget

**What failed.** On the schematic the offset bench cost 71 to 126 CPU-s a mismatch sample
(`signoff sim signoff/dq.toml offset --corner tt -j 2`). With the drawn unit in all four
positions it cost 125 to 213 CPU-s a sample, 88.6 CPU-minutes over the row's 30 samples
against the 30 planned (CI run of commit 50fe1e1, extracted unit).

**Cause.** A sample is one ngspice process that runs the four units for 75 to 87 clock cycles
of 2.5 ns. The trim search takes 17 of them (one idle decision, then eight measurements of one
dropped and one counted decision). Each of the five levels takes 9 to 19 more, two of them
while the lines move. On top of that comes about 12 CPU-s of parsing and subcircuit expansion
before the first operating point.

The cost of a cycle is set by the circuit, not by the bench's settings. We profiled ten cycles of
the deck in cal (sample 1, `ngspice -b` with `rusage all`):

| Unit | Accepted / rejected points | Newton iterations | Transient CPU | CPU a iteration |
|---|---|---|---|---|
| extracted | 974 / 175 | 5023 | 14.3 s | 2.8 ms |
| schematic | 1127 / 286 | 6161 | 11.5 s | 1.9 ms |

The extracted unit has 153 devices (every finger on its own) and 594 wire capacitors against
92 devices in the schematic, so each iteration costs half as much again. The time step is held
by the truncation error, not by the 50 ps maximum: 100 and 200 ps maxima gave 970 and 983
accepted points. Pausing the transient four times a cycle, as the bench does, cost nothing
measurable.

Looser numerics do not help, because the bench's figures move with them. On sample 2
(`python3 benches/offset.py` in signoff's environment, tt, extracted) the residual was:

| Setting | Residual | Long-run low | Trim codes |
|---|---|---|---|
| 50 ps maximum step (kept) | 10.42 mV | 9.42 mV | 33 35 33 32 |
| 100 ps | 9.05 mV | 12.79 mV | 33 35 33 32 |
| 25 ps | 11.26 mV | 14.32 mV | 33 35 33 30 |
| chgtol 1e-13 | 18.50 mV | 20.27 mV | 34 32 32 28 |

Note that a sample's figures are therefore reproducible to about 1 to 2 mV at the row levels and
3 to 5 mV at the long-run low level under any change of the run, including a change of the
search path. The trim search is the most sensitive part. Near its flip a unit tends to repeat
its last decision, so the code it settles on can move by two (about 4 mV) when the decisions
before it change. Compare bench versions over the 30 samples, not sample by sample.

The dropped decision after each trim write is needed. Over 175 recorded runs it differed from
the counted decision in 447 of 5600 measurements, mostly at code 32 just after code 63.

**Fix.** Only in part, and the plan's 30 CPU-minutes are not met. The changes that keep what is
measured save 4 to 7 cycles a sample:

- The first level is the reset level (mid), where the trim ran, so the lines do not move after
  the trim and each unit drops one decision after cal instead of two.
- The levels go up from mid and then down (mid, +W(15), long-run high, -W(15), long-run low),
  and each search starts from its trip point at the nearest level measured so far, so -W(15)
  starts from mid rather than from the long-run high level.
- The summer outputs are no longer saved, since no figure reads them.

| Run (tt, extracted) | Before: cycles, CPU-s | After: cycles, CPU-s |
|---|---|---|
| sample 1 | 87, 155.7 | 80, 172.7 |
| sample 2 | 78, 148.6 | 75, 172.7 |
| sample 3, both at once | 78, 147.4 | 74, 146.6 |
| 30 samples | 68 to 87 (mean 76.5), 97 to 169; 59.6 CPU-minutes | 67 to 82 (mean 73.6), 78 to 153; 59.0 CPU-minutes |

Before is the committed bench: `signoff sim signoff/dq.toml offset --corner tt` for samples 1
and 2 and for the 30 samples, and the bench in signoff's environment for sample 3. After is the
present bench in the same ways. Its 30 samples ran on the unit with the cal tie on V_REF
(attempt 1 of offset-extracted.md), which has the same devices. The machine was shared with other
runs, so CPU-s varied with the load. Samples 1 and 2 after ran at a load average near 10
against about 2 before. Sample 3 ran both versions side by side and shows the saving to be
within the spread of a shared machine. The same 30 samples that cost 88.6 CPU-minutes in CI cost
59.6 here. The first version of the bench re-ran the operating point at every step and cost four
times as much.

Left for a decision: the long-run levels take 19 to 23 of the 74 to 80 cycles (27 to 30 %) of
samples 1 to 3, more than the trim search, and they are the least reproducible figures. `python3
benches/offset.py --row-levels` measures the three row levels only. Replaying the trip points of
30 extracted samples through the sequence with the tests' fake units gives 75.7 cycles a sample
with every level and 53.7 with the row levels alone, which would save about 30 % of the CPU.

## Second pass: the row levels

**What failed.** With `--row-levels` the bench cost 50.6 CPU-minutes over its 30 samples in the
last CI run, about 100 CPU-s a sample on the extracted unit, against 25 planned.

**Where the time goes.** We timed ngspice's own CPU for each pipe command on sample 1, run by
the earlier bench in signoff's environment (its header and netlist, tt, extracted unit, load
average near 10). Reading the deck took 14 CPU-s and the transient 139 CPU-s, and everything else
less than 2 CPU-s. The transient ran 51 cycles at 593 Newton iterations and 119 accepted time
points a cycle. Reading the deck grows faster than the unit count (2.2, 4.6 and 13 CPU-s for one,
two and four units), and `perf` puts 40 % of it in string comparison inside ngspice's lookups of
the kit's copied bin models, which the bench cannot change. In HSPICE mode ngspice reads the
same deck in 2.5 CPU-s, but it draws other mismatch values for the same seed (sample 1's summer
cal outputs are -9.6, 11.4, -16.2 and -4.7 mV against -15.3, -17.2, 0.3 and -3.5 mV), so the
sample would no longer be signoff's sample 1, and signoff runs without it.

A sample's figures are chaotic in every part of the run. Moving each read of the earlier bench
by 1 ps took sample 1 from 51 to 47 cycles, from trim codes 37 41 34 32 to 37 42 36 34 and from
5.57 to 4.78 mV. A bench version is therefore judged on several samples at once, by its cycles,
its Newton iterations (which do not depend on the machine's load) and the spread of its figures.

**Attempts.** The table gives samples 1 to 6 of each version. Each sample ran the bench's
`run()` with the row levels, as `python3 benches/offset.py --row-levels` does, in signoff's
environment (its header for that seed and the extracted netlist that `signoff sim
signoff/dq.toml offset --corner tt` wrote), from a short wrapper under `build/` that also reads
ngspice's CPU after each pipe command. Paired CPU comes from the earlier bench and the attempt
run side by side, so that both saw the same load. Attempts 2 and 3 were paired at different
loads, so the earlier bench has a figure for each.

| Attempt | Cycles | Newton iterations, 6 samples | CPU a sample | Residual, best to worst | 0s above 1s, worst |
|---|---|---|---|---|---|
| earlier bench | 49 to 56, mean 52.7 | 187,906 | 108.5 and 126.0 CPU-s | 4.91 to 7.11 mV | 1.0 to 5.1 mV |
| 1: smooth clock, two reads a cycle | 47 to 61 | 487 a cycle | 119.8 against 149.9 (sample 2, paired) | 6.09 to 9.72 mV | 4.7 to 6.8 mV |
| 2: shorter trim start and level moves (kept) | 44 to 50, mean 47.3 | 169,496 (-9.8 %) | 98.3 against 108.5 (paired) | 4.63 to 7.17 mV | 0.5 to 1.9 mV |
| 3: search starts (kept) | 43 to 48, mean 46.2 | 165,311 (-12.0 %) | 109.0 against 126.0 (paired) | 4.09 to 8.24 mV | 0.0 to 2.3 mV |

The trim codes of attempts 2 and 3 are the earlier bench's but for a few units (sample 1:
37 42 34 32 against 37 41 34 32; sample 2: 34 34 32 34 against 36 34 30 34; sample 5: 34 38 34 34
in both).

Attempt 1 made each cycle cheaper. Each clock source became a square wave with tanh edges of the
same 40 ps (10 to 90 %), which sets no breakpoints, and the clocks at the units kept their edges
within 1 ps (77.7 against 77.0 ps rising, 45.5 against 44.5 ps falling). The transient paused
twice a cycle instead of four times and read two units from their SR latches each time. Together
they cut the Newton iterations of a cycle from 593 to 487. The decisions became inconsistent,
though: the worst overlap of 0s above 1s rose to 5 to 7 mV, the searches took more cycles and
the residual rose by about 3 mV on samples 1 to 4 (9.67, 9.66, 6.94 and 9.72 mV against 5.57,
6.37, 4.91 and 7.11 mV). Each change alone did it. Tanh clocks with four reads gave 9.22 and
10.10 mV on samples 1 and 4, and PULSE clocks with two reads gave 6.94 mV on sample 1 with 7.6
mV of overlap, where PULSE clocks with four reads gave 5.15 mV with 0.8 mV. A decision near
balance depends on the time steps at the start of its evaluation, and the PULSE corners and the
restart after each read put short steps there (the reads fall 75 ps after the next unit's edge).
This is a change of numerics that moves the figure, so it was dropped. In the same attempt the
level was a B source that switched at a set time, and on sample 3 ngspice settled on a wrong
operating point with it (nbias at 1.30 V against 0.90 V, clk0 at 0.36 V with its inverter's
input high). The bench now checks that every clock is low in both operating points.

Attempt 2 keeps the earlier bench's numerics and cuts cycles:

- The trim starts at code 0, written 1 ns before the first edge, where it spent an idle decision
  at code 32 before. The operating point stays at code 32, because at code 0 ngspice finds the
  same wrong point as above.
- Codes 0 and 63 count their first decision. Their overdrive is the trim's half range, about
  33 mV. Over the 224 measurements of seven runs of the earlier bench, the dropped decision
  differed from the counted one 9 times, all in the halvings. The bench fails a sample whose
  trim lands within 8 codes of an end, where that would no longer hold.
- Each unit leaves cal right after its own last trim decision, so unit 0 does not wait for unit
  3's read, and drops one decision as before.
- A level move drives the lines for 1.25 ns (two reads) instead of 5 ns, and decisions count from
  0.5 ns after the landing. The lines and the data tracks share one time constant, so a late read
  lands them together and d less V_REF is unchanged. On sample 1, V_REF was 2.4 to 3.4 mV short
  of the level at the first counted decisions after a move and within 1.5 mV a few cycles later.
  At mid, where nothing moves, it sat 1.4 to 2.1 mV below the level from the units' kicks.

Attempt 3 starts the first level's searches with a 2 mV step instead of 4 mV, and starts the
second search of a unit at its sibling's trip moved by the unit's own hysteresis at the nearest
level, where the sibling's trip alone was taken before.

Two search changes were tried on the trip points of samples 1 to 4 with the tests' fake units and
not built. A level shift shared among the four units gave 29.4 cycles for the three levels against
30.0, and stopping the searches that cannot be the worst gave 26.7, but it leaves the printed
per-unit offsets coarser.

The first 30-sample run of attempt 3 stopped on samples 13, 19 and 23, each at one decision whose
sampler outputs were both still low 0.95 ns after its edge (sample 13, unit 1, cycle 27: outp at
0.38 V and outn at 0.2 mV). The earlier bench read such a decision from whichever output was
lower at 0.7 ns. The bench now reads it from the SR latch after the reset, 1.8 ns after the edge,
as the deserialiser would, and fails only when the latch holds none either. Its other 27 samples
gave 3.62 to 8.24 mV and 41 to 49 cycles.

**Result.** Attempts 2 and 3 are kept. Over the row's 30 samples (`signoff sim signoff/dq.toml
offset --corner tt -j 2`, extracted unit, after `make layout`) the residual is 3.62 to 8.24 mV
(median 5.69 mV), none over the row, with 41 to 49 cycles (mean 46.3), trim codes 24 to 42 and
at most 5.0 mV of overlap. The README's CI run gave 3.10 to 9.90 mV. The 30 samples cost
52.2 CPU-minutes here (79 to 144 CPU-s a sample), on a machine shared with other runs at a load
average of 7 to 8, so that figure does not compare with CI's. Run beside the earlier bench on
samples 1 to 6, the kept bench cost 109.0 against 126.0 CPU-s a sample (13.5 % less) and 12 %
fewer Newton iterations, so in CI it should cost about 44 CPU-minutes where it cost 50.6.

**What is left.** The 25 CPU-minutes are not met. The trim search takes 14 cycles and cal one
more, and each level about 10: a unit needs 7.8 tests on average to bracket both trip points,
and the level waits for the slowest of four. That is about 45 cycles at the earlier bench's
590 Newton iterations a cycle. Half the cost needs a cheaper cycle, which moves the figure
(attempt 1), or fewer tests, which means a coarser resolution or fewer levels than the row asks.
