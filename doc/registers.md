# Logic of the DQ slice: ports and registers

The logic (`rtl/dq_logic.sv`) receives the deserialiser's 8-bit words at 200 MHz, pairs them
into 16-bit words on the aligned 100 MHz clock, checks them against PRBS7 or PRBS15 and drives
the slice's tap addresses, trims and `cal_en`. A training sequencer sets every code of the slice
from the received data alone. It is started and read through a small register bus, and the
registers reset to the setup that trains (PRBS15, a window of 2048 words), so a controller
starts training with one write: 0x0001 to COMMAND (address 0x01, bit 0). It then reads STATUS
until bit 1 (done) is set and bit 0 (busy) is clear, and FLAGS should read 0.

## Ports

| port | direction | width | clock | description |
|---|---|---|---|---|
| `clk_word` | in | 1 | | 200 MHz word clock from the deserialiser |
| `clk` | in | 1 | | 100 MHz clock, rising edges aligned with `clk_word` |
| `rst_n` | in | 1 | | reset, asserted asynchronously, released on each clock by a two-flop synchroniser |
| `word8` | in | 8 | `clk_word` | received bits, bit 0 the earliest; bit i comes from unit i mod 4 |
| `addr` | in | 6 | `clk` | register address |
| `wdata` | in | 16 | `clk` | write data |
| `we` | in | 1 | `clk` | write strobe, one cycle |
| `re` | in | 1 | `clk` | read strobe, one cycle |
| `rdata` | out | 16 | `clk` | read data, valid on the cycle after `re` and held until the next read |
| `a_ref`, `a_hi`, `a_lo` | out | 7 each | `clk` | ladder tap addresses of V_REF, V_HI and V_LO |
| `trim0` .. `trim3` | out | 6 each | `clk` | sampler trim codes of units 0 to 3 |
| `cal_en` | out | 1 | `clk` | ties each summer's data input to its threshold |

Every output comes from a flop. The three tap addresses are computed from VREF, W_PU and W_PD as
a_ref = 15 + VREF, a_hi = 15 + VREF + W_PU and a_lo = 15 + VREF − W_PD, and they change together
on one clock edge. At reset all three are tap 53 (VREF 38, both weights 0) and every trim is 32.

## Registers

Writes to the code registers (VREF, W_PU, W_PD, TRIM0 to TRIM3) and the settings are ignored
while the sequencer runs. Unlisted addresses read as 0.

| address | name | access | reset | bits |
|---|---|---|---|---|
| 0x00 | CONTROL | rw | 0x0003 | [0] PRBS15 (0 selects PRBS7), [1] re-seed on lost lock, [2] count errors, [3] `cal_en` |
| 0x01 | COMMAND | w | 0 | [0] start training (the one write that a controller needs), [1] restart the checker, [2] clear the error counters; each bit is a one-cycle pulse, and the register reads 0 |
| 0x02 | STATUS | r | 0 | [0] training busy, [1] training done, [2] locked, [3] lock failed, [6:4] training step, [11:8] seeds used |
| 0x03 | FLAGS | r | 0 | [5:0] time-out of steps 1 to 6, [6] low search clipped, [7] high search clipped, [8] W_PU range empty, [9] W_PD range empty, [10] self-test range empty |
| 0x04 | OFFSET_FLAGS | r | 0 | [3:0] unit whose decisions did not flip over the trim range |
| 0x08 | VREF | rw | 38 | [5:0] |
| 0x09 | W_PU | rw | 0 | [3:0] |
| 0x0A | W_PD | rw | 0 | [3:0] |
| 0x0B | TAP_REF | r | 53 | [6:0] `a_ref` |
| 0x0C | TAP_HI | r | 53 | [6:0] `a_hi` |
| 0x0D | TAP_LO | r | 53 | [6:0] `a_lo` |
| 0x10 - 0x13 | TRIM0 - TRIM3 | rw | 32 | [5:0] |
| 0x14 | SETTLE | rw | 16 | [7:0] cycles waited after a code write, on top of the 16-cycle pipeline |
| 0x15 | WINDOW | rw | 2048 | [11:0] 16-bit words counted per measurement (0 is taken as 1); at least one period of the pattern, so 8 for PRBS7 and 2048 for PRBS15 |
| 0x16 | BUDGET_1_3 | rw | 0x5294 | cycle budgets of steps 1 to 3, each 2^n cycles: [4:0] n of the offset step, [9:5] of the lock, [14:10] of the anchor (n = 20 at reset) |
| 0x17 | SEED_LIMIT | rw | 8 | [3:0] seeds allowed before lock failed is raised |
| 0x18 | ERR_TOTAL | r | 0 | every wrong bit |
| 0x19 | ERR_AFTER1 | r | 0 | wrong bits whose reference predecessor is 1 |
| 0x1A | ERR_AFTER0 | r | 0 | wrong bits whose reference predecessor is 0 |
| 0x1B | ERR_RUN0 | r | 0 | wrong 0s after five or more 0s |
| 0x1C | ERR_RUN1 | r | 0 | wrong 1s after five or more 1s |
| 0x1D | WORDS | r | 0 | 16-bit words counted |
| 0x1E | BUDGET_4_6 | rw | 0x5294 | the same for steps 4 to 6: [4:0] W_PU, [9:5] W_PD, [14:10] self-test |
| 0x20 | ANCHOR_LOW | r | 0 | [6:0] V_LO tap where 0s after five 0s first failed |
| 0x21 | ANCHOR_HIGH | r | 0 | [6:0] V_HI tap where 1s after five 1s first failed |
| 0x22 | OPEN_LOW | r | 0 | [5:0] lowest VREF of the self-test's open range |
| 0x23 | OPEN_HIGH | r | 0 | [5:0] highest VREF of the self-test's open range |
| 0x24 | RANGE_PU | r | 0 | [6:0] width in VREF codes of the widest error-free range at the trained W_PU |
| 0x25 | RANGE_PD | r | 0 | [6:0] the same at the trained W_PD |
| 0x26 | CYCLES_LOW | r | 0 | cycles of the last training, bits 15:0 |
| 0x27 | CYCLES_HIGH | r | 0 | cycles of the last training, bits 31:16 |

