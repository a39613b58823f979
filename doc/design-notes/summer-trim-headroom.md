# Summer gain with the trim at its ends

**What failed.** The trim sinks its current from one summer load, so at the long-run high
level the load it draws from drops and the pair's drain headroom with it. Nothing measured the
summer there with the trim applied. The new summer bench (`benches/headroom.py`, bench `summer`
in `signoff/dq.toml`) does: at 0.925 VDDQ, above the blocks bench's long-run high level at
every corner (0.919 and 0.920 VDDQ at tt and ss, about 0.906 at ff), it sweeps d at every trim
code with the mux and sampler in reset, takes the trip point and the gain there, and picks the
codes nearest mid-scale that move the trip by 40 mV each way. With d and vth 30 mV higher it
reads Vds - Vdsat of every finger of the pair. On the 14 um pair at ss the codes were 16 and 48,
and with code 16 (16 units, 48 uA from the vth device's load) the gain was 1.46 against the
plan's 1.5. The margin was still 17 mV there; at code 0 it is -45 mV.

**Cause.** The vth device's drain drops by the trim current times the load, 84 mV at 48 uA and
ss, and its output resistance falls as it nears the edge of saturation. At mid-code the gain at
the same level is 1.66.

**Fix.** The pair is 16 um (eight 2 um fingers), the loads stay at l = 4.2 um. A wider pair has
both more gm and less Vdsat, so gain and margin improve together, and the extra gate area on vth
is 14 %. Splitting the trim between both loads would not help, because the differential step
still needs the full current on one side unless the other side is sourced.

Schematic, `python3 benches/headroom.py --corner C --dir build/unit/DIR` (the bench outside
signoff simulates the schematic unit) in its first version at 0.92 VDDQ, gain at the code that
reaches 40 mV on the weaker side and the pair's smallest margin at the +30 mV point:

| pair / loads | tt codes, gain, margin | ss codes, gain, margin | ff codes, gain, margin |
|---|---|---|---|
| 14 um (4 x 3.5) / 4.2 um, before | 13 / 51, 1.83, 117 mV | 16 / 48, 1.46, 17 mV | 10 / 54, 2.06, 212 mV |
| 19.2 um (8 x 2.4) / 3.4 um | 10 / 54, 1.84, 150 mV | 13 / 51, 1.62, 63 mV | 7 / 57, 1.98, 231 mV |
| 16.8 um (6 x 2.8) / 4.2 um | 11 / 53, 1.94, 104 mV | 15 / 50, 1.59, 9 mV | 8 / 56, 2.15, 195 mV |
| 17.6 um (8 x 2.2) / 4.0 um | 11 / 53, 1.92, 116 mV | 14 / 50, 1.62, 27 mV | 8 / 56, 2.12, 198 mV |
| 16 um (8 x 2) / 4.2 um, kept | 12 / 52, 1.89, 108 mV | 16 / 49, 1.58, 21 mV | 9 / 55, 2.13, 188 mV |

The 19.2 um pair with shorter loads has the most margin, but it puts 37 % more gate on vth and
cost the capacitance-only loop at ss 43 ps on an otherwise equal layout (attempts 1 and 2 in
`dfe-loop-resistance.md`). The 16 um pair alone gave 539.3 ps against 537.4 ps for the unit as
it was (that run still had unit k+1 at code 1).

On the extracted unit at 0.925 VDDQ (`signoff sim signoff/dq.toml summer --corner C`, commit
a652770, capacitance only, the rows `summer_gain_high_trim` and `summer_pair_margin`):

| corner | codes at -40 / +40 mV | gain, weaker side | gain at mid-code | trim step | pair margin at +30 mV |
|---|---|---|---|---|---|
| tt | 52 / 12 | 1.87 | 2.00 | 2.06 mV | 108 mV |
| ss | 49 / 16 | 1.51 | 1.71 | 2.46 mV | 8 mV |
| ff | 55 / 9 | 2.10 | 2.19 | 1.78 mV | 203 mV |

At 0.92 VDDQ the extracted unit gave 1.51 and 14 mV at ss, less than the schematic (1.58 and
21 mV), so there is little room left there. The bench costs 15 to 26 CPU-seconds a corner.
