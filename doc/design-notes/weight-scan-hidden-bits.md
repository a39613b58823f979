# Weight scans: the other threshold hid the worst bits

**What failed.** On the hand-made slice `tests/cases/logic_asym.json` (slow rise, fast fall,
p_PU[1] about 57 mV and p_PD[1] about 200 mV) the sequencer trained W_PU to 5 against an
optimum of 1, and on the exchanged slice W_PD to 8 against 5 (model in the loop, cocotb,
`python3 tb/train.py --slice tests/cases/logic_asym.json`). The trace showed the W_PU scan
passing with V_HI 60 mV above the lowest 1 after a 1.

**Cause.** Steps 4 and 5 first moved VREF with both weights applied, so V_LO moved with V_HI.
With VREF high, V_LO rose above the slow 1 that ends a run of 0s, that 1 was decided wrong, and
the next bit, which is the lowest 1 after a 1, was left unclassed because its predecessor was
received wrong. The scan never saw the bit that sets the top of the after-1 window, so the
plateau moved up.

**Fix.** The weight scans drive the taps directly and hold the other threshold: V_LO at the
anchor less the lock weight while W_PU is scanned, and V_HI at the anchor plus the trained W_PU
while W_PD is scanned. The same slices then train to W_PU 0 (optimum 1) and W_PD 13 (14), and
to 8 and 5 (9 and 6) the other way round.
