# Deserialiser: latency and nibble hold traded against each other

**What failed.** The first cut gave 1638 ps from ck270 to the word capture at tt, and the
nibble clock's insertion delay (116 ps) ate most of the hold margin against d0, which changes
250 ps after ck0.

**Fix.** Double-strength divider flops, a larger clk_word buffer and larger nibble-clock
inverters: 1565 ps (tt) and 1658 ps (ss) of capture latency with 132 ps (tt) and 96 ps (ss) of
nibble hold slack (`benches/tb_deser.sp`).

A flop characterisation sweep in the same bench first reported a false hold time, because q
started at the value it was meant to capture; a preset edge before each step fixed it.
