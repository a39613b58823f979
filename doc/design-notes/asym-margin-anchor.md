# The weight pair gains little timing margin at the trained VREF

**What failed.** The stretch row asks for a timing margin at a 1e-12 estimate at least 25 %
wider with separate pull-up and pull-down weights than with the best single weight, at every
corner. The first figure (31.6, 49.1 and 139.3 % at tt, ss and ff in the sign-off CI run)
held the shared VREF at the anchor computed over PRBS7, 2 to 5 codes above the code
that the sequencer trains to on PRBS15, so it measured where VREF was put and not the weights.
With VREF where the sequencer puts it, the row is not met:

| slice | VREF (trained) | pair at that VREF | single weight at that VREF | gain | gain with VREF free |
|---|---|---|---|---|---|
| tt, fresh | 41 | 296.4 ps (8, 10) | 285.3 ps (9) | 3.9 % | 0.0 % |
| ss, fresh | 40 | 285.2 ps (4, 9) | 225.6 ps (9) | 26.4 % | 1.9 % |
| ff, fresh | 41 | 265.7 ps (7, 9) | 249.9 ps (8) | 6.3 % | 0.0 % |
| tt, `tests/cases` | 41 | 292.0 ps (7, 9) | 279.8 ps (9) | 4.3 % | 0.0 % |
| ss, `tests/cases` | 40 | 280.8 ps (4, 9) | 219.8 ps (8) | 27.7 % | 2.1 % |
| ff, `tests/cases` | 41 | 263.6 ps (8, 10) | 246.8 ps (8) | 6.8 % | 0.0 % |

All figures are model figures on schematic slices. The fresh slices were written by
`python3 benches/blocks.py --corner C --dir build/blocks/C` on the circuits of commit 348c7a2,
whose bench driver is not yet calibrated per corner. The `tests/cases` slices are those of
commit 90575b9. The margins come from `python3 -m model.report SLICE` and the analysis below
from `python3 -m model.stretch SLICE --sweep`. The VREF column is the sequencer's own result:
`tb/train.py` on each slice found the failing taps 24 and 87 (tt), 21 and 88 (ss) and 25 and
86 (ff), the same as the model's anchor, and loaded codes 41, 40 and 41. The final figures will
come from the CI run.

**Cause.** The thresholds are T1 = VREF + W_PU and T0 = VREF - W_PD, and VREF and the weights
move on the same ladder step. A pair whose codes have an even sum is exactly the single weight
(W_PU + W_PD)/2 with VREF moved by (W_PU - W_PD)/2 codes, and a pair with an odd sum is that to
within one tap. With VREF free for both, only that parity is left, which is the 0.0 to 2.1 %
of the last column. With VREF held, the single weight loses what the distance between the
trained anchor and its own best VREF costs it. On a linear channel the sub-eye centres lie
p_PU[1]/2 above and p_PD[1]/2 below the middle of the swing, so that best VREF sits about
(p_PU[1] - p_PD[1])/4 from V_mid. At tt and ff the first post-cursors differ by about one
ladder step, so the single weight's best VREF is within one code of the anchor and the pair
gains a few percent. The ss slices carry -47 mV, which the uncalibrated bench driver makes
(66 and 52 ohm, 165 and 92 ps edges at ss), and there the single weight's best VREF (38) lies
two codes below the anchor. A driver calibrated to 60 and 40 ohm and 120 and 80 ps, as the
tt driver already is, leaves first post-cursors that differ by about one step (-9.7 mV at tt).

The figure moves by 10 to 20 points for each code that VREF moves (fresh slices, `model.stretch`):

| VREF less the trained anchor | -3 | -2 | -1 | 0 | +1 | +2 | +3 |
|---|---|---|---|---|---|---|---|
| tt | 20.9 % | 8.1 % | 0.0 % | 3.9 % | 15.2 % | 30.0 % | 50.4 % |
| ss | 3.0 % | 1.9 % | 12.5 % | 26.4 % | 45.3 % | 73.6 % | 122.6 % |
| ff | 28.0 % | 10.5 % | 0.0 % | 6.3 % | 20.6 % | 40.8 % | 71.5 % |

