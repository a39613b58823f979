# DFE loop on the extracted unit, circuit side

**What failed.** With the first drawn unit the loop row missed by far at ss. At trim code 32 the
extracted unit gave 686.8 ps against the 560 ps row, the same netlist with every capacitor
removed gave 474.5 ps, and the schematic 456.0 ps (`python3 benches/loop.py --corner ss --codes
32`, layout of 17:24, extracted with a copy of `signoff/dfe_unit.toml`). The layout work on the
wires is recorded in dfe-unit-layout-loop.md. This note covers the circuit.

**Cause.** Three things set the loop after the sampler.

- On a step to V_HI (1.02 V at ss) the weight nmos has 0.69 V of gate drive and is nearly off,
  so the 10 um weight pmos alone settles vth: 954 ohm against 50 fF, a 48 ps time constant.
  Its gate arrives two gates after selp, and the gate swings first kick vth 70 mV up and then
  back to V_REF, so vth sets off only 90 ps after the select. The step to V_LO is carried by
  the nmos and was 15 ps faster.
- The summer output pole (the load resistor against 10 fF, 26 fF with the first layout's wire)
  follows vth, so every picosecond of vth time constant shows up again at the summer.
- Wire lands where the device nodes are small. With the wire of the 17:24 layout lumped on
  each net of the schematic, removing it from one group at a time gave 46 ps for the latch,
  integrating and tail nodes, 42 ps for the summer outputs, 36 ps for vth and 20 ps for the
  mux gate nets (ss, code 32, on an intermediate sizing).

The capacitance on vth cannot simply grow. Each weight decision moves C_vth times the weight
from its line to V_REF, and the average of that current through the ladder's 450 ohm shifts
the threshold lines that the trim cannot see (offset-cal-tie.md). Doubling C_vth to 100 fF
took mismatch sample 3 of the offset bench from 4.9 to 8.4 mV (`python3 benches/offset.py
--seed 3`, tt, schematic), against the 10 mV row.

**Fix.** The nmos halves of the switches are short (lvt, L 0.15 um), which gives several times
the conductance of a 0.35 um half for the same gate area. On the weight-high side the nmos is
drawn to the gate area of its pmos (32 um at 0.15 um against 14 um at 0.35 um): the nmos
carries the first part of the step, the pmos settles it, and their opposite gate swings still
cancel on vth and on V_HI. The gates that drive the larger switches were scaled with them, and
the sampler core (input pair, latch, reset and tail) is 1.5 times the first cut so that its
wire costs less. At ss vth now carries 71 fF with the weight-high side selected and 65 fF
with the weight-low side (50 fF before), behind 528 and 243 ohm (954 and 513 ohm before).

Attempts, each from the one above unless said (`benches/loop.py --corner ss --codes 32`, worst
edge of each direction; schematic, and the same with the 17:24 wire lumped on each net):

| # | change | to V_LO (ps) | to V_HI (ps) | with wire (ps) | result |
|---|---|---|---|---|---|
| 0 | first cut | 440 | 455 | 672 | |
| 1 | nor pull-ups 12 to 18 um, weight-high inverter 8 to 12 um, weight-low inverter 5 to 10 um | 410 | 445 | | kept in part |
| 2 | from 0: nmos halves of both weight switches at L 0.15 um | 374 | 478 | | the pmos kick on vth is no longer cancelled |
| 3 | 2 with the weight pmos at 14 um | 370 | 472 | | settling at V_HI still pmos-bound |
| 4 | sampler first inverter 4 to 8 um / 12 um | | -10 / fails | | 12 um leaves both outputs low in the trip deck |
| 5 | weight-high nmos 48 um at 0.15 um, pmos 32 um, gates and sampler core scaled | 377 | 381 | 530 | offset sample 3 at 8.4 mV, dropped |
| 6 | from 0: first cut's gate areas, weight-high nmos 24 um at 0.15 um, weight-low nmos 10 um at 0.15 um, gates, sampler core | 364 | 382 | 557 | C_vth 58 fF, offset sample 3 at 4.9 mV |
| 7 | 6 with the weight-high nmos at 32 um (more gate area than its pmos) | 368 | 468 | | kicks V_HI up, vth overshoots its final value |
| 8 | 6 with the weight-high nmos at 32 um and the pmos at 14 um, stronger weight gates (kept) | 364 | 364 | 512 | C_vth 71 fF, offset row met on the schematic (below) |

A sampler core 1.5 times larger with the old 3 um input fingers failed the trip deck at ss
(both outputs low near the trip point), so the input fingers went to 4.5 um. The reference
gate's stacked nmos went from 1 to 2 um and the weight-high reset devices were doubled. That
brought the reset residue at ss back to 1.5 mV with no wire and 12 mV on the extracted unit
(first layout 43 mV), and cut the time that the reference and the weight-high switch both
conduct in reset from 204 to 75 ps.

Loop at code 32 with the kept sizes, on the layout that `layout/dfe_unit.py` drew from them
(18:55), extracted and with every capacitor removed:

| corner | extracted (ps) | no wire (ps) | reset residue, extracted (mV) | line disturbance, extracted (mV) |
|---|---|---|---|---|
| tt | 414.9 | 298.2 | 1.0 | 3.0 |
| ss | 522.4 | 373.5 | 12.5 | 2.8 |
| ff | 314.6 | 220.7 | 1.7 | 3.4 |

The blocks bench gives 520.4, 542.9 and 525.5 ps at codes 32, 0 and 63 at ss on the same
extracted unit (`signoff sim signoff/dq.toml blocks --corner ss`), so the row holds with 17 ps
to spare. Code 0 is the slowest because its trim current pulls one summer output 0.2 V lower,
and sampler k then takes 14 ps longer. The other rows of that run are met: trim range 73.9 mV,
weights 125.0 mV at code 15 with steps of 8.34 mV, and 0.67 mV rms of noise.

On the schematic the kept sizes hold the offset row: 4.0 to 6.8 mV over the first 14 mismatch
samples (`signoff sim signoff/dq.toml offset --corner tt --schematic`), where the first cut gave
4.5 to 8.0 mV over 30.

**What is left.** On the extracted unit the offset row is missed (offset-extracted.md), and it
was missed before these sizes too. `signoff sim signoff/dq.toml offset --corner tt` on the kept
sizes gives 6.3 to 15.3 mV over the 30 samples (median 8.5 mV, 10 above the 10 mV row). The
same bench on the first-cut sizes, drawn and extracted by the same script, gives the same
picture, so the layout rather than the sizing sets it:

| sizes, layout | samples | residual, median / worst (mV) | above 10 mV | unit offset at the reset level, mean / sd (mV) |
|---|---|---|---|---|
| first cut, layout of 17:24 | 30 | 9.7 / 14.7 | 13 | 1.8 / 4.8 |
| first cut, layout of 18:55 | 6 | 9.3 / 11.9 | 2 | 5.7 / 1.8 |
| kept sizes, layout of 18:55 | 30 | 8.5 / 15.3 | 10 | 5.2 / 2.3 |

Samples other than the signoff run come from `python3 benches/offset.py --seed N` with signoff's
header and cells for that sample and the named extracted unit. The drawn unit trips about 5 mV
high in data mode at every level, which the trim found with cal asserted does not see, so the
cause lies in what the layout couples onto vth and the d gate differently in the two modes.
