# Ladder bench: garbage points, slow solves, wrong integers and false overlaps

**Garbage at tight tolerances.** With reltol 1e-5 and vntol 1e-8 some DC points of the impedance
scan failed to converge at tt, printed garbage (126 kohm, 65 mV of tap error) and exited 0.
The scan now uses reltol 1e-4 (checked against 1e-5) and `benches/tb_ladder.py` fails on any
unconverged point.

**Slow solves at ff.** An nfet_01v8 of L = 0.15 um and W of 1 um or more needs gmin stepping
at ff, -40 C, even as a lone inverter, and every operating point took ten times longer. The
ladder's NMOS are L = 0.18 um, which converge directly. The bench now loads the lines with four
real weight muxes and summers, whose L = 0.15 um devices bring the gmin stepping back: the
impedance scan takes 204 gmin steppings at ff and the bench 1,206 CPU-seconds there (255 at ss,
422 at tt). Running the scan in a second deck without the loads would cut it to about the old
cost.

**Wrong integers in a B-source.** `floor(0.5*v(x))` and `{2*param}` gave wrong address bits;
the bench writes the division out, `floor(v(x)/{w}/2)`.

**False overlaps.** The first break-before-make check counted the row nodes of PMOS-only rows,
which drive no switch, and reported a 155 ps overlap. With the lean ladder a check per select
level did the same with the bank-2 NOR line, which only drives its inverter, and reported 75 ps
at tt. The bench now checks every tap: a tap is on while its column, row and bank switches all
have a gate 0.3 V past the tap voltage, and at most one tap of a selector may be on. No overlap
remains at tt, ss or ff.

**A stand-in mux load.** The kicks were measured with a 30 fF node switched by bench devices,
which about halved the charge that a real weight mux and summer input move each cycle. The bench
now drives four `wmux` and `summer` instances, their selects standing for the samplers' outputs
(1 kohm, 50 ps edges). See `ladder-lean.md` for the figures.
