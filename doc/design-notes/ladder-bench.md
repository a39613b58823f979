# Ladder bench: garbage points, slow solves and wrong integers

**Garbage at tight tolerances.** With reltol 1e-5 and vntol 1e-8 some DC points of the impedance
scan failed to converge at tt, printed garbage (126 kohm, 65 mV of tap error) and exited 0.
The scan now uses reltol 1e-4 (checked against 1e-5) and `benches/tb_ladder.py` fails on any
unconverged point. The ladder itself measures 373 ohm and 0.16 mV at tt.

**Slow solves at ff.** An nfet_01v8 of L = 0.15 um and W of 1 um or more needs gmin stepping
at ff, -40 C, even as a lone inverter, and every operating point took ten times longer. The
ladder's NMOS are L = 0.18 um, which converge directly.

**Wrong integers in a B-source.** `floor(0.5*v(x))` and `{2*param}` gave wrong address bits;
the bench writes the division out, `floor(v(x)/{w}/2)`.

**A false overlap.** The break-before-make check counted the row nodes of PMOS-only rows, which
drive no switch, and reported a 155 ps overlap. No overlap remains at any code tried.
