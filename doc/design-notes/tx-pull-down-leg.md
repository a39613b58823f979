# TX pull-down without a series leg put VOL off the ladder

**What failed.** The bench transmitter's pull-down was first a bare NMOS sized for 40 ohm at
0.7 VDDQ. Into 60 ohm the low level came out at 0.21 VDDQ, far below the lowest ladder tap
(0.3525 VDDQ).

**Cause.** Sized at 0.7 VDDQ the NMOS is saturated, but at the low level it is deep in triode
and only about 25 ohm.

**Fix.** A 30 ohm kit poly leg (res_generic_po) in series, as real POD legs have, with the NMOS
widened to keep 40 ohm at 0.7 VDDQ. VOL is now 0.39 VDDQ at the driver and 0.40 VDDQ at the far
end (tt, `benches/tb_tx.sp`). The pull-up stays a bare PMOS (92 ohm at VOL, 42 ohm near VDDQ).

**Consequence.** With a nearly linear pull-down the first post-cursors of the pull-up and
pull-down pulses differ by only about 1 mV at the driver's own load (tt). In the lane the
receiver's loads widen this to about 9 mV (see the lane figures). The asymmetry mostly follows
the driver's rise/fall delay mismatch, about 0.3 mV per ps.
