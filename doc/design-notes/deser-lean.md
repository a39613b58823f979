# Lean deserialiser: clocked-CMOS flops

The deserialiser was rebuilt to take devices out of the lane's long deck, where its 436 MOS
cost about 28 % of every Newton iteration (`lane-cpu.md`). Its ports, its word pairing and its
clocks are unchanged. Every flop is now a clocked-CMOS (C2MOS) flop of 8 MOS whose clock pair
is shared by its whole register, in place of the static master-slave flop of 22 MOS with its
own two clock inverters and output inverter. The block went from 436 MOS to 200.

| group | before (MOS) | after (MOS) | after, how |
|---|---|---|---|
| phase inputs | 12 | 16 | a two-inverter buffer on each phase, no dummies |
| nibble register on ck0 | 88 | 40 | four flops of double strength, one inverter each |
| first nibble | 88 | 32 | four flops on the falling edge of clk_word |
| divider and clk_word, clk100 buffers | 56 | 28 | two flops, the xnor mux and two tapers |
| word register and its clock pair | 176 | 68 | eight flops on a pair two inverters after clk_word |
| word drivers | 16 | 16 | unchanged |
| total | 436 | 200 | |

## How it works

The nibble register still captures d0 to d3 on the rising edge of ck0. Each flop's clock pair
comes from two opposite phases through equal buffers (ck from ck0, ckb from ck180, and ck90 with
ck270 for the divider), so ck and ckb cross together, because ck180 falls as ck0 rises. Every
phase line now carries exactly one buffer input, which is why the two dummy inverters could go.
An inverter after each nibble flop drives the two registers that read it, so the word flops
hold inverted bits and the word drivers restore them.

The first nibble of a word used to be shifted into a second register on every ck0 edge. It is
now taken on the falling edge of clk_word, which comes 2.5 ns after the nibble register has
captured it and 2.5 ns before the word register needs it. Those four flops switch at 200 MHz
instead of 400 MHz, and the first nibble holds for a whole word.

The word register is clocked by a pair two inverters after clk_word rather than by clk_word
itself, so the words change later than clk_word at the port. The budget that the logic takes
for them is in `word-hold-budget.md`.

## Dynamic nodes

A C2MOS stage that is off holds its node on capacitance alone. The longest hold is half a
word-clock period, 2.5 ns, in the first-nibble and word registers. `benches/tb_deser.sp` clocks
four unit flops once and then stops their clock, two with ck low (slave holding) and two with ck
high (master holding), and flips their data after the edge so that a single off device
separates each stored node from the opposite rail. It prints the drift toward that rail over
2.5 ns, from 200 ps after the edge, and the time until the node crosses the midpoint.

Each clock edge first kicks the stored node about 0.2 V beyond its rail through the clock
device's overlap capacitance, which is why the drift is taken after the edge. The kick goes the
safe way.

## Bench figures

`python3 benches/run_deck.py benches/tb_deser.sp --corner C --dir build/deser/C --cells deser`,
schematic.

Figures before are from the same bench on commit 0175bcd (the static block and its own flop
sweep), after from commit b53bb16.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| wrong word bits | 0 of 72 | 0 of 80 | 0 of 72 | 0 of 80 | 0 of 72 | 0 of 80 |
| latency, ck270 to the word capture (ps) | 1565 | 1512 | 1658 | 1582 | 1498 | 1454 |
| nibble setup slack (ps) | 298 | 195 | 219 | 97 | 273 | 187 |
| nibble hold slack (ps) | 132 | 214 | 96 | 201 | 167 | 211 |
| flop setup / hold time (ps) | 20 / 24 | 124 / -58 | 29 / 31 | 148 / -71 | 23 / 11 | 115 / -38 |
| words after clk_word, min to max (ps) | 302 to 304 | 375 to 503 | 404 to 423 | 521 to 694 | 224 to 239 | 278 to 387 |
| clk100 less clk_word (ps) | -7.5 | -14.1 | -11.9 | -22.9 | -3.1 | -5.8 |
| power (mW) | 0.42 | 0.29 | 0.38 | 0.26 | 0.45 | 0.31 |
| dynamic drift over 2.5 ns (mV) | | 4.6 | | 5.8 | | 4.1 |
| dynamic node at the midpoint after (ns) | | over 61.7 | | over 61.6 | | over 61.7 |
| CPU of the bench (s) | 70 | 20 | 71 | 20 | | 20 |

