# Loop deck counted the next sampler's own kick

**What failed.** The settle time of summer k+1 ran past unit k+1's own clock edge, so that
sampler's kickback on its summer was counted in loop_ps.

**Fix.** In the loop deck unit k+1 samples 1.1 ns after unit k, so its summer settles
undisturbed, as in the lane where the sampler sits in reset until its edge.
