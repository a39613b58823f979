# Lane runs with behavioural views stopped with "Timestep too small"

**What failed.** The first lane runs on behavioural views stopped at a clock edge with a time
step of 1e-24 s.

**Cause.** Two things. Trapezoidal integration rang on the stiff nodes of the transistor TX
next to XSPICE bridges, and the behavioural sampler and mux used step functions (u()), whose
output jumps in zero time.

**Fix.** The lane deck integrates with gear, and the behavioural views use tanh edges of a few
millivolts (sampler) or 50 mV (mux select) instead of steps.
