# Offset residual on the extracted unit

**What failed.** With the drawn unit in all four positions the offset row missed: 6.3 to
15.3 mV over the 30 mismatch samples at tt, 10 of them over the 10 mV row (`signoff sim
signoff/dq.toml offset --corner tt`, the loop sizes of dfe-loop-extracted.md, extracted unit).
On the schematic the same bench gave 4.5 to 8.0 mV. With no mismatch (`--samples 0`) the drawn
unit is already off by a systematic amount, worst at the long-run low level:

| sizes (extracted, same floorplan) | long-run low | +W(15) high | long-run high |
|---|---|---|---|
| first cut | 12.2 mV | 7.7 mV | 6.8 mV |
| loop sizes | 9.6 mV | 7.4 mV | 5.7 mV |

Unit 1 is the worst of the four in both (9.2 and 11.4 mV at the long-run low level).

**Cause.** Not settled. The offset is positive in every unit and largest where the summer's
input sits lowest, so it comes from a difference between cal, where the pair's two gates are
tied, and data, where dg follows the pad through the series gate and vth the ladder through
the switches. The layout put about 20 fF of wire on each of vth and dg, with 7 fF of coupling
from d to dg and 5 fF between vth and dg, and the units differ in what their neighbours' weight
decisions draw from the threshold lines. Which of the two sets the residual was not measured.

**Fix.** None yet. The row stands in `signoff/pending` with its figure.
