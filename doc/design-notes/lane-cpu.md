# Lane deck far slower than planned

**What failed.** The first full transistor lane cost about 18 CPU-seconds a simulated
nanosecond, plus about 100 s just to read the netlist, against about 1.5 s a nanosecond planned.

**Cause.** ngspice expands each instance of the kit's MOS subcircuit with its own copies of
every bin's model card, and the expansion time grows with the square of the instance count
(250 instances 2.4 s, 1000 instances 30 s). The ladder holds about 1,000 of the deck's 2,500
instances and also took half of the transient time, because every one of its static devices is
evaluated at every step.

**Fix.** The lane deck uses KLU, a 25 ps maximum step and device bypass (1.6 times and 1.2
times faster in an 8 ns comparison). The ladder's instance count is the remaining lever.

## Lean ladder and the running state

The long deck of the lane was copied and rerun at tt with the first cut's codes (VREF 38,
W_PU 8, W_PD 6), each change on its own, and timed with ngspice's own counters (schematic,
user CPU of the one ngspice process).

| long deck, tt | read and set-up (s) | transient (s) | per simulated ns (s) | total (CPU-min) |
|---|---|---|---|---|
| first cut: 1,065-instance ladder, 30 ns settle, 379.5 ns | 92 | 1,808 | 4.76 | 29.2 |
| lean ladder (716 instances), running state, no settle, 351.7 ns | 75 | 1,432 | 4.07 | 24.4 |
| the same with the units' state, vntol 1e-5 and abstol 1e-10 | 77 | 1,266 | 3.60 | 22.3 |

The 283 MOS taken out of the ladder saved 0.69 s a simulated nanosecond, so the 618 MOS still
in it cost about 1.5 s of the 4.07 s, although they never switch during the run. The running
state saved the 28 ns of settle (about 115 s) for 43 s of its own run.

Both runs compared 508 bits with no error. The lean run's worst summer eye was 357 mV against
330 mV, because the first cut's duty loop was still settling in the compared window (duty of ck
49.33 % against 50.08 %), and its threshold-line disturbance at the sampling instants was
1.61 mV against 45.5 mV.

## Simulator options

Short copies of the lean deck (42 ns from the running state, about 60 bits) were run with one
option changed at a time, against a reference with a 5 ps maximum step and reltol 1e-4. The
figures are the worst differences from the reference at each unit's sampling edges, and the
worst unit's inner eye over those bits (reference 390.3 mV).

| options | transient (s) | eye (mV) | edge (ps) | summer sample (mV) | lines (mV) |
|---|---|---|---|---|---|
| reference: gear, KLU, bypass, 5 ps, reltol 1e-4 | 424 | 390.3 | 0 | 0 | 0 |
| lane: gear, KLU, bypass, 25 ps, reltol 1e-3 | 195 | 375.1 | 4.6 | 20.8 | 3.8 |
| trapezoidal instead of gear | 152 | 360.7 | 4.8 | 39.2 | 3.8 |
| 50 ps maximum step | 202 | 371.9 | 4.9 | 20.5 | 3.2 |
| reltol 2e-3 | 104 | 357.7 | 6.3 | 31.4 | 0.1 |
| vntol 1e-5, abstol 1e-10 | 146 | 375.2 | 4.7 | 19.9 | 3.5 |
| vntol 1e-4, abstol 1e-9 | 166 | 373.1 | 4.8 | 20.8 | 0.2 |
| vntol 1e-5, abstol 1e-10, chgtol 1e-13 | 133 | 348.4 | 7.5 | 42.4 | 3.5 |

Only the looser absolute tolerances are free: vntol 1e-5 V and abstol 1e-10 A keep every
figure of the lane's present options and take a quarter off the transient, because the lane's
nodes swing by hundreds of millivolts and its branch currents are microamperes and more. The
trapezoidal rule, a looser reltol and a looser chgtol are faster but lose 15 to 27 mV of eye, and a longer
maximum step saves nothing, because the step is set by the truncation error at the edges. Note
that the lane's present options are themselves 15 mV (4 %) below the tight reference on this
eye and place the sampling edges within 4.6 ps of it.

The whole long deck with the looser absolute tolerances (last row of the first table) kept its
figures: no error in 508 bits, worst summer eye 360.0 mV against 357.2 mV, threshold-line
disturbance 1.61 mV, latency 3.41 UI and 4.15 pJ/bit, sampling edges within 1.6 ps and summer
samples within 12 mV of the run with the lane's present options. It saved 12 % of the transient
rather than the 25 % of the short copy, partly because the machine was shared: two identical clock-path
runs at tt counted 62.9 and 48.5 CPU-seconds.

The long deck is still 22 CPU-minutes at tt, above the 20 allotted. The ladder's static
devices are the largest remaining cost (about 1.3 s of the 3.6 s a simulated nanosecond), and
its decoders are 57 % of its MOS. A ladder whose decoders are shared or built of fewer devices
is the next lever; the simulator options have no further free gain.

## The lane bench as a whole

**What failed.** With the blocks measurements, the sequencer's training and the running state
in front of it, the lane bench cost 45 CPU-minutes at tt against the 25 planned
(`signoff sim signoff/dq.toml lane --corner tt`, schematic, lean ladder). The long deck alone
took 1,677 s for 552 bits, the running state 15 s, training 13 s, and the blocks measurements
most of the remaining 1,000 s. With the first-cut ladder of 901 MOS the long deck took 1,833 s
(`python3 benches/rx.py lane --dir build/lane/tt1`, tt), so the lean ladder of 618 MOS saved
only 9 %. At ss the whole bench cost 24 CPU-minutes and its long deck 980 s
(`python3 benches/rx.py lane --corner ss --dir build/lane/ss1`).

**Cause.** The deck's cost is now spread over its blocks rather than held by the ladder, and
the long deck runs at about 5 CPU-seconds a simulated nanosecond with the first cut's options.

**Fix.** The long deck now runs with vntol 1e-5 and abstol 1e-10, which kept its figures in
the comparison above. The rest is not fixed: the blocks measurements and the long deck must both
shrink to bring the lane under its budget.
