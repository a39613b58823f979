# Loop figure looked faster when the mux did not finish its reset

**What failed.** Two changes that loaded the select lines more (a larger reference NAND and
10 um weight-high switches) took the ss loop from 484 to 460 ps. In that run vth at each CK_k
edge was still 90 mV from V_REF (`python3 benches/loop.py --corner ss`, schematic), because
the sampler outputs came back above half supply only about 700 ps into the 1250 ps reset phase, so the mux had
no time to return to V_REF.

**Cause.** The deck took summer k+1's step from its value at the CK_k edge. With vth left
near the last weight, each alternating step was almost two weights, and 5 % of that is a looser
tolerance than 5 % of one weight, so the unfinished reset hid in a shorter figure. With the
reset done (vth within 2.6 mV of V_REF) the same circuit took 501 ps.

**Fix.** The deck now takes the step from the reset level, summer k+1 with vth at V_REF, read
at the first CK_k edge after the operating point, and it prints vth's distance from V_REF at
every edge (`reset_residue_mv`). The sampler outputs now also return high through a PMOS on
the clock (back above half supply 360 ps after the clock falls at ss), and the reference switch
is 3 um, so vth is within 3.5 mV of V_REF at every edge at tt, ss and ff. A test case with half
a weight left over checks that the tolerance stays at 5 % of one weight.
