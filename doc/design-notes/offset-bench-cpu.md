# Offset bench over its compute budget

**What failed.** The offset bench costs 71 to 126 CPU-s a mismatch sample (median 94 s), so
the row's 30 samples take 46 CPU-minutes against the 30 planned (`signoff sim signoff/dq.toml
offset --corner tt -j 2`, schematic).

**Cause.** Each sample runs the four DFE units for about 75 clock cycles of 2.5 ns, and the
deck advances at about 1.2 CPU-s a cycle on a shared machine. Sixteen cycles go to the
sequencer's trim search (eight measurements, each one dropped and one counted decision), and
about 55 to the two trip searches of each unit at five levels (three for the row, two long-run
levels printed beside it). A first version that re-ran the operating point at every step
cost four times as much.

**Fix.** One ngspice process in pipe mode carries the whole sample: the transient is paused
after each decision, sources are altered and it resumes, so the operating point is solved
twice in all. The lines are driven past each new level for two cycles so that a level change
costs two cycles, not six time constants. The tests in a bracketed search toggle the data
across its edges, so the search after the other decision runs at once. Further savings would
change what is measured: dropping no decision after a trim write (8 cycles) or measuring the
long-run levels on a few samples only (about 20 cycles).
