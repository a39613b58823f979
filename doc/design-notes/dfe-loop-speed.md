# DFE loop took 767 ps at tt

**What failed.** The two-unit loop deck gave 767 ps at tt (trim code 32), more than one UI, so
the feedback would reach the next summer after its sampling edge.

**Cause.** The weight mux had a five-stage interlock between the sampler output and the weight
switches (336 ps), and a weak select PMOS took 600 ps to open the reference switch in an earlier
cut. Driving the weight PMOS from a second inverter also delayed its charge injection, and vth
dipped 70 mV.

**Fix.** The reference switch is driven by a NAND of both selects tripping near 1 V, and each
weight switch by the select itself (PMOS) and one low-threshold inverter (NMOS). The sampler has
a bigger tail and latch. loop_ps is now 421, 428 and 465 ps at trim codes 0, 32 and 63 (tt,
`benches/loop.py`). Widening the weight switches to 12 um made it worse (overshoot), so they
stay at 8 um.

**Open.** ss is not run yet. About 30 % slower would put it near 600 ps, over the 560 ps row.
The reference switch still overlaps the weight switch for about 63 ps per edge.
