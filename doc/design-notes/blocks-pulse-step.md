# Pulse deck time step

**What failed.** The blocks bench's pulse deck (transmitter, link, termination, pad and four
DFE units on D_RX, 101 ns) cost 86 to 140 s with a 5 ps maximum step at tt (schematic).
With a 20 ps step it took 34 s, but the model's worst sub-eyes at the sampling phase came out
5.4 mV below those of the 5 ps run (149.3 against 154.6 mV), and the edge responses differed
by up to 3.4 mV.

**Cause.** The bench transmitter's 80 to 120 ps edges need a few points each, and at 20 ps the
integration error along the edges reaches the eye.

**Fix.** A 10 ps maximum step: 63 s at tt, worst sub-eye 1.8 mV below the 5 ps run and edge
responses within 1.0 mV. The responses are still read on a 5 ps grid.
