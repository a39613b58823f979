# Sampler trim: too strong, then a jump at mid-code

**What failed.** One minimum current sink with its gate at 1.8 V shifted the sampler by about
90 mV. Length-weighted sinks then made the trim non-monotonic. With equal minimum sinks
m-weighted, code 31 to 32 jumped by 34 mV.

**Cause.** The gate-channel capacitance of long sinks grew in reverse binary order, and the
Cgd kick from the integrating nodes pulled the gate of the m = 32 sink down.

**Fix.** Equal minimum sinks, m-weighted, gated from an internal rail near 1.2 V, and each gate
driver scaled with its sinks. Trim at tt: LSB 2.09 mV and range +-63.6 mV input-referred at d
(`benches/trim.py`).

**Open.** At codes 0 and 63 the trip point with toggling data lies 80 to 105 mV (summer
output) beyond the slow-ramp one, so the loop deck needs 120 mV of drive there. The trim rail's
impedance is the suspect; not yet confirmed.
