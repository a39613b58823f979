# Anchor search: a run's first 0 above the held V_HI

**What failed.** On a slow fall the first 0 after a long run of 1s can lie above V_HI at the lock
setting (tap 61, 1011 mV), and the low search then never sees the long-run 0. The hand-made
slice `tests/cases/logic_slow_fall.json` is `logic_closed_w0.json` with a 450 ps fall, and its
first 0 after PRBS7's seven 1s lies at 1021 mV. Trained on PRBS7 (model in the loop,
`python3 tb/train.py --slice tests/cases/logic_slow_fall.json --prbs 7`), the low search ran to
tap 0 and the sequencer loaded VREF 31, W_PU 8 and W_PD 4 against the optimum of 42, 8 and 12,
with the low search flagged clipped and the W_PU and self-test ranges flagged empty. On PRBS15
(`--prbs 15`) the low search stopped at tap 23 against the level at tap 25.3 and loaded VREF 39
with no clipped flag, only the empty flags of both weights and of the self-test.

**Cause.** The DFE decides each bit against the threshold that the bit before it selected, so
the first 0 of a run is decided against V_HI. Lying above the held V_HI, it is decided wrong,
the second 0 is then decided against V_HI and is right, and every other 0 after it is wrong once
V_LO has passed below it. In PRBS7's run of six 0s the sixth then always follows a wrong fifth,
so it is never classed and the search runs to the string's end. On PRBS15 the highest long-run 0
lies in such a run too, and the search stops on a lower 0 of a longer run, two taps late. The
hold at the lock setting assumed that V_HI lies inside the sub-eye after a 1, which a slow fall
breaks.

**Fix.** The held threshold is now kept clean in its own class. The low search starts with V_HI
at the lock tap, and while any bit after a 1 is wrong it raises V_HI by one tap and measures the
same V_LO tap again. The high search does the same with V_LO and the bits after a 0. A held
threshold moves at most by the largest weight from the lock VREF (to tap 68 and tap 38), and one
that still fails there flags its search clipped. A search that fails at its last tap now also
flags clipped, as one that fails at its first tap always did. The channels of the corners have
clean held thresholds at the lock taps, so their searches and codes did not move.

| slice, pattern (model, RTL in Icarus) | before: low / high tap, VREF, W_PU, W_PD, flags | after |
|---|---|---|
| `logic_slow_fall.json`, PRBS7 (optimum 42, 8, 12; levels at taps 22.9 and 90.7) | 0 / 91, 31, 8, 4, low clipped, W_PU and self-test empty | 23 / 91, 42, 8, 12, none |
| `logic_slow_fall.json`, PRBS15 (optimum 39, 10, 10; levels at taps 25.3 and 83.7) | 23 / 85, 39, 8, 8, both weights and self-test empty | 25 / 84, 40, 8, 8, both searches clipped, both weights and self-test empty |

On PRBS15 this slice has no clean held threshold. Its sub-eye after a 1 is closed over the
pattern (a 0 after a 1 lies 52 mV above the lowest 1 after a 1), and so is its sub-eye after a
0, so no setting decides every bit right. The flags say so, and the anchor still lands within a
code of V_mid, because at tap 68 V_HI lies above the first 0s of the long runs.

Two limits for the held threshold were tried on the PRBS15 case. Walked to the string's end
(tap 93 and tap 0), the held thresholds left the anchor taps at 13 and 93 and VREF 38. Limited to
the largest weight, they give the taps above.

The logic bench holds both patterns as `s7_zero_above_held_hi_prbs7` and `s7_zero_above_held_hi`
(`python3 tb/run_cases.py`). Besides the anchor, VREF and weights, each checks that a missed code
comes with a clipped flag and that a closed sub-eye after a 1 is flagged.