The error counters saturate at 0xFFFF and count only while the checker is locked. A wrong bit
is classed by the reference's previous bits, never by the received ones, and a bit whose
predecessor was received wrong is counted in ERR_TOTAL alone, because the DFE decided it against
the other threshold.

## Checker

A restart loads the reference LFSR from 16 received bits. The next 256 bits must hold fewer
than 32 errors, or the checker seeds again. Once locked, the reference runs free. With re-seeding
enabled, a block of 256 bits with more than 64 errors seeds it again. When SEED_LIMIT seeds have
not given a lock, STATUS shows lock failed until the next restart. The sequencer turns re-seeding
off while it scans, because its scans raise the error rate on purpose.

## Training

Writing 1 to COMMAND bit 0 runs the six steps below. Each measurement writes its codes, waits
SETTLE plus 16 cycles and then counts WINDOW words. A measurement of steps 3 to 6 ends early at
the first error in the class it watches, because one error already decides it. Each step has its
own cycle budget of 2^n cycles, n from its field in BUDGET_1_3 or BUDGET_4_6 (n = 0 is a budget
of one cycle, and values above 24 act as 24). At reset every step has 2^20 cycles, about
10.5 ms, against about 110,000 cycles for the longest step of the PRBS15 training at tt. A step
that overruns its budget sets its time-out flag and ends the training with no code loaded.
When the training ends, STATUS shows done, and the trained VREF, W_PU, W_PD and trims are in
their registers. A clipped or empty flag still loads the codes, so a controller must read FLAGS
before it trusts them.

| step | codes | search | result |
|---|---|---|---|
| 1 offset | `cal_en`, VREF 38, both weights 0 | each unit's trim at 0 and 63, then six halvings on that unit's own decisions | the trim whose share of 1s lies nearest one half; no flip in range sets OFFSET_FLAGS and the offset time-out |
| 2 lock | VREF 38, W_PU = W_PD = 8 | checker restarted | lock, or the lock time-out after SEED_LIMIT seeds |
| 3 anchor | taps driven directly | V_LO alone steps down from tap 45 with V_HI held until 0s after five 0s fail, then V_HI alone steps up from 61 with V_LO held until 1s after five 1s fail; each held threshold starts at its lock tap (61 and 45) and moves one tap outwards, with the tap measured again, while bits after a 1 (after a 0) fail, at most to tap 68 (38), the largest weight from VREF 38 | VREF tap = (low tap + high tap + 1) / 2; a failure at the start tap, a search that reaches the string's end, or a held threshold still failing at its last tap sets that search's clipped flag |
| 4 W_PU | taps driven directly, V_LO held at the anchor less 8 | for each code, the widest VREF range centred on the anchor with no error on bits after a 1 (V_HI = VREF + W_PU) | the centre of the widest plateau of best codes, rounded up; no open range at any code sets the empty flag and keeps 8 |
| 5 W_PD | taps driven directly, V_HI held at the anchor plus the trained W_PU | the same on bits after a 0 (V_LO = VREF − W_PD) | as step 4 |
| 6 self-test | trained weights | VREF up from the anchor and then down, all errors counted | OPEN_LOW and OPEN_HIGH, or the empty flag |

Each search stops at its first failing tap, which lies on average half a tap beyond its level,
so the rounded midpoint of the two failing taps is the midpoint of the two long-run levels. For
example, with failing taps 22 and 91 the anchor is tap 57, which is VREF 42.

