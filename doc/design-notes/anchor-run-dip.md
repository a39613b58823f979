# Anchor search: a dip in a run of 0s hides the long-run 0

**What failed.** The logic bench's case `l10_second_zero_below_last` fails. On the hand-made
slice `tests/cases/logic_run_dip.json` (model in the loop, cocotb) the falling edge dips 140 mV
one UI after it starts, so in PRBS7's run of six 0s the second 0 (656 mV) lies below the sixth
(677 mV, tap 22.97). The low search stops at tap 20 instead of tap 22, and the anchor lands on
VREF 41 against 42.

**Cause.** With V_HI held, the wrong bits of a run alternate with right ones, and which of them
are wrong is set by the first 0 decided against V_LO, the second. When V_LO sits just below the
sixth 0 but above the dipped second 0, the second 0 is right, the third and fifth are wrong,
and the sixth follows a wrong bit, so it is never classed. The sixth 0 is seen only once V_LO
falls below the second 0. PRBS7 has one run of six 0s, so no other bit of the class can show
the level. PRBS15 has longer runs, in which a seventh 0 follows a right sixth. Trained with
PRBS15 on the same slice (`python3 tb/train.py --slice tests/cases/logic_run_dip.json --prbs 15`,
110 CPU-s), the low search stops at tap 24 against PRBS15's own level at tap 25.3, and VREF
lands on that pattern's optimum, 40.

**Attempts.** All three were run on the behavioural receiver alone (model), counting the
classed 0s after five 0s over 1016 bits at each tap.

| attempt | first failing tap | level of the sixth 0 |
|---|---|---|
| V_LO down from tap 45, V_HI held at the lock tap 61 (step 3 as built) | 20 | 22.97 |
| V_LO down from tap 45, V_HI held at the top tap 93 | 20 | 22.97 |
| V_LO up from tap 0 with V_HI at 61, first tap with no failure | 21 | 22.97 |

No held threshold above the run changes the order of wrong bits. On PRBS15, the pattern that
training now uses, the same slice passes (`l10_second_zero_below_last`), and the PRBS7 case stays
in the bench as the listed miss `l10_second_zero_below_last_prbs7`. The bench channel's falling edge has no such dip, and on
`logic_plain.json` the same search stops on the expected tap.
