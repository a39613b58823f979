# Divider power-up phase

**What failed.** The divider has no reset, and its power-up phase against the forwarded clock
was not fixed. Started from its DC point (ck and ckb at mid-rail, both latches transparent,
the ring balanced), ck0 first rose 1668 ps after the source's crossing at tt and 1580 ps at ff,
but 519 ps at ss: the other of the two possible slots.

**Cause.** With the clocks at mid-rail the ring of two latches with one inversion has only the
balanced DC solution. The transient leaves it at the first edges, and which way it falls is
decided by the start-up dynamics, not by a static asymmetry of the latches.

**Fix.** Not fixed in the circuit. Three attempts, each run from the DC point with the lane's
clock swing and options (`running_state`'s clock deck, 40 periods):

| attempt | ck0 slot at tt / ss / ff | worst hop error at half swing, tt / ss / ff |
|---|---|---|
| keeper as drawn | B / A / B | 0.09 / 2.34 / 0.01 ps |
| b_q pull-down keeper twice its pair (W 0.84 um) | B / B / B | 3.33 / 6.87 / 2.43 ps |
| b_q pull-down keeper 1.3 times its pair (W 0.55 um) | A / A / B | not run |

The strong skew fixes the slot but spends most of the ± 10 ps hop budget at ss, and the weak
one does not fix it, so the keeper stays as drawn. Even the simulator's tolerances move the
slot: with vntol 1e-5 and abstol 1e-10 the running-state run at tt put ck0 at 440 ps after
the capture instant (slot A), against 1689 ps (slot B) with the lane's earlier options. The benches do not depend on the slot:
`running_state()` in `benches/ckpath.py` reports the ck0 edges that the divider actually gives,
and the lane places its data against them. A real slice needs no fixed slot either, because the
logic aligns the words. If a fixed phase is ever needed, a reset port on the divider is the
clean way, and it changes the block's ports.
