# Kit ESD diodes collapsed the transient time step

**What failed.** With the pad's ESD pair built of sky130_fd_pr__diode_pw2nd_05v5 and
sky130_fd_pr__diode_pd2nw_05v5, every lane run stopped with "Timestep too small" about 1 ns
after a pad edge, whatever the integration method (gear or trapezoidal), maximum step or
tolerances. A pad alone driven by a PWL ramp through 30 ohm failed the same way.

**Cause.** The kit's diode models carry a series resistance of 600e-12 (pd2nw) and 981e-12
(pw2nd) scaled by the junction area, so a few picoohm sit between the junction and its
terminal. With the series resistance set to zero in a local copy of the model the ramp passed.

**Fix.** The ESD pair is taken from the drain junctions of two gate-off MOS clamps (an NMOS to
vss and a PMOS to vddq, drains 5.5 um deep for ballast). Their BSIM4 junction diodes give
204 fF at 0.95 V (tt), 235 fF (ss) and 173 fF (ff) (`benches/tb_termpad.sp`), and the lane
runs.
