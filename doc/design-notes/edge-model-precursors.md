# Edge-response eye ignored the bits after the sampled one

**What failed.** The phase search that places the sampling edge picked the last phase of its
window, 8 UI after launch, with a "fully open" eye.

**Cause.** The exhaustive-pattern eye enumerated only the sampled bit and the bits before it.
Sampled late, every edge had settled and the level was simply the sampled bit, because the bits
launched after it (precursors at that phase) were missing.

**Fix.** The patterns now include every later bit launched before the sampling instant, and the
search is limited to one UI around the pulse peak. A test compares the enumeration with a
30,000-bit random sequence sampled 1.4 UI after launch (`tests/test_measure.py`).
