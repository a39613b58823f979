# Sixteen-bit runs did not settle the channel

**What failed.** VOH read from the pulse run was 1.30 V instead of VDDQ (1.35 V), and the pulse
cursors were skewed.

**Cause.** The channel's skin-effect branches reach down to a few MHz, so a step still lacks
about 6 % of its swing 16 UI later (rising) and 3 % (falling).

**Fix.** The runs in the pulse pattern are 32 bits long. The remaining tail beyond the
pattern's depth is not in the worst-case eye, and the lane's own PRBS7 eye is the figure that
counts.
