# Blocks bench four times slower under signoff

**What failed.** `signoff sim signoff/dq.toml blocks --corner tt` cost 950 CPU-s, against 335 s
for `python3 benches/blocks.py --corner tt` outside signoff (schematic, same cells). Every deck
was slower: the summer deck took 43 s instead of 5 s and the threshold deck 26 s instead of 4 s.

**Cause.** The `.spiceinit` that signoff writes for its runs sets `ngbehavior=hsa`, and
ngspice's HSPICE mode is slow on these decks. The summer deck alone, run by hand with that line
in its `.spiceinit`, took 48 CPU-s and 4.2 s without it. `set ngbehavior=hs` gave 38 s, and the
same file with `unset ngbehavior` after the `hsa` line gave 5.1 s. HSPICE mode also leaves the
maximum time step unbounded by the print step.

**Fix.** Every transient of the blocks bench now names its maximum step, so both modes take the
same steps (the pulse deck's edge responses then agree within 1 mV). `signoff/dq.toml` now carries
`[spice] init = ["unset ngbehavior"]`. With it, `signoff sim signoff/dq.toml blocks --corner ss`
took 3 min 56 s of wall time and 363 CPU-s of user time. The mode changes no figure that we
compared except the native summer devices' current, which is 0.3 % higher in HSPICE mode (an
operating point of one nfet_03v3_nvt at tt; nfet_01v8 and res_high_po agree exactly).
