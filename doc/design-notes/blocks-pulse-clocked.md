# Pulse responses without sampler kickback

**What failed.** The blocks bench took the model's edge responses from a deck whose four DFE
units sat in reset, their clocks held low. D_RX therefore carried no sampler kickback and no
mux switching, a lighter load than the lane's, and the model was fitted to a pad that the lane
never sees.

**Cause.** The pulse deck was written before the clock path had a running state, and clocking
the units from DC would have put the divider's and the duty loop's start-up into the responses.

**Fix.** The pulse deck (`benches/pulses.py`) now holds the slice's D_RX load as the lane has it:
termination, pad and route wires, the bias block, the bench clock source (300 mV a side through
50 ohm), `ckbuf`, `ckdiv` with 50 fF of wire and the deserialiser's phase inverter on each
phase, and four DFE units clocked by CK0 to CK270, each steering the next unit's mux and
loading its latch output with the 20 fF route to the deserialiser. The threshold lines stay as
they were, all three at V_REF's reset tap behind 500 ohm and 10 pF. The bench driver is placed
by `txcal.tx_instance`.

The deck starts from the running state of the clock path (`ckpath.clock_state`, 200 ns of the
clock path alone, taken at a whole number of clock periods) and from each unit's outputs and
mux as a running slice leaves them (`ckpath.unit_state`). The bench checks that ck0 keeps the
edges the state planned: they come 10 to 13 ps late (`pulse_clock_slip_ps`), because the real
samplers load the phases a little more than the running-state deck's stand-ins, and a clock
path that lost its state would be a UI or more off.

## Where the samplers fire

The kickback lands at the pad once a UI, where each unit's sampler fires, and the model reads
the responses at its sampling phase. The responses therefore depend on where in the UI the
clock edges fall against the data, and the lane fixes that place: CK_k rises at the model's
sampling phase plus the summer's lag after a bit's launch. The pulse deck cannot know the
phase before its own responses give it, so a short deck of the driver and link into the
termination and pad (`arrival_deck`, one CPU-second) first finds the pad's mid crossing, and
the data are launched so that every CK_k rises 226 ps after that crossing. The figure
`pulse_kick_offset_ps` then gives the distance between the deck's edges and the lane's
instant as measured (model phase plus summer lag):

| corner | arrival (ps) | sampling phase (ps) | summer lag (ps) | `pulse_kick_offset_ps` |
|---|---|---|---|---|
| tt | 1668.0 | 1832.5 | 62.0 | 0.6 |
| ss | 1809.1 | 1957.5 | 82.2 | 4.7 |
| ff | 1558.9 | 1747.5 | 45.6 | 8.2 |

The same rule at 2.0 Gb/s (tt, the lane2g bench's call) fires the samplers 73 ps after the
lane's instant, since the sampling phase there lies closer to the crossing.

The place matters more than the kick's size suggests. These tt runs moved only the data
against the same clocked deck (trapezoidal, 20 ps, as below):

| CK_k rises after a launch (mod UI) | sampling phase (ps) | edge eyes (mV) | V_mid (mV) | `asym_margin_gain_pct` |
|---|---|---|---|---|
| 19 ps (the lane's place, as now) | 1832.5 | 151.8 / 152.7 | 964.0 | 52.4 |
| 59 ps | 1832.5 | 155.1 / 155.7 | 962.1 | not run |
| 371 ps | 1872.5 | 157.2 / 157.8 | 958.5 | not run |
| 578 ps | 1872.5 | 162.2 / 163.2 | 954.9 | 10.8 |
| unclocked deck | 1872.5 | 152.7 / 153.3 | 960.8 | 31.6 |

The edge responses themselves differ by at most 1.9 mV between these runs. The eye's optimum
is flat, so the sampling phase jumps between two points 40 ps apart, and the anchors and
cursors follow it. The stretch figure `asym_margin_gain_pct` compares timing margins at a
1e-12 estimate, which hang on millivolts at the edges' crossings, and it swings from 11 to 52 %
with the kick's place. Its row should be read with that in mind.

## Figures against the unclocked deck

At tt, with both decks on the same simulator options, the clocked deck moves the responses by
little, and the printed figures mostly through the sampling phase:

| figure (tt) | unclocked | clocked | at the unclocked phase (1872.5 ps) |
|---|---|---|---|
| rise and fall responses, largest difference | | 1.3 mV, 1.0 mV | |
| single 1 and single 0, largest difference | | 0.9 mV, 0.9 mV | |
| VOL, VOH (mV) | 543.43, 1316.53 | +0.01, +0.00 | |
| sampling phase (ps) | 1872.5 | 1832.5 | |
| edge eyes after 1, after 0 (mV) | 152.6, 153.3 | -0.9, -0.6 | -2.6, -2.6 |
| V_mid (mV) | 960.9 | +3.0 | +1.5 |
| low and high anchors (mV) | 689.6, 1232.3 | -2.7, +8.7 | +1.9, +1.0 |
| p_PU1, p_PD1 (mV) | 109.2, 118.7 | +11.8, +11.4 | +0.1, -0.2 |
| channel delay (ps) | 1735.5 | -0.3 | |

At ss the sampling phase stays at 1957.5 ps. Against the unclocked deck of the old bench
(gear, 10 ps steps; the options alone moved the ss eyes by 0.1 mV and V_mid by 0.02 mV) the edge
eyes rose by 2.7 and 2.8 mV, V_mid fell by 1.5 mV, the anchors by 2.1 and 1.0 mV, and the
cursors moved by 0.4 mV at most. At ff the eyes fell by 1.7 and 1.6 mV, V_mid rose by 0.8 mV
and the optimum VREF moved from code 40 to 41. The trained codes moved by one code at most at
every corner, and no row changed its verdict.

Runs: `signoff sim signoff/dq.toml blocks --corner tt|ss|ff` before and after (extracted DFE
unit, other blocks schematic), and the pulse decks of those runs copied and rerun with one
option or the data's delay changed (`ngspice -b -r pulse.raw pulse.sp`).

## Cost

The clocked deck needs about four Newton iterations a time point against two in reset, and
about 1,300 more time points around the clock edges. At tt it took 236 CPU-seconds on the old
options (gear, 10 ps) against 115 s unclocked, and 142 s against 56 s with trapezoidal steps of
up to 20 ps and bypass (`blocks-benches.md` gives the accuracy). The clock path's running state
adds 18 s and the arrival deck 1 s. In back-to-back pairs of whole runs the pulse step went
from 100 to 134 CPU-seconds at tt, 104 to 113 at ss and 117 to 142 at ff.
