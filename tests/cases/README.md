Inputs written for the measurement tests. `hand_edges.json` holds edge responses whose DFE
sub-eyes and pulse cursors were worked out by hand (the expected values are in the file).
`step-ascii-raw.txt` is a hand-written four-point file in the ngspice ascii raw format (a pad step and a supply current), for the raw reader.
