# Lane starts from a metastable operating point

**What failed.** In the lane's operating point the clock divider sits at mid-rail (ck0 to
ck270 at 0.83 V at ff), the sampler outputs at 0.61 V, and every weight mux half-conducts, so
the three threshold lines start 150 to 250 mV low and the vdd and ladder supplies carry large
crowbar currents. A `.nodeset` or `.ic` on the divider's latch nodes did not move the solution,
because ngspice's gmin stepping ends in the same balanced state.

**Cause.** The divider ring and the StrongARM latches have a balanced DC solution, and nothing
in a DC analysis breaks it. The transient breaks it at the first clock edge, but the three
threshold lines then recover together as one mode through the string (three lines of about
16 pF through about 400 ohm, 20 to 25 ns), although each line alone is 373 ohm (tt). The
duty loop of `ckbuf` also starts from its DC point: its control node vbp moves from 0.888 V to
0.858 V in the first 30 ns and then creeps back to about 0.878 V with a time constant of about
50 ns (tt, 0.3 V swing, `benches/tb_ckpath.sp`), so the sampling edges drift for over 100 ns.

**Fix.** The lane starts from the running state instead. `running_state()` in
`benches/ckpath.py` runs the clock path of `dq_rx` (bias, ckbuf, ckdiv with the samplers' and
deserialiser's clock pins and the wire loads, same instance names) for 160 clock periods
(200 ns) from the forwarded clock at zero delay, and takes every node at that instant, a whole
number of periods, so the clock source restarted at t = 0 continues it. The ladder's nodes come
from an operating point at the lane's tap addresses, and the units' sampler outputs and
threshold nodes are set as the clock levels at that instant leave them (a unit with its clock
high has decided, one with its clock low is in reset with mux k+1 on v_ref). The lane deck loads
them with `.ic` and places the data launch against the predicted ck0 edges (`ck0_rises_s`).

At tt the run costs 43 CPU-seconds (14 s of transient, the rest reading the ladder for its
operating point), against about 115 CPU-seconds that the 28 ns settle cost the lane. The first
data bit can be launched at t = 0, because the transmitter and the channel start from their
own operating point and only the clock path and the lines needed the start-up.

A copy of the lane's long deck (tt, lean ladder, codes 53, 61 and 47) was started from this
state, and its threshold lines at the sampling instants were compared with their mean from
100 ns to the end of the run, and its ck0 edges with `ck0_rises_s`.

| figure at the sampling instants (tt, schematic) | clock path and lines only | with the units' state |
|---|---|---|
| v_ref, first instant / last instant beyond 1 mV | +1.16 mV / 1.7 ns | +1.13 mV / 0.4 ns |
| v_hi, first instant / last instant beyond 1 mV | -4.58 mV / 5.4 ns | +0.37 mV / none |
| v_lo, first instant / last instant beyond 1 mV | +4.16 mV / 4.8 ns | -0.23 mV / none |
| ck0 edges against the prediction, first six (ps) | -1.2 to +1.3, one -2.7 | -0.7 to +1.1, one -2.9 |
| threshold-line disturbance over the 508 compared bits | 1.61 mV | |

The remaining 1.1 mV on v_ref is the mean charge that the four muxes draw from it in reset,
which the operating point of the ladder alone does not carry. The ck0 edges of the lane itself
scatter by 1.4 ps rms (2.9 ps at most) around a straight 2.5 ns grid, because its crossings are
interpolated on 25 ps steps, so single edges cannot be predicted closer than that; the mean
offset is 0.9 ps.

The divider's power-up phase is not fixed by the circuit (see `ckdiv-power-up.md`), and the
lane does not need it, because `ck0_rises_s` reports whichever slot the divider took.
