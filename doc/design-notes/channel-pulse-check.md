# Channel pulse check disagreed by 17 %

**What failed.** The transient pulse through the channel differed from the pulse predicted from
the channel's S21 by 17 % of its peak.

**Cause.** The predicted pulse began its fall at UI minus the edge time, while ngspice's PULSE
width excludes the edges, so the two inputs were different pulses.

**Fix.** Both inputs now have the same shape. The difference is 0.034 % of the peak
(`benches/tb_channel.py`).

A second problem in the same fit: a dielectric share of the loss above about 35 % made the outer
shunt capacitance of the RLGC section negative. The skin share is set to 0.65.