No dynamic node reached the midpoint before the end of the run, so the hold margin at ss and
105 C is at least 24 times the longest hold. The worst drift at the crossed corners is 46 mV, fast
and hot at low supply (`doc/crossed-corners.md`).

The setup time is counted, as before, as the last data offset at which clock-to-q stays within
10 % of its value in the first two cycles. The new flop's clock-to-q is only 35 to 55 ps, so
the criterion allows about 5 ps of push-out, and its master does not regenerate. Its aperture
is 66 to 77 ps wide, against 34 to 60 ps for the static flop, and it sits about 90 ps before the
flop's own clock crossing, so the hold time comes out negative. The slack at the pins is what
counts, and the smallest slack at any of the three corners is 97 ps (setup at ss) against
96 ps (hold at ss) before. At ss the data arrives later (the bench's
latch delay is 250 to 500 ps there, against 250 to 400 ps at tt and ff), so the setup side is
the smaller one. The crossed corners, which use the same 500 ps, are tighter. The worst slack
there is 75 ps (setup, slow and cold) and 84 ps (setup, fast and hot at low supply), against
96 ps (hold, slow devices with low passives) for the static block.

The words now change 278 to 387 ps after clk_word at ff, against 224 ps before. clk100 rises up to 23 ps ahead
of clk_word (12 ps before), inside the flow's 50 ps hold uncertainty.

**What failed.** The first cut had minimum master devices and took each flop's ckb from the
first inverter of its own clock buffer, which led ck by about 60 ps. By the bench's criterion
the nibble flop's setup time was 144 ps at tt and 209 ps at ss, and the setup slack at ss only
74 ps (46 ps with a faster second inverter). Taking ck and ckb from opposite phases through one
inverter each made it worse, 266 ps and a slack of -77 ps at ss.

**Cause.** The master moves its node through two minimum devices in series, from an input that
rises through the latch's 1 kohm and 20 fF, and needed about 100 ps to settle well enough for
the 10 % criterion.

**Fix.** Master devices of double width in the nibble flops, and ck and ckb from opposite phases
through equal two-inverter buffers. The setup time is now 124 ps at tt and 148 ps at ss, with
97 ps of setup slack at ss. The flop sweep of the bench used to start 50 ps before the clock, where the new flop already
fails, so it now starts from the flop clock's own delay after its source (tlag) and walks 6 ps a
cycle. The hold sweep's clock pair also starts one half period early, so that its first edge
has a ckb.

**What failed.** The first lane run with the new block spent 145 CPU-s reading the long deck
and finding its operating point, against 75 to 92 s before.

**Cause.** A flop stage that is off has no DC state, so the operating point was set by leakage
alone. ngspice needed dynamic gmin stepping and 2,300 iterations, against 176 with the static
flops. A copy of the long deck stopped after 50 ps and run with `rusage all` spent 137 s in
analysis against 13.7 s.

**Fix.** `.ic v(m)=0 v(q)=0` inside the flop, so both stored nodes start at zero, which is a
legal state (the divider starts at f1 = f2 = 0). The same copy then took 343 iterations and
13.9 s, and the long deck's read and operating point 46 CPU-s.

## The lane

Each lane run below is `python3 benches/rx.py lane --corner C --dir build/lane/D` (schematic).
To compare the deserialisers on exactly the same deck, the long deck each run wrote was copied,
the old block put in its place in the copy's cells file, and the copy run with `ngspice -b` at
the same time as the lane's own long deck, on the same machine. The copy's raw file was then
analysed by `python3 benches/lane_reanalyse.py RUN RAW`, which applies the lane's own
`analyse()` with the plan of the run in RUN and reproduces that run's figures exactly from its
own raw file.