The held threshold matters because the DFE decides each bit against the threshold that the bit
before it selected. In a run of 0s after a run of 1s, the first 0 is decided against V_HI. If it
lies above V_HI it is decided wrong, the second 0 is then decided against V_HI and is right,
and from there every other 0 of the run is wrong once V_LO is below it. The long-run 0 then
follows a wrong bit, is never classed, and the low search runs past its level. On a slow fall
(`tests/cases/logic_slow_fall.json`, PRBS7) the first 0 lies at 1021 mV, above V_HI at tap 61
(1011 mV). V_HI is then raised to tap 63, where no bit after a 1 fails, and the search stops at
tap 23 against a level at tap 22.9. On PRBS15 the same slice has no clean V_HI, because its
sub-eye after a 1 is closed (a 0 after a 1 lies 52 mV above the lowest 1 after a 1). V_HI then
stops at tap 68, above the first 0s of the long runs, the search stops at tap 25 against a level
at tap 25.3, and the clipped flag tells that the held threshold was not clean.

In steps 4 and 5 the other threshold is held, because a wrong decision against it would leave
the next bit unclassed, and the worst bits of a class often follow such a bit (a slow 1 after a
0 is followed by the lowest 1 after a 1). Once a code has an open range, each later code is
first tried at the two ends of a range one code narrower, and only a code that passes both is
scanned further. This takes the error-free VREF codes of one weight as one interval and cuts a
weight search from several hundred measurements to about eighty.

## Logic bench

`python3 tb/run_cases.py` runs the Icarus reset test and the cocotb cases below, with the
behavioural receiver of `model/receiver.py` closing the loops. It prints `failures`, `cases`,
`listed_misses` and `cpu_s`, and lists every case as pass, FAIL or listed miss. Each case makes
all of its named checks (such as `w_pu` or `not_clipped`) and fails with the names of those that
failed. A listed miss is a case that we keep although it fails. It names the checks it is
expected to fail, and it is printed with its reason and not counted in `failures` only while
it fails no other check. A listed case that fails any other check, or fails by an exception,
counts as a failure.

The corner cases read `tests/cases/slice_<corner>.json`, written by the blocks bench. On PRBS15
they write nothing but the start command, so they train on the reset values. The other slices
are made by `tb/make_cases.py`. Short cases share one simulator (`SHARED` in
`tb/run_cases.py`), and three simulators run side by side, fewer on a machine with fewer cores.

| case | finding | checks |
|---|---|---|
| `icarus_reset` | | no output bit is x or z in reset, after it, on reads of every address and while training on random data |
| `l9_train_tt` | L9, S6, S8 | the tt slice trained from reset with one write: no time-out, clipped or empty flag, VREF within one code of V_mid, both weights within two codes of the optimum, and a self-test range that holds VREF and lies within one code of the model's open range at each end (`tb/open_range.py`) |
| `r4_train_ss`, `r4_train_ff` | R4, S6, S8 | the same at ss and ff |
| `r4_train_ff_prbs7` | R4 | the ff case trained on PRBS7, a listed miss failing `not_clipped`, `w_pu` and `w_pd`: the high search clips (`doc/design-notes/ff-anchor-clip.md`) |
| `offset_beyond_trim` | | a unit offset of 2.5 times the trim reach ends the training in the offset time-out, with only that unit flagged |
| `r3_closed_eye_trains` | R3 | a slice whose eye without DFE is closed trains with no time-out and both weights within two codes |
| `r2_r15_asymmetry_both_orders` | R2, R15 | two slices with the post-cursors exchanged train to opposite splits, each weight within two codes |
| `r1_prbs7_sent_as_prbs15` | R1 | PRBS7 with the checker set to PRBS15 ends in the lock time-out within 20,000 cycles |
| `r1_one_error_counted_once` | R1 | six injected errors (PRBS7 and PRBS15) count once each, in the classes of the sent pattern |
| `r1_lost_lock_and_reseed` | R1 | a slipped bit loses the lock and one re-seed regains it, and a random stream ends in lock failed after the seed limit |
| `r11_writes_during_traffic` | R11 | nine code writes give nine tap changes, each a whole register setting, and no error |
| `r11_latency_and_settling` | R11 | training with the pipeline and line settling modelled gives the codes found without them |
| `l10_second_zero_above_last` | L10 | in a run of six 0s that falls steadily, the low search stops within one tap of the sixth 0 |
| `l10_second_zero_below_last` | L10 | the same when the second 0 dips below the sixth |
| `l10_second_zero_below_last_prbs7` | L10 | the dip case trained on PRBS7, a listed miss failing `low_anchor`: the sixth 0 is never classed (`doc/design-notes/anchor-run-dip.md`) |
| `s7_zero_above_held_hi_prbs7` | S7 | on the slow fall the first 0 after PRBS7's seven 1s lies above V_HI at lock: the low anchor within one tap, VREF within one code and both weights within two codes, and any miss flagged |
| `s7_zero_above_held_hi` | S7 | the same slice on PRBS15, whose sub-eye after a 1 is closed: the same checks, and the clipped flag raised (`doc/design-notes/anchor-held-threshold.md`) |
| `s8_timeout_offset` to `s8_timeout_selftest` | S8 | one case per step with a budget of one cycle for that step (PRBS7, a window of 8 words): its time-out flag alone, and no code loaded |
