# Design notes

One note for each design failure met while building the slice: what failed, its cause and the
fix. Figures are from the schematic unless a note says otherwise.
