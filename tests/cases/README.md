Inputs written for the measurement tests. `hand_edges.json` holds edge responses whose DFE
sub-eyes and pulse cursors were worked out by hand (the expected values are in the file).
`step.raw` is a four-point ngspice ascii raw file of a pad step and a supply current.
