# DFE loop on the drawn unit

**What failed.** On the first extracted unit the loop row missed by far: 579 ps at tt against
the 560 ps row, which binds at ss (`benches/loop.py --codes 32` on the netlist that
`signoff extract` wrote, schematic of the other blocks). The same deck on a copy of that netlist
with every capacitor removed gives 367.7 ps at tt and 474.5 ps at ss. The devices alone leave
85 ps for the wires at ss; the first layout spent about 210 ps at tt.

**Cause.** Every node in the loop is small, so a few femtofarads of wire are a large part of its
load. The first layout (one row of devices with one channel above it, every terminal wired up
into the channel) put 26 fF of wire on vth, 14 to 21 fF on the summer outputs and 15 to 17 fF on
the latch nodes, against 1 to 3 fF of estimated wire in the schematic. Removing the wire
capacitance of one group of nets at a time (the layout of 17:30, tt, 514 ps) showed where the
time goes:

| nets with their wire removed | loop at tt (ps) | saved (ps) |
|---|---|---|
| none | 514.3 | |
| summer outputs and tail (sump, sumn, tail) | 471.5 | 43 |
| vth | 477.3 | 37 |
| latch and integrating nodes, clock | 476.7 | 37 |
| sampler buffers and outputs | 492.5 | 22 |
| mux gate nets and selects | 497.8 | 16 |
| summer data gate (dg) | 502.3 | 12 |

**Fix.** Four layouts were tried (loop at code 32, extracted, `benches/loop.py`):

| layout | vth / sump / latp (fF) | tt (ps) | ss (ps) |
|---|---|---|---|
| rows with one channel above each, all terminals up | 26.3 / 13.7 / 14.5 | 579.0 | not run |
| row pairs facing one channel, supplies on tap rails, gate heads toward the channel | 21.6 / 12.4 / 9.9 | 531.2 | 693.8 |
| 0.14 um wires between pads, tighter strips, summer pair under the mux | 22.8 / 14.6 / 8.8 | 514.3 | 671.0 |
| short fingers strapped in li, summer outputs symmetric | 20.0 / 12.2 / 8.5 | 509.3 | 669.1 |
| the sampler's input pair and tail beside the summer pair | 20.3 / 8.8 / 7.2 | 501.6 | not run |

The ss figure of the fourth layout is from `signoff run signoff/dfe_unit.toml` (worst of trim
codes 0, 32 and 63). Putting the summer pair in the mux row (no vth spine) gave 518.5 ps at tt,
putting the whole summer in the sampler row doubled the latch nodes' wire, and moving the whole
StrongARM core beside the summer gave 558.0 ps at tt, so all three were dropped. Most of what is
left sits beside the devices: the S/D straps of the multi-finger switches couple vth to V_HI and
V_LO, the cal tie's columns couple vth to dg, and the interdigitated pair couples its two gates.

The layout alone could not close the row, so the circuit was made faster around the wire
(dfe-loop-extracted.md): short nmos halves in the weight switches, stronger gates in front of
them and a larger sampler core. With those sizes, drawn by the last floorplan above, the row is
met: 428.9, 542.9 and 318.7 ps at tt, ss and ff (`signoff run signoff/dfe_unit.toml`, worst of
the three trim codes, extracted).