| long deck | commit | CPU (s) | errors in 508 bits | worst eye (mV) | latency (UI) | energy (pJ/bit) |
|---|---|---|---|---|---|---|
| tt before, `build/lane/tt1` in `lane-cpu.md` (1,231 to 1,637 s in three runs) | | 1,231 | 0 | 484.8 | 3.254 | 4.880 |
| tt, old block in a copy of the `build/lane/tt2` deck | b53bb16, old block | 943 | 0 | 485.6 | 3.308 | 4.879 |
| tt, new block, `build/lane/tt2` | b53bb16 | 691 | 0 | 476.7 | 3.210 | 4.792 |
| tt, old block in a copy of the `build/lane/tt` deck | b27d521, old block | 975 | 0 | 485.6 | 3.308 | 4.879 |
| tt, new block without the `.ic`, `build/lane/tt` | b27d521 | 885 | 0 | 485.7 | 3.220 | 4.792 |
| ss, old block in a copy of the `build/lane/ss` deck | b53bb16, old block | 552 | 0 | 450.2 | 3.400 | 4.362 |
| ss, new block, `build/lane/ss` | b53bb16 | 443 | 0 | 451.4 | 3.272 | 4.282 |

On the same deck the new block takes 27 % off the long deck at tt and 20 % at ss. The ss copy
did not run beside the lane's own deck but just after it, while the other core ran shorter
decks. The whole lane at tt cost 872 CPU-s (blocks 132, training 27, running state 22, long deck
691), or 14.5 CPU-minutes, and at ss 638 CPU-s. The long deck is 1.36 CPU-s a compared bit at
tt, so the plan's one CPU-second a bit is still not met, and these runs are outside signoff with
the schematic unit, so they do not replace the CI figures in `signoff/pending`. The machine was
shared with other runs, and the same 30 ns copy took 116 CPU-s at one time and 51 at another.

The bench was also run under signoff with the extracted unit, `signoff sim signoff/dq.toml lane
--corner tt` on commit 34fb355 (extracted dfe_unit, other blocks schematic). It compared 508 bits
with no error, with a worst eye of 474.6 mV, 3.18 UI of latency (3.33 UI in the CI run that
`signoff/pending` cites) and 5.23 pJ/bit (5.31 before). The whole bench took 622 CPU-s, or
10.4 CPU-minutes, of which the long deck took 463, at a time when the machine was less loaded
than for the runs above, so the figure is not directly comparable with the CI run's 26.4.
It was not run at ss or ff under signoff.

A copy of the tt2 deck cut to 30 ns (about 48 bits) and run with `rusage all`, new and old
side by side, shows where the saving comes from.

| 30 ns copy | circuit equations | transient iterations | time points (rejected) | transient (s) | per iteration (ms) | device load (s) |
|---|---|---|---|---|---|---|
| old block | 8,826 | 13,471 | 3,360 (759) | 30.9 | 2.29 | 18.6 |
| new block | 7,600 | 13,049 | 3,303 (719) | 23.8 | 1.82 | 14.0 |

The 236 MOS taken out (16 % of the deck's 1,502) took 21 % off each iteration and 3 % off the
iterations, and the netlist expansion fell from 22.1 to 20.1 s. The eye is unchanged within the
lane's numerical noise: unit 2's eye was 476.7 mV in the new run against 485.7 mV in the same
deck with the old block and 488.5 mV in the run without the `.ic`, and the other units moved by
2 mV or less. `lane-cpu.md` found 13 mV of such noise at the summer samples. At ss every unit's
eye is within 1.4 mV of the old block's. The latency is 0.10 UI lower at tt and 0.13 UI lower at
ss (3.27 UI, where the latency row binds), because clk_word now rises 45 to 75 ps earlier, and
the energy is 0.09 pJ/bit lower at tt and 0.08 at ss, about the 0.13 mW the block saves.

The saving is real but smaller than the block's share of the MOS suggests, because the ladder
(618 MOS) and the four DFE units (360) still carry most of each iteration. The deserialiser is
now 200 of the deck's 1,266 MOS.
