# Sampler trim: too strong, then a jump at mid-code, then not tracking the summer

**What failed.** One minimum current sink with its gate at 1.8 V shifted the sampler by about
90 mV. Length-weighted sinks then made the trim non-monotonic, and equal minimum sinks with
m-weighting jumped by 34 mV from code 31 to 32. The last form of that design, sinks on the
StrongARM's integrating nodes gated from a rail near 1.2 V, gave an LSB of 0.63 mV and a range
of 20 mV at ff and 2.79 mV and 86 mV at ss, against 4 mV and 40 mV at every corner. At codes
0 and 63 its trip point with toggling data also lay 80 to 105 mV (summer output) from the
slow-ramp one.

**Cause.** The rail was set by a PMOS to NMOS ratio, so the sink current followed process and
temperature rather than the summer gain. The rail's few hundred kohm was kicked through the
sink gates by the integrating nodes, so each decision left a charge that moved the next one.

**Fix.** The trim no longer touches the StrongARM. It sinks a copy of the bias current from one
summer load (units of 3 uA, W/L = 1/16 of the bias reference), so its step at d is I/gm of the
summer pair, and the constant-gm bias keeps that near 2 mV at every corner. trim5 picks the
side and trim0 to trim4 the magnitude, with one extra unit below code 32: code 32 sinks
nothing, 32 + n sinks n units from inn and 32 - n sinks n units from inp, so the step is the
same across mid-code and at most 32 units flow. The sampler gained an nbias port for it. The
current is static, so nothing remembers the last decision.

Schematic, `python3 benches/trim.py --corner C --dir build/dfe/trim6_C` (trip points at d,
0.70 VDDQ, ramp window resolution 0.7 mV):

| corner | LSB | range, code 0 side | range, code 63 side | step 31 to 32 | toggling against ramp, codes 0, 32, 63 |
|---|---|---|---|---|---|
| tt | 2.16 mV | 69.1 mV | 67.1 mV | 2.20 mV | 0.35, 0.35, 0.35 mV |
| ss | 2.38 mV | 76.9 mV | 73.3 mV | 2.47 mV | 0.35, 0.35, 0.35 mV |
| ff | 1.94 mV | 62.2 mV | 60.1 mV | 1.94 mV | 0.35, 0.35, 0.35 mV |

The toggling figures sit at half the ramp step, the bench's resolution, so the trip with
toggling data equals the slow-ramp one to within that. At code 32 the unit's timed trip point
lies 2.8 mV (at d) below the summer's static zero at all three corners; the trim removes it
with the rest of the offset.
