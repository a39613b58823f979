# Training at ff: the high anchor lies above the ladder with PRBS7

**What failed.** The logic bench's case `r4_train_ff` fails on the ff slice of the blocks bench
(`tests/cases/slice_ff.json`, schematic pulse responses, model in the loop). With PRBS7 the
lowest 1 after five 1s lies at tap 93.75, above the ladder's top tap 93, so the high search
ends clipped. The sequencer trains VREF 44, W_PU 5 and W_PD 7 against the optimum of 45, 2 and
11 (`python3 tb/train.py --slice tests/cases/slice_ff.json`). At tt and ss the same level lies
at taps 92.77 and 92.87, just inside the string, and both train within one code.

**Cause.** PRBS7's only run of seven 1s follows an alternating stretch, so its sixth 1 carries
little of the slow tail and sits close to VOH, and ff has the largest swing. The clip moves the
anchor down by about 0.7 code. The larger part of the weight error is a second effect: at ff
the sub-eye centres over PRBS7 alone lie 2.1 codes (after a 1) and 3.1 codes (after a 0) from
the worst case over all patterns that the optimum uses, and the sequencer can only find the
former. Measured from the trained anchor, the PRBS7 centres give 4.9 and 7.1 codes, which is
what was trained.

**Fix.** Not made in the logic, which has no way to see a level above its top tap. Trained with
PRBS15 (one period per measurement), the long-run levels of every corner lie between taps 21
and 88, and ff trains to VREF 41, W_PU 6 and W_PD 6 against PRBS15's optimum of 40, 6 and 7,
with no clipped range (`python3 tb/train.py --slice tests/cases/slice_ff.json --prbs 15`,
113 CPU-s). Training therefore runs on PRBS15, and the corner cases of the logic bench train on it. The
PRBS7 case stays in the bench as the listed miss `r4_train_ff_prbs7`.

## The ff slice of the calibrated driver

**What failed.** With the bench driver calibrated to 60 and 40 ohm and 120 and 80 ps at ff, the
blocks bench's training at ff raises `train_flag_clipped_high` (CI run of commit 2bfb9e2). The
codes are right: VREF 45, W_PU 6 and W_PD 6 against the optimum 45, 6 and 6, failing taps 32
and 87 against the model's levels at taps 32.45 and 86.33, no time-out and a self-test range of
37 to 52. The cocotb case `r4_train_ff_calibrated` trains that slice
(`tests/cases/slice_ff_calibrated.json`, copied from the run's `blocks/ff/slice.json`) from the
reset values and fails only its `not_clipped` check (`python3 tb/run_cases.py --case
r4_train_ff_calibrated`).

**Cause.** The flag comes from the held threshold, not from the ladder's end. While V_HI scans
up, V_LO starts at its lock tap and is lowered one tap and measured again while any bit after a 0
is wrong, down to 15 taps below the lock VREF (tap 38 here). The trace of `python3 tb/train.py
--slice tests/cases/slice_ff_calibrated.json --trace build/ffclip/trace.csv` shows one error
after a 0 at every V_LO from 45 down to 39, which lowering V_LO does not remove, and 554 errors at
tap 38, where V_LO has reached the levels of 0s that follow a 1 and a 0. The search then runs on
with V_LO at 38 and raises the flag, and the high anchor it finds (87) is still half a step above
the model's level. The source of the single error is not found yet.

**Fix.** None yet. Lowering V_LO only while its errors fall would keep it off the 0 levels, but
the single error must be understood first. The case stays in the logic bench as a listed miss that names `not_clipped`,
and the item stays open in `signoff/pending` (`ff-anchor-clip`).
