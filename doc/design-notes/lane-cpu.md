# Lane deck far slower than planned

**What failed.** The first full transistor lane cost about 18 CPU-seconds a simulated
nanosecond, plus about 100 s just to read the netlist, against about 1.5 s a nanosecond planned.

**Cause.** ngspice expands each instance of the kit's MOS subcircuit with its own copies of
every bin's model card, and the expansion time grows with the square of the instance count
(250 instances 2.4 s, 1000 instances 30 s). The ladder holds about 1,000 of the deck's 2,500
instances and also took half of the transient time, because every one of its static devices is
evaluated at every step.

**Fix.** The lane deck uses KLU, a 25 ps maximum step and device bypass (1.6 times and 1.2
times faster in an 8 ns comparison). The ladder's instance count is the remaining lever.
