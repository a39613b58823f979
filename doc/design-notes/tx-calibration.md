# Bench driver calibrated per corner

The bench transmitter stands for the DRAM's driver, so it keeps its own specification at every
corner, as a driver after ZQ and slew calibration does. The driver in `benches/tx.spice` is the
same transistor circuit as before (PMOS pull-up, NMOS pull-down with its poly leg, pre-drivers and
an input buffer), but five of its widths are subcircuit parameters chosen per corner. The table
of widths is `CALIBRATION` in `benches/txcal.py`, and every deck places the driver through
`tx_instance(corner, din, dq, vddq, vss)`, which refuses a corner that has no entry. The
parameters have no usable default (`uncalibrated`), so a driver placed without its widths stops
ngspice with "Undefined parameter [uncalibrated]" instead of quietly taking the typical sizes.

| width | device | sets | tt (um) | ss (um) | ff (um) |
|---|---|---|---|---|---|
| `wpu` | Xpu | pull-up 60 ohm at dq = 0.7 VDDQ | 133.39 | 147.34 | 117.01 |
| `wpd` | Xpd, and Xleg at 0.7112 `wpd` | pull-down 40 ohm at dq = 0.7 VDDQ | 140.5 | 182.75 | 104.9 |
| `wpre_n` | Xgp_n, Xgn_n | dq rise 120 ps | 2.24 | 3.59 | 1.34 |
| `wpre_p` | Xgp_p, Xgn_p | dq fall 80 ps | 17.05 | 23.9 | 10.82 |
| `wbuf_p` | Xbuf_p | dq rise delay equal to the fall delay | 16.8 | 17.78 | 21.73 |

The poly leg widens with the NMOS, as legs added in parallel would, so the pull-down keeps the
share of its resistance that is linear and VOL into 60 ohm stays between 0.38 and 0.40 VDDQ at
the seven corners.
The fifth width is not in the driver's specification. We match the delays because the input
buffer was sized to do that at tt, and left fixed it let the rise lag the fall by 26 ps at ff
once the other four widths were calibrated.

## Figures

The four figures are measured by `tx_figures(setup)`, which runs `benches/tb_tx.sp` on the
corner's kit header in `tx/` under the run folder. Two drivers are held at dq = 0.7 VDDQ for the
resistances, and a third drives 60 ohm to VDDQ from a VDDQ pulse with 50 ps edges through
50 ohm. The edges are 20 to 80 % of the driver's own settled levels, and the levels must be
flat before each input edge. Every quantity is computed from the raw file in Python, and a
missing vector, a non-finite point, a reversed current or a missing crossing raises
`BenchError`. Standalone, `python3 benches/txcal.py CORNER` runs the same deck and prints the
figures (schematic, every corner below).

| corner | pull-up (ohm) | pull-down (ohm) | rise (ps) | fall (ps) | VOL (V) | delay rise / fall (ps) |
|---|---|---|---|---|---|---|
| tt, fixed widths | 59.99 | 39.97 | 119.2 | 80.26 | 0.526 | 452 / 453 |
| ss, fixed widths | 66.20 | 52.08 | 164.8 | 91.86 | 0.583 | 582 / 533 |
| ff, fixed widths | 52.88 | 29.82 | 86.95 | 63.95 | 0.462 | 362 / 361 |
| tt, calibrated | 60.00 | 40.00 | 119.8 | 80.01 | 0.527 | 453 / 452 |
| ss, calibrated | 60.00 | 40.00 | 120.0 | 80.05 | 0.498 | 553 / 553 |
| ff, calibrated | 60.00 | 40.00 | 119.7 | 80.06 | 0.559 | 404 / 403 |

The fixed-width rows are `python3 benches/run_deck.py benches/tb_tx.sp --corner C --dir
build/tx-before/C --cells benches/tx.spice` at commit 348c7a2. The calibrated rows are
`python3 benches/txcal.py C --dir build/txfinal/C`. The worst figure is the ff rise, 0.25 %
below its target, against the rows' 5 % and 10 %.

The crossed corners of `benches/corner.py` have entries of their own, found the same way.

