# PRBS checker: bit loops made the logic bench slow

**What failed.** With the first checker the logic took 280 µs of Icarus time per 100 MHz cycle,
250 µs of it in the checker (the reset test stretched to 150,000 cycles). One training run of
1,500 measurements took 150 CPU-s, and the logic bench would have needed about 25 CPU-minutes
against the 10 planned.

**Cause.** The reference bits and the four class masks were built in `for` loops over the 16
bits of a word inside `always_comb`. Icarus re-runs such a block on every bit it writes.

**Fix.** The recurrence is unrolled in vector slices (PRBS7 in three slices of six, six and
four bits, PRBS15 in two), the masks are vector expressions and the counts use `$countones`.
The checker then costs about 7 µs a cycle. Together with the pruned weight scan (each code is
first tried at the ends of the best range less one code), a training run on the example slice
takes about 12 CPU-s with the Icarus build (`tb/train.py`), and the logic bench about 75.
