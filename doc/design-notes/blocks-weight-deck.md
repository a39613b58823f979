# Weight tables through the ladder took three minutes

**What failed.** The first weight deck held the real ladder, the bias and one DFE unit in one
ngspice process and swept d once for each code and previous decision, 32 sweeps in a
`.control` loop. It cost 165 to 200 s at tt (schematic), more than a third of the blocks
bench's budget, although every sweep had only 25 points.

**Cause.** Reading the ladder's 1,100 instances takes 25 s. The rest is the operating point
that starts each sweep: ngspice solves it from scratch, with gmin stepping, over the whole
ladder, so each sweep cost about 5 s whatever its length.

**Fix.** The ladder runs alone and writes its three lines at each of the 16 codes (one
operating point a code) and the line's settling after a VREF write, 46 s at tt. The thresholds
are then swept on the unit alone, fed from those voltages through the ladder's 500 ohm output,
4 s at tt. At DC no current flows from the lines into the mux, so the unit sees the same
voltages it would see on the ladder itself. Each sweep is centred on the unit's own vth, so a
threshold is found on whichever line the selects pick (the crossed-select fault included).
