# Offset trimmed with cal is not the offset that data sees

**What failed.** The offset row misses on the schematic. With the trim chosen by the
sequencer's own search (cal asserted, d tied to vth), the residual at tt is 4.8 to 13.8 mV over
the 30 mismatch samples (median 8.0 mV), and 7 samples exceed the 10 mV row. Even at the level
where the trim was found (0.70 of VDDQ) the units sit at -1.6 mV mean with 3.6 mV standard
deviation, where a trim step of about 2 mV should leave about 1 mV. At +W(15) the mean moves to
-3.9 mV, and at the long-run high level to -7.0 mV. The sampler's memory adds up to 6.9 mV
between bits after a 1 and bits after a 0 (`hysteresis_*` in the bench's output). Figures from
`signoff sim signoff/dq.toml offset --corner tt -j 2 --out build/offset/so30` (schematic, the
DFE-unit blocks of commit 8996c23).

**Cause.** In cal the d gate of the pair hangs on a 0.84 um tie to vth, and it carries the
pair's gate and the series gate's junctions. Every clock edge kicks it, and the tie does not
bring it back within a cycle. On sample 1, unit 1 at trim code 32, the d gate sat 6 mV below
vth at the sampling edge in cal, while in data mode it followed d within 0.5 mV and vth sat
about 1 mV below the line. The search trims against the first error and data sees the second.
Both depend on the devices' mismatch, so the difference does not cancel from unit to unit.
With the earlier mux the two errors were 11 mV and 6.8 mV, all units moved the same way, and
sample 1 left 10.7 mV.

**Fix.** Open, in the summer. Cal should leave the d gate where data would put it: either a
tie as strong as the series gate, or the cal gate taking the d gate to the V_REF line (the
level data has at zero input) through a gate of the series gate's size, so that the trim
absorbs the same kicks that data meets. The offset bench measures exactly this, so it shows
the effect of either change directly.
