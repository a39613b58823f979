# Trim deck decisions dithered at ff

**What failed.** To cut the trim deck's cost its maximum time step was raised from 10 ps to
40 ps. At ff the slow-ramp unit then decided 0 0 0 1 0 0 0 1 0 0 1 1 over several cycles around
its trip point (`python3 benches/loop.py --corner ff`, trip search, schematic), and the search
stopped with "decisions flip more than once along the ramp".

**Cause.** Numerical. A StrongARM near balance resolves in a few tens of picoseconds at ff, and
40 ps steps do not follow its start, so the outcome of a near-balanced decision depended on
where the steps fell. The same deck with 10 ps and with 20 ps steps gave
clean, monotonic decisions and the same trip points.

**Fix.** The trim deck runs with 20 ps steps (KLU), which gives the same decisions as 10 ps at
tt, ss and ff in about half the time (64 to 78 CPU-s a corner for the whole trim figure set).
The search keeps its check for decisions that flip more than once, so a return of the dither
fails the bench instead of moving a trip point.
