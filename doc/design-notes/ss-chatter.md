# Lane crawled at ss: numerical chatter on floating nodes

**What failed.** At ss the lane's pulse run advanced only 12 ns in 20 CPU-minutes. From about
3 ns on the time step fell to under 2 ps, and hundreds of nodes (the sampler tails and trim
gates, the deserialiser's latch nodes) changed sign at every step with amplitudes of a few
microvolts.

**Cause.** Nodes that float in one clock phase (a StrongARM tail while its clock is low, a
transmission-gate latch node while its gate is off) have no conductance to anything but tiny
junction and overlap capacitances. With gear integration at ss they chatter numerically, and
each of them forces the step down. Removing any one of the transistor sampler, deserialiser or
clock path from the deck hid it, which first pointed at the wrong block.

**Fix.** The lane deck sets `rshunt=1e12`, a 1 Tohm conductance from every node to ground. It
carries under 2 pA at 1.8 V, far below any device current in the slice, and it is a simulator
aid, not a circuit element. The same 6 ns at ss took 40 CPU-s instead of 256.
