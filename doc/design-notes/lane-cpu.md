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

## Progress while the lane runs

**What failed.** `make lane` on a fresh clone printed nothing for 17 of its 18 minutes.

**Cause.** The lane printed its figures and its CPU split only at the end. ngspice writes its
own progress (a `Reference value` line every quarter of a CPU-second, ended by a carriage
return), and that went into the long deck's log.

**Fix.** `benches/lane.py` prints on stderr when each step starts and ends (block decks,
training on the model, running state, long deck, model comparison) with the CPU spent so far,
counting the ngspice runs still under way. While the block decks run, a line every 60 s of wall
time names the decks in flight. The long deck runs with ngspice's output on a pipe, and the
lane reads the simulated time from it and prints a line at every tenth of the transient with
the deck's own CPU. ngspice prints the same lines whether or not they are read, so the deck
itself is unchanged. stdout still carries only the `name = number` figures, and no progress
line has that form. A lane run at tt printed:

```
lane tt: block decks done in 192 CPU-s, 193 so far
lane tt: training on the model done in 48 CPU-s, 241 so far
lane tt: running state done in 41 CPU-s, 282 so far
lane tt: lane.sp read, transient under way, 81 CPU-s in ngspice
lane tt: lane.sp at 34.8 of 347.4 ns (10%), 201 CPU-s in ngspice, 484 so far
...
lane tt: long deck, 552 bits in 1 deck done in 1231 CPU-s, 1513 so far
```

Note that under `signoff sim` the bench's stdout and stderr both go to its `command.log`, so
these lines are read there (for example with `tail -f`) rather than on the terminal.

## Where the long deck's time goes

The long deck was copied from a lane run at tt (`python3 benches/rx.py lane --dir
build/lane/tt0`, schematic, codes VREF 41, W_PU 7, W_PD 7) and cut to 30 ns from the running
state, about 48 bits. Each copy changes one thing and runs with `.option acct`. The machine was
shared with other runs, so the same copy took between 189 and 237 CPU-s. The iteration and
time-point counts are exact, and the transient time per Newton iteration is the median where a
copy ran more than once.

| copy | MOS | equations | iterations | time points (rejected) | transient per iteration (ms, wall) | user CPU (s) |
|---|---|---|---|---|---|---|
| lane deck as run | 1,502 | 8,826 | 13,627 | 3,382 (760) | 9.7 | 189 to 237 |
| ladder replaced by three taps through 450 ohm and 17 pF | 884 | 5,432 | 13,612 | 3,387 (771) | 5.5 | 83, 96 |
| ladder switches only, selects from ideal levels | 1,148 | 7,059 | 13,632 | 3,372 (760) | 7.6 | 166 |
| ladder decoders only, lines from ideal taps | 1,238 | 7,473 | 13,592 | 3,392 (776) | 7.7 | 171 |
| deserialiser removed | 1,066 | 6,475 | 13,094 | 3,357 (751) | 7.0 | 128, 136 |
| link replaced by a 2 nH inductor | 1,502 | 8,373 | 13,665 | 3,381 (777) | 9.3 | 235 |
| channel of 16 sections instead of 32 | 1,502 | 8,602 | 13,490 | 3,339 (749) | 9.1 | 209 |
| transmitter removed, source into the link | 1,492 | 8,770 | 14,172 | 3,577 (809) | 8.9 | 202 |
| one saved vector instead of 40 | 1,502 | 8,826 | 13,627 | 3,382 (760) | 9.8 | 224 |
| clock and data sources without breakpoints | 1,502 | 8,826 | 12,391 | 2,953 (801) | 9.2 | 203 |
| data source alone without breakpoints | 1,502 | 8,826 | 13,359 | 3,274 (800) | 9.3 | 214 |
| no initial conditions on the ladder's own nodes | 1,502 | 8,826 | 13,591 | 3,378 (764) | 8.8 | 189 |

The cost of an iteration follows the MOS count. Taking the ladder out (618 MOS, 41 % of
them) removed 43 % of the transient time per iteration, and taking the deserialiser out
(436 MOS, 29 %) removed 28 %. The ladder's switches and decoders cost about the same per
device, although none of them moves during the run. Bypass skips a device's evaluation only
after the first iteration at a time point, and its matrix entries are loaded at every
iteration. The ladder also takes about 60 % of the netlist expansion (117 against 44 s and
74 against 28 s of wall time in two pairs of runs) and most of the operating point (21 to 28 s
of wall time with it, 2 to 5 s without). The four DFE units (360 MOS), the clock path (76),
the transmitter (10) and the pad (2) make up the rest.