| crossing | `wpu` | `wpd` | `wpre_n` | `wpre_p` | `wbuf_p` | pull-up / pull-down (ohm) | rise / fall (ps) | delay rise / fall (ps) |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 283.84 | 154.73 | 3.33 | 40.4 | 10.85 | 60.00 / 40.00 | 120.0 / 80.03 | 684 / 684 |
| fast_hot_low | 112.13 | 145.21 | 2.71 | 16.23 | 17.12 | 60.00 / 40.00 | 119.7 / 80.24 | 399 / 400 |
| ss_rc_low | 147.34 | 158.37 | 3.38 | 22.52 | 16.4 | 60.00 / 40.00 | 120.0 / 79.98 | 527 / 527 |
| ff_rc_high | 117.01 | 131.17 | 1.51 | 12.37 | 25.03 | 60.00 / 40.00 | 119.7 / 79.99 | 437 / 437 |

The slow and cold crossing needs twice the typical pull-up, because the ss PMOS at -40 C has
little overdrive from a VDDQ of 1.2825 V (113 ohm with the ss widths).

`tx_figures` costs 1.1 to 1.3 CPU-seconds of ngspice at each corner (whole command 1.7 to
1.9 s), against 3.7 to 4.1 s for the former deck with four drivers at a 1 ps step. The deck's
4 ps step moves the edges by less than 0.1 ps from a 0.5 ps step.

## Calibration search

`python3 benches/txcal.py CORNER --calibrate` starts from the corner's entry (or from its process
corner's) and runs the deck once a round in `build/tx/CORNER/search/`. Each resistance is
scaled by its error, since it falls as one over its width. Each edge moves its pre-driver width
by a power read from the last two rounds whose output widths agree within 1 %, and the buffer width moves
on the delay skew the same way. The search stops when all four figures are within 0.5 % and the
delays within 2 ps, and it prints the table entry. It took 1 to 7 rounds at the seven corners.

## Attempts

| attempt | what changed | result | run |
|---|---|---|---|
| 1 | four widths (output and pre-drivers), buffer fixed | figures met at tt, ss and ff, but the rise lagged the fall by 2 ps at tt, 9 ps at ss and 26 ps at ff | `build/txcal/C` |
| 2 | buffer NMOS as the fifth width | tt, ss, ff and three crossings met; at slow_cold the fall lagged by up to 330 ps, the search widened Xbuf_n to 44 um, and its load on the input inverter slowed the rise until dq had not settled high by the input's fall, so the bench refused the level | `build/txcal2/slow_cold` |
| 3 | buffer PMOS as the fifth width | all seven corners met; narrowing Xbuf_p unloads the input inverter and delays the rise, so it moves the skew the right way at both ends | `build/txcal3/C` |

## Effect on the pulses

We ran the blocks bench's pulse deck (`pulse_deck` and `pulse_step` in `benches/blocks.py`,
driver line replaced by `tx_instance`, folders `build/pulsecheck/`) to see what the calibration
does to the pulse responses at D_RX (schematic, model for the edge eyes).

| corner | driver | p_PU[1] - p_PD[1] (mV) | VOL / VOH at the pad (V) | edge eyes after 1 / after 0 (mV) |
|---|---|---|---|---|
| ss | fixed widths | -47.3 | 0.523 / 1.257 | 153.4 / 129.7 |
| ss | calibrated | -21.5 | 0.446 / 1.253 | 172.9 / 168.5 |
| tt | calibrated | -10.6 | 0.544 / 1.317 | 153.6 / 153.8 |
| ff | fixed widths | -10.4 | 0.553 / 1.374 | 133.1 / 136.8 |
| ff | calibrated | -0.8 | 0.650 / 1.381 | 136.0 / 143.2 |

Note that the termination is not calibrated (see `term-spread.md`), so the pad levels still
move with it. With the driver held at 40 ohm, VOL at the pad is 0.347 VDDQ at ss, just under the
ladder's lowest tap (0.3525 VDDQ), and the swing at ff is 0.73 V instead of 0.82 V. The lanes
and the model rows have not been run on the calibrated driver yet.
