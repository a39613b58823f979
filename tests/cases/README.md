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
`slice_example.json` and `slice_swapped.json` are hand-made slices for the model and the logic
bench (source `model-test`): one asymmetric channel with a slow tail, and one with its first
post-cursors in the other order; `python3 tests/test_model_cases.py` writes them.
`model_hand_pulse.json` and `model_long_tail.json` hold edge responses whose eyes are worked by
hand inside the file. `model_lane_tt_edges.json` holds the first transistor lane's tt edge
responses at D_RX (schematic), kept for the L12 comparison.
The `logic_*.json` slices are hand-made for the logic bench by `python3 tb/make_cases.py`; each
says in `about` what it tests.
The three corner slices were written on the circuits of commit 90575b9, before the last summer,
bias and divider changes; the blocks bench in CI measures its own slice at each corner.
`dfe_unit_flat.spice` is a hand-written flat DFE unit in the form that `signoff extract` writes
(net names such as `xmux_hi_on`), for the benches' handling of an extracted netlist.
The `flow_*` files are hand-written: router log and DRC report excerpts in OpenROAD's form, and
`flow/run.py` session output with known figures. One lacks its hold slack and one is
unconstrained, and `flow/run.py` must refuse both, as it must the garbled DRC report.
`deser_ss_print.txt` is not hand-written: it is the figure block of the deserialiser bench's log at
ss, from `python3 benches/run_deck.py benches/tb_deser.sp --corner ss --dir build/deser/ss --cells
deser` (schematic), for the crossed-corner checks of the dynamic nodes.
`tx_edges-ascii-raw.txt` is a hand-written ngspice ascii raw file of the bench driver's deck
(60 and 40 ohm, 120 and 80 ps edges by construction), and `tx_edges_garbled-ascii-raw.txt` the
same run garbled, which `benches/txcal.py` must refuse.
`fingers_extracted.spice` is a hand-written extracted cell for `benches/fingers.py`: two fingers
of one device drawn both ways round, a finger of another width, a resistor and two devices that
share nets but not their model, so only the first pair may merge.
`slice_ff_calibrated.json` is generated, not hand-written: the ff slice of the blocks bench in
the CI run of commit 2bfb9e2 (extracted DFE unit, calibrated bench driver), copied from that
run's `blocks/ff/slice.json`, the file that `--write-case` copies. The logic bench trains it
from reset (`r4_train_ff_calibrated`).
