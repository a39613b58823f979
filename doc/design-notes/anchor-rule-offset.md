# V_mid from PRBS7 runs lies above the middle of the swing

**What failed.** On the first lane's tt edge responses (schematic pulse run, phase 1847.5 ps,
kept in `tests/cases/model_lane_tt_edges.json`) the model puts V_mid 28.9 mV above
(VOL + VOH)/2. The optimum weights then come out 41.5 mV (code 5) and 80.5 mV (code 9) against
p_PU[1]/2 = 61.6 mV and p_PD[1]/2 = 60.4 mV (code 7 each), two codes apart where the optimum
and p[1]/2 should agree within one (model, `pytest -s tests/test_model_lane.py`). On the first
tt slice of `benches/blocks.py` (schematic, phase 1842.5 ps) the lowest 1 after five 1s lies at
1.295 V, above the top tap (t93, 1.292 V), the optimum splits 4 and 10 codes against 7 and 7
for p[1]/2, and the sequencer trained on the model flags a clipped high anchor
(`python3 -m model.report` and `python3 tb/train.py --slice` on that slice). The first
hand-made slice for the model tests, with one 6 ns tail equal on both edges, showed the same
shift (8.3 mV) and the same clipped high anchor.

**Cause.** V_mid is the midpoint of the highest 0 after five 0s and the lowest 1 after five 1s,
the rule that step 3 of the training applies. PRBS7 has a single run of six 0s, and it follows
straight on its run of seven 1s, so that sixth 0 still carries most of the falling tail (105 mV
above VOL on the lane's edges). The run of 1s follows an alternating stretch (0101011), whose
tail mostly cancels, so its sixth 1 sits only 47 mV below VOH. Each sub-eye centre lies p[1]/2
from (VOL + VOH)/2 on a linear channel, so both weights move with V_mid, one down and one up.

**Fix.** PRBS15 has runs of five or more after many different histories, so each long-run
level meets its own worst tail. With PRBS15 the shift on the lane's edges falls to 10.7 mV and
the optimum codes (7 and 7) equal those of p[1]/2 (`tests/test_model_lane.py`). On the blocks
tt slice the lowest 1 after five 1s drops to 1.237 V, the optimum is VREF 41 with both weights
at 7, and the sequencer trains to 41, 6 and 7 with no flag (`python3 tb/train.py --prbs 15`),
though in 395,638 cycles against 21,132 with PRBS7. We therefore propose that the training and
its optimum use PRBS15. With PRBS7 the trained codes still follow the optimum (44, 5 and 9
against 44, 4 and 10), because the sequencer and the optimum share the rule, but only past a
clipped anchor. The PRBS7 case of the lane's edges stays in the tests as a listed miss. The hand-made slices now use a 2.9 ns tail, slightly larger on the rising edge, which
puts both long-run levels about 75 mV inside VOL and VOH and below t92 in both orders.