The time points are set by the circuit's own edges. The channel, the transmitter, the save
list and the breakpoints of the sources change them by at most 13 %, and the channel's 551
elements cost about 5 % of an iteration.

## Simulator options against a tight reference

The same 30 ns copy was run with one option changed at a time and compared at every unit's
sampling edges with a copy run at a 5 ps maximum step and reltol 1e-4 (29,490 iterations).
The eye is the worst unit's over bits 8 to 47, 538.2 mV in the reference.

| options | iterations | eye (mV) | edge (ps) | summer sample (mV) | lines (mV) |
|---|---|---|---|---|---|
| lane as run (gear, 25 ps, reltol 1e-3, trtol 7) | 13,627 | 513.4 | 4.8 | 31.2 | 0.34 |
| trtol 10 | 11,407 | 471.3 | 6.1 | 48.4 | 0.27 |
| trtol 14 | 9,895 | 486.1 | 6.9 | 61.9 | 0.33 |
| reltol 2e-3 | 9,732 | 476.0 | 6.9 | 61.3 | 0.44 |
| trapezoidal | 9,246 | 484.2 | 5.0 | 64.7 | 0.22 |
| maxord 3 | 14,033 | 513.0 | 5.1 | 33.5 | 0.36 |
| itl4 20 | 13,627 | 513.4 | 4.8 | 31.2 | 0.34 |
| sources without breakpoints | 12,391 | 509.1 | 8.1 | 35.1 | 0.30 |

The rejected time points are rejected on truncation error, not on Newton failure (itl4 20
changes nothing). Every option that saves more than 10 % of the iterations makes the
summer-sample error half as large again (trtol 10) or double, and the lane as run is already 25 mV (5 %) below the reference on this eye. Note that removing the
deserialiser alone moved the summer samples by 13 mV against the lane as run, which is the
lane's numerical noise at these options.

## Attempts on the whole long deck

Each attempt is the whole long deck of the same tt run, changed in one place and analysed by
`analyse()` with that run's plan (schematic, 508 compared bits).

| attempt | iterations | CPU (s) | errors | worst eye (mV) | latency (UI) | energy (pJ/bit) | line disturbance (mV) | phase error (ps) |
|---|---|---|---|---|---|---|---|---|
| as run, inside the lane (`build/lane/tt1`) | | 1,231 | 0 | 484.8 | 3.254 | 4.880 | 3.51 | 6.6 |
| as run, copy with `.option acct` | 157,703 | 1,330 | 0 | 484.8 | 3.254 | 4.880 | 3.51 | 6.6 |
| trtol 10 | 132,466 | 1,158 | 0 | 460.7 | 3.258 | 4.877 | 3.45 | 8.2 |
| trtol 14 | 115,250 | 1,123 | 0 | 451.6 | 3.260 | 4.881 | 3.39 | 9.1 |

trtol 14 saved 27 % of the iterations, but it lowered the worst eye by 33 mV, further from the
tight reference, and the model's eye of 490.2 mV would then disagree by 8.5 % instead of 3.8 %.
trtol 10 lost 24 mV for 16 %. Neither is taken. The deck keeps its options.

The other levers were weighed on the profile and not taken.

- **Lean ladder.** Each selector has 118 decoder MOS: seven address inverters, eight NOR3 and
  eight inverters for the columns (both polarities, since the upper rows switch with PMOS),
  four NOR2 for the rows and three for the banks, with inverters where PMOS hang. That is the
  smallest static CMOS decode of this tree that keeps the skew which gives break before make.
  A predecode of two bits costs the same 48 MOS as the NOR3. Splitting a row into halves
  selected by bit 2 saves 40 decoder MOS a selector but adds about 20 switches and a fourth
  device in series, so every switch would have to widen by about a third to hold 500 ohm, which raises
  the gate charge behind the kick (`ladder-kick.md`) and the settling. Ratioed NOR gates save
  two MOS each, but a load that charges the 1.5 to 2 pF of switch gates on a column line within
  20 ns draws about 0.2 mA while its line is low, about 10 mW over the three selectors. The 222 tap switches are one per tap and selector. So the
  ladder stays as built, and `benches/tb_ladder.py` was not rerun.
