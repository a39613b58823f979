Inputs written for the measurement tests. `hand_edges.json` holds edge responses whose DFE
sub-eyes and pulse cursors were worked out by hand (the expected values are in the file).
`step-ascii-raw.txt` is a hand-written four-point file in the ngspice ascii raw format (a pad step and a supply current), for the raw reader.
`blocks_sweep.txt` is a hand-written DC sweep in ngspice's wrdata format (the summer output
2.0 (d - 0.95 V), so its threshold is 0.95 V), and `blocks_sweep_garbled.txt` the same file
cut short with a stray column and a `nan`, which the blocks bench must refuse.
`slice_tt.json`, `slice_ss.json` and `slice_ff.json` are generated, not hand-written: each is the
slice parameter file of one corner from the blocks bench (schematic), written by
`python3 benches/blocks.py --corner CORNER --write-case`, so the training cases run on each
corner's own pulse responses, summer, trim and weight tables.
`ckpath_noise.txt` is a hand-written `.noise` summary as ngspice prints it (`print all` after a
noise analysis): one transistor with its own entry and two parts, one with a single part, a
resistor whose body repeats as its thermal part, and one device of another stage. The stage of
the first two transistors integrates to exactly 1.3 mV. `ckpath_noise_empty.txt` has no
output-noise entry, which the clock bench must refuse.
`offset_garbled.dat` is a hand-written wrdata file cut short with a `nan`, which the offset bench must refuse.
