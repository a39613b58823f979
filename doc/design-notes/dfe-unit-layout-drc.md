# First DRC of the drawn DFE unit

**What failed.** The first GDS of `layout/dfe_unit.py` failed DRC on four rules, in both the
kit's KLayout deck and Magic (`signoff run` of the unit's configuration, `--only drc`):

| Rule | Count | Where |
|---|---|---|
| npc.2, nitride cut spacing 0.27 um | 9 | gate heads of neighbouring fingers, and of two head levels |
| li.5, li around a poly licon 0.08 um on two adjacent edges | 90 heads | every gate head |
| licon.9 + psdm.5a, poly licon to p diffusion 0.235 um | 168 edges | every pmos head |
| diff/tap.10, nwell around an n tap 0.18 um | 12 | the taps of the short inverter row |

**Cause.** The heads were drawn after the kit's single-finger device: one nitride cut around
each licon, li covering the licon only across the head line, and the head 0.11 um from the
diffusion, which is enough for an nmos but not for a pmos. The taps were 0.6 um tall in a row
whose devices are 0.42 um wide, so they stuck out of the row's nwell.

**Fix.** One nitride cut now covers each run of merged heads, head levels sit 0.65 um apart, the
gate li line is 0.33 um tall so it surrounds every head licon by 0.08 um, and the heads sit
0.20 um below the diffusion. Taps are as tall as the row's tallest device, between 0.42 and
0.6 um. The next GDS passed DRC, and LVS matched 113 devices and 57 nets at the first try.

The second floorplan (row pairs facing one channel, supplies on tap rails) met four more:

| Failure | Cause | Fix |
|---|---|---|
| every source in the bottom rows shorted to the substrate net | the rail wire was drawn to a y coordinate used as a distance | rail wires drawn in the row's own frame |
| an inverter row's pmos on a well of their own (LVS) | rails ran only under their own row, so the vdd spine missed one | every rail spans the unit |
| poly.9 and psdm.1 beside the summer resistors | the rail's tap sat 0.68 um below a 1 um resistor | rails keep 1.13 um from a resistor |
| met1 and met2 notches, via.1a and m3.2 | stubs of one net 0.3 um apart got two vias, and jumpers landed off the 5 nm grid | one via and a bar for close stubs, met2 filled between close pads, every via centre on the grid |