The column at -1 (0.0, 12.5 and 0.0 %) is what the nearest code to V_mid taken at the sampler
gives. The sequencer instead takes the midpoint of its two failing taps rounded up, which can
sit one code from the nearest code to V_mid (at ss V_mid lies at code 39.35 and the anchor is
40), and the behavioural receiver that it trains on decides on the levels at D_RX. The summer's
pole lowers both long-run levels by about 4.5 mV at tt, which is half a code. The row takes the
code that the sequencer loads, because the lane runs with it.

**Attempts.** Each of these analyses the pulses as they are. None changes the slice.

1. The first post-cursors against one ladder step. From the blocks bench's own pulses (fresh
   slices), p_PU[1] - p_PD[1] is -9.7, -47.3 and -10.3 mV at tt, ss and ff against steps of
   8.8, 8.3 and 9.2 mV, or -1.1, -5.7 and -1.1 steps. The model's double-edge pulses, built
   from the rising and falling edge responses, give +6.6, -27.0 and +10.7 mV (0.75, -3.2 and
   1.2 steps). Either way the asymmetry at tt and ff is about one step, so the single weight's
   best VREF lies about a quarter step from V_mid.
2. The anchor by the exact rule instead of PRBS15. The highest 0 after five 0s and the lowest
   1 after five 1s over every bit stream lie 15 to 33 mV closer to the middle than over
   PRBS15, but their midpoint moves by only -2.0, +0.7 and -2.3 mV (`tests/cases` slices). The exact anchor
   is the same code at tt and ss and one code lower at ff, where the gain becomes 0.0 %. The
   figures at the exact anchor are 3.9, 26.4 and 0.0 % (fresh slices).
3. The gain against the post-cursor asymmetry. One more pole on the falling edge (lengthening
   p_PU) or on the rising edge (lengthening p_PD) sweeps p_PU[1] - p_PD[1], and the sequencer's
   anchor and the phase are found again for each case (fresh slices):

| pole | tt: p_PU[1] - p_PD[1], gain | ss | ff |
|---|---|---|---|
| 200 ps on the fall | 143 mV, 284 % | 101 mV, 54 % | 152 mV, single weight closed |
| 150 ps on the fall | 104 mV, 67 % | 65 mV, 35 % | 112 mV, 87 % |
| 100 ps on the fall | 67 mV, 24.1 % | 31 mV, 2.2 % | 73 mV, 23.4 % |
| 50 ps on the fall | 34 mV, 9.3 % | 0 mV, 0.0 % | 38 mV, 10.8 % |
| none | 7 mV, 3.9 % | -27 mV, 26.4 % | 11 mV, 6.3 % |
| 50 ps on the rise | -20 mV, 16.8 % | -54 mV, 46.7 % | -17 mV, 20.4 % |
| 100 ps on the rise | -53 mV, 28.9 % | -88 mV, 66.9 % | -50 mV, 32.8 % |
| 150 ps on the rise | -90 mV, 40.9 % | -124 mV, 256 % | -87 mV, 90.6 % |

   The gain is not monotonic below about six steps, because it depends on where the
   anchor's rounding falls against the single weight's best VREF. The row holds at every
   corner only from about 50 mV (six steps) when the pull-down pulse is the longer, and from
   somewhere between 75 and 105 mV (eight to twelve steps) when the pull-up pulse is. That is
   five to ten times what this driver gives at tt and ff.

**Status.** The row stays unmet with its worst figure (3.9 % at tt on the fresh slice, model)
and goes to `signoff/pending` with this analysis. The blocks bench prints
`asym_margin_gain_pct` (VREF at the trained anchor) and `asym_margin_gain_free_pct` (VREF free
for both), and the datasheet gives both beside the widths they come from.