- **Channel sections.** 16 sections give |S21| of -10.000 dB at 0.8 GHz and a pulse within
  0.034 % of the FFT of their own S21 (`python3 benches/tb_channel.py --channel FILE`), and
  differ from the 32-section pulse by 1.47 % of its peak (24 sections 0.41 %), the
  pre-cursor growing from 9.2 to 12.2 mV. They saved 1 % of the iterations and 2.5 % of the
  equations, which is inside the run-to-run spread, so the channel keeps its 32 sections.
- **Lead-in and tail.** Every unit sees all 127 histories for any lead-in, since 508 bits are
  four periods. The lead-in of 24 bits also lets the channel's long tail forget the zeros
  before the first bit, and the 20 tail bits and 2 ns cover the last compared word's capture
  with 9.6 UI to spare at tt, which is what keeps the last word inside the run at a slower
  corner. Cutting both to 16 would save 2 % and move the eye of the first compared bits, so
  they stay.
- **Save list, breakpoints and initial conditions.** One saved vector instead of 40 saved
  nothing measurable. Sources without breakpoints saved 9 % of the iterations but moved the
  sampling edges by 8.1 ps from the reference (4.8 ps as run), and the forwarded clock's source
  is shared with other benches. Dropping the running state's initial conditions on the
  ladder's internal nodes made the operating point about 13 s of wall time shorter and moved
  the summer samples by 19 mV of numerical noise.

The long deck is still 20 to 27 CPU-minutes at tt on this machine (1,231 to 1,637 CPU-s in
three runs, against about 610 s for 1.2 CPU-s a compared bit), and the whole lane 25 to 34
CPU-minutes. The target needs about half of the deck's 1,502 MOS or half of its iterations.
Half of the iterations costs accuracy (above). The MOS are in the ladder (618), the
deserialiser (436, whose flop has 22 MOS) and the four units (360).

The lane as it stands was run at ss and at 2.0 Gb/s as well, with these figures (schematic).

| run | CPU (s): blocks, training, running state, long deck, whole | errors | worst eye (mV) | latency (UI) | energy (pJ/bit) | line disturbance (mV) |
|---|---|---|---|---|---|---|
| `python3 benches/rx.py lane --corner tt --dir build/lane/tt1` | 192, 48, 41, 1,231, 1,513 | 0 | 484.8 | 3.254 | 4.880 | 3.51 |
| `python3 benches/rx.py lane --corner ss --dir build/lane/ss1` | 206, 57, 36, 1,144, 1,444 | 0 | 351.5 | 3.408 | 4.366 | 3.21 |
| `python3 benches/rx.py lane2g --corner tt --dir build/lane2g/tt1` | 168, 56, 48, 1,560, 1,833 | 0 | 333.4 | 3.265 | 4.331 | 5.34 |

## Progress of the long deck under signoff

**What failed.** Under `signoff sim` the long deck printed no progress: `make lane` stopped at
"long deck ... started" for the whole transient (about 22 minutes at tt).

**Cause.** signoff's own ngspice settings hold `set norefvalue`, so ngspice writes no "Reference
value" lines, which the lane read its simulated time from. Unsetting the variable in our own
settings did not bring them back (ngspice 45 printed none with `unset norefvalue`, nor with
`norefvalue` set to 0 or false).

**Fix.** The long deck runs its transient from a `.control` section that pauses at each tenth of
the run (`stop when time > T`, `resume`, `delete all`) and writes its raw file itself. ngspice
reports each pause at once on its unbuffered error stream, and the lane prints the simulated
time and the CPU so far from it. ngspice 45 reports the first pause as "Too many iterations
without convergence", which is not an error here. On a 30 ns copy of the tt deck (extracted
unit, run side by side) the paused run took 199 CPU-s against 195 for the plain one, with 2,327
time points against 2,306, and its waveforms moved by the width of a time step at the edges
(summer outputs within 20 mV at the same instant on an edge, clocks within about 1.5 ps).

## Lean deserialiser

The deserialiser was rebuilt from clocked-CMOS flops, 200 MOS instead of 436
(`deser-lean.md`). The tt long deck of `python3 benches/rx.py lane --dir build/lane/tt2`
(commit b53bb16, schematic) took 691 CPU-s, against 943 s for a copy of the same deck with the
old block run beside it, with no error in 508 bits. The whole lane cost 872 CPU-s at tt and
638 at ss. The long deck is still 1.36 CPU-s a compared bit at tt, above the one second
planned, and the ladder (618 MOS) and the DFE units (360) are now most of the deck's 1,266 MOS.
