# Termination outside +-15 % at ss and ff

**What failed.** The 60 ohm termination of res_generic_po measured 75.0 ohm at ss (+25 %) and
48.7 ohm at ff (-19 %), against the +-15 % budget.

**Cause.** The kit's poly sheet corners (+15 % and -13 %) add to its temperature coefficient at
105 C and -40 C, and the contacts move the same way.

**Fix.** None yet. It is held at 60 ohm at tt. A calibrated leg (control ports) or a share of
a poly with the opposite temperature coefficient are the candidates; the item is pending.
