# Training row read against the wrong pattern

**What failed.** After the sequencer's training moved to PRBS15, the blocks bench read
`train_w_error_codes` = 3 at tt and 5 at ff (`python3 benches/blocks.py --corner tt|ff`,
model on schematic parameters). At tt the sequencer trained VREF 41, W_PU 7 and W_PD 7
against an optimum of 44, 4 and 10.

**Cause.** The bench still took V_mid, the summer's long-run levels and the optimum over
PRBS7. PRBS15's runs of up to 15 equal bits reach further into the channel's slow tail, so its
long-run levels, and with them V_mid and both sub-eye centres, differ from PRBS7's by several
codes.

**Fix.** The bench calls `tb/train.py --prbs 15`, checks the pattern that the training reports
and takes V_mid, the summer levels and the optimum over PRBS15 as well. At tt the optimum is
then VREF 41, W_PU 7 and W_PD 7, which the sequencer trains exactly. The margin comparison
(`asym_margin_gain_pct`) stays on PRBS7, the lane's pattern, as the model computes it.
