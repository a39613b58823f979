# Lane starts from a metastable operating point

**What failed.** In the lane's operating point the clock divider sits at mid-rail (ck0 to
ck270 at 0.83 V at ff), the sampler outputs at 0.61 V, and every weight mux half-conducts, so
the three threshold lines start 150 to 250 mV low and the vdd and ladder supplies carry large
crowbar currents. A `.nodeset` or `.ic` on the divider's latch nodes did not move the solution,
because ngspice's gmin stepping ends in the same balanced state.

**Cause.** The divider ring and the StrongARM latches have a balanced DC solution, and nothing
in a DC analysis breaks it. The transient breaks it at the first clock edge, but the three
threshold lines then recover together as one mode through the string (three lines of about
16 pF through about 400 ohm, 20 to 25 ns), although each line alone is 373 ohm (tt).

**Fix.** The lane lets the clock run for 30 ns before the first data bit, and the compared
window starts 24 bits later. The decisions are right from the start of the window at every
corner, because all three lines move together and the thresholds keep their spacing, but the
threshold-line disturbance printed by the lane still contains the recovery (pending as
threshold-disturbance). Breaking the balance in the circuit itself, for example a divider that
powers up in a known state, is the real fix.
