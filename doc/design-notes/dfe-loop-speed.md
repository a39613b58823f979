# DFE loop took 767 ps at tt, then about 520 ps at ss

**What failed.** The two-unit loop deck first gave 767 ps at tt (trim code 32), more than one
UI. After the fix below it gave 421 to 465 ps at tt but stopped at ss. With the native summer
and the new trim the deck ran at ss and gave 520 ps (schematic, trim code 63), over the 500 ps
that the schematic is held to so that the drawn unit's wiring fits under 560 ps.

**Cause.** In the first cut the weight mux had a five-stage interlock between the sampler
output and the weight switches (336 ps), and a weak select PMOS took 600 ps to open the
reference switch. At ss the time went as 213 ps from the clock edge to the select, 136 ps from
the select to vth half way, 125 ps for vth to settle and 47 ps for summer k+1 to follow. The
reference switch stayed on for 60 to 80 ps after the weight switch began to conduct, so vth
barely moved until the reference opened.

**Fix.** The reference switch is driven by a NAND of both selects that trips near 1 V, and
each weight switch by one gate. At ss the following were tried one at a time on the code-63
deck, against 520 ps:

| change | loop at ss |
|---|---|
| native pair 20 um to 14 um, loads 1.5 to 1.75 kohm (less vth load) | 504 ps (code-32 deck, against 515 ps) |
| sampler tail 10 to 16 um | 518 ps |
| sampler input pair 4 to 6 um | 515 ps |
| latch NMOS 3 to 4 um | 517 ps |
| output stage 8 to 12 um, first inverter 3 to 4 um | 514 ps |
| weight-switch inverters with a higher trip | 510 ps |
| weight switches 8 to 12 um | 544 ps (injection, and the reference fight grew) |
| reference switch as two series NMOS on the selects | 534 ps |

The pair, input-pair, latch, output-stage and trip changes together gave 480 ps; the tail stayed at 10 um. The interlock of the weight-high side
(see sampler-balanced-start.md) then moved the reference and weight timing. Once the deck's
step was taken from the reset level (see mux-reset-residue.md), the mux and the sampler's
output reset were sized again: a faster reference gate, weight switches of 10 um on both sides,
a stronger low-side inverter, and outputs that return high on the clock.

`python3 benches/loop.py --corner C --dir build/dfe/loop7_C`, schematic, summer k output at
CK_k of 40 mV less the gain times 10 mV, worst of both directions:

| corner | overdrive | code 0 | code 32 | code 63 | worst | select overlap | vth at V_REF at the edge |
|---|---|---|---|---|---|---|---|
| tt | 19.6 mV | 366.7 ps | 365.2 ps | 364.7 ps | 366.7 ps | 0 ps | within 1.9 mV |
| ss | 21.1 mV | 473.5 ps | 468.5 ps | 469.5 ps | 473.5 ps | 0 ps | within 3.5 mV |
| ff | 18.2 mV | 271.0 ps | 269.0 ps | 269.0 ps | 271.0 ps | 0 ps | within 3.5 mV |

At ss the worst edge splits as 202 ps from the clock to the select, then vth and summer k+1.
The reference switch still conducts for 47 ps (ss) to 51 ps (tt, ff) after a weight switch
starts to; no instant has both weight switches on. The deck's threshold lines (500 ohm, 10 pF) move by 2.2 to 2.4 mV at the three corners at
the instants where unit k+1 would sample, against 1.9 to 2.0 mV with 8 um weight switches.
