# Crossed corners

The three sign-off corners pair slow devices with high resistors and capacitors, low supplies
and heat, and fast devices with the opposite. The specification's ranges (core 1.8 V +-5 %, VDDQ
1.35 V +-5 %, -40 to 105 C) also allow crossings that none of them covers, so each block's
shortest bench is run once at four of them, outside CI, and its figures are judged against the
block budgets of the plan or the rows of the specification.

| crossing | devices | VDD | VDDQ | temperature | resistors and capacitors |
|---|---|---|---|---|---|
| slow and cold (`slow_cold`) | ss | 1.71 V | 1.2825 V | -40 C | high |
| fast and hot at low supply (`fast_hot_low`) | ff | 1.71 V | 1.2825 V | 105 C | low |
| slow devices, low passives (`ss_rc_low`) | ss | 1.71 V | 1.2825 V | 105 C | low |
| fast devices, high passives (`ff_rc_high`) | ff | 1.89 V | 1.4175 V | -40 C | high |

The run is `make crossed`, which calls `python3 benches/crossed.py --dir build/crossed`. It
writes the kit header of each crossing through `crossed_header_text()` in `benches/corner.py`,
runs two ngspice processes at a time, and leaves `crossed.json` and the tables below in the run
folder. A bench that stops is a failure of every figure it did not print, and its reason is kept
in the table. The whole run takes about 30 minutes of wall time and 55 CPU-minutes, of which the
ladder's bench takes 44 (18 and 19 minutes at the two cold crossings, where every DC point of
its decoder sweep needs gmin stepping).

| block | bench | judged against |
|---|---|---|
| term, pad | `tb_termpad.sp` | 60 ohm +-15 %, ESD pair 200 fF +-10 % |
| bias | `tb_bias.sp` | start-up from the supply ramp |
| ckbuf, ckdiv | `ckpath.py` at half input swing | duty 50 +-1 %, hops 625 +-10 ps, 1.4 ps rms each |
| ladder | `tb_ladder.sp` | 500 ohm, 10 pF a line, 2 mV of loading, break before make |
| summer | `unit_tb_summer.sp` | gain 1.5 to 3 at both long-run levels and V_mid, 65 ps |
| sampler, srlatch | `unit_tb_sampler.sp` | sampler and latch 350 ps of the latency budget |
| wmux, loop | `loop.py` | the 560 ps row of `loop_delay` (520 ps design target) |
| deser | `tb_deser.sp` | no wrong bit, capture slack, 3 UI of the latency budget, dynamic nodes held |
| bench TX | `tb_tx.sp` | printed only, since it is a part of the bench |

## Results

Schematic, from `python3 benches/crossed.py --dir build/crossed/i9 --jobs 2` on commit f776148,
with the summer's cal tie on the V_REF line and the DFE loop sizes of the extracted-loop
resizing. The run took 29.8 minutes of wall time and 55 CPU-minutes. Every bench ran to its end
except the ladder's at slow and cold, which stopped at its own check because a line had not
settled inside its 100 ns window. Its other figures come from the same run's log. Eleven figures
fail, in three blocks:

| block | crossing | figure | value | limit or budget |
|---|---|---|---|---|
| ladder | slow and cold | output impedance | 3396 ohm | 500 ohm |
| ladder | slow and cold | kick | 5.63 mV | 2 mV |
| ladder | slow and cold | settling after a code step | over 100 ns | 100 ns window |
| ladder | fast devices, high passives | output impedance | 539 ohm | 500 ohm |
| ladder | fast devices, high passives | kick | 3.34 mV | 2 mV |
| ladder | fast and hot at low supply, slow devices with low passives | kick | 2.93, 2.88 mV | 2 mV |
| summer | fast and hot at low supply | gain at the long-run high level | 0.94 | 1.5 to 3 |
| summer | slow devices, low passives | gain at the long-run high level | 1.17 | 1.5 to 3 |
| pad | slow devices, low passives | ESD capacitance | 234.8 fF | 200 fF +-10 % |
| pad | fast devices, high passives | ESD capacitance | 173.1 fF | 200 fF +-10 % |

The loop meets its 560 ps row at every crossing, but at slow and cold it takes 519.0 ps, over
the 500 ps to which the schematic is designed. Everything else passes. The bias starts at every
crossing (31.5 uA when cold, 81.7 and 86.9 uA when hot), the clock path holds its duty, hops and
jitter, the termination stays within 55.4 to 65.8 ohm, and the sampler and the deserialiser keep
their budgets. The open items are taken one by one further down.

The deserialiser has since been rebuilt from clocked-CMOS flops (`design-notes/deser-lean.md`),
so its rows in the tables below are of the static design. Its own bench was rerun at the four
crossings on commit b53bb16 (`python3 benches/crossed.py --block deser --jobs 1 --dir
build/crossed/deser`, schematic, 81 CPU-s), with two more checks on its dynamic nodes: the drift
over the longest hold (2.5 ns) must stay under a tenth of VDD, and no node may reach the
midpoint within ten times that hold. Every figure passes.

| crossing | setup slack (ps) | hold slack (ps) | latency (ps) | drift over 2.5 ns (mV) | retention (ns) |
|---|---|---|---|---|---|
| slow and cold | 75.5 | 196.9 | 1590 | 4.8 | over 61.6 |
| fast and hot at low supply | 83.6 | 176.2 | 1497 | 46.5 | over 61.7 |
| slow devices, low passives | 97.1 | 200.9 | 1582 | 5.8 | over 61.6 |
| fast devices, high passives | 186.6 | 211.2 | 1454 | 4.1 | over 61.7 |

No word bit was wrong at any crossing. A retention given as "over" means that no node crossed
the midpoint before the end of the run.

Three information figures deserve a word. The bias's time to 40 uA is not measured at the two
cold crossings, because the reference settles at its own constant-gm current of about 31 uA
there. The loop bench's threshold-line disturbance is 10.5 mV fast and hot at low supply,
against 2.0 to 2.3 mV at the other crossings. It is not judged here, and the lane has not been
run at that crossing. The bench transmitter's pull-up rises to 124 ohm at slow and cold (60 ohm
design), so a lane run there would see a slower rising edge than at ss.

Against the run on commit 90575b9 (below), the summer's gains and the pad's figures are the same
to the third digit, since the summer bench holds cal low and the cal tie does not take part. The
ladder's kick at slow and cold fell from 6.98 to 5.63 mV and rose from 2.91 to 3.34 mV with fast
devices and high passives, with the new weight mux and summer as its load. The loop at slow and
cold went from 508.5 to 519.0 ps: the select and switch part fell from 128 to 35 ps, and vth
settling grew from 128 to 254 ps.

The tables below are the ones the script leaves in `build/crossed/i9/crossed.md`.

### slow and cold (slow_cold)

ss devices, VDD 1.71 V, VDDQ 1.2825 V, -40 C, resistors and capacitors high.

| block | bench | figure | value | limit or budget | result |
|---|---|---|---|---|---|
| term, pad | tb_termpad.sp | r_term | 65.83 | 60 ohm +- 15 % | pass |
| term, pad | tb_termpad.sp | c_esd_ff | 219.1 | 200 fF +- 10 % at 0.95 V | pass |
| bias | tb_bias.sp | iref_ua | 31.48 | starts from the supply ramp (a stalled core sits under 1 uA) | pass |
| bias | tb_bias.sp | t_start_ns | - | information, time to 40 uA | not measured |
| bias | tb_bias.sp | p_bias_mw | 0.1098 | information (0.2 mW at tt) | - |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | duty_ck_pct | 49.96 | ckbuf duty 50 +- 1 % at half swing | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | duty_ckb_pct | 50 | ckbuf duty 50 +- 1 % at half swing | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | hop_error_ps | 1.506 | ckdiv hops 625 +- 10 ps | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | jitter_ckbuf_ps_rms | 0.5407 | ckbuf 1.4 ps rms | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | jitter_ckdiv_ps_rms | 0.06763 | ckdiv 1.4 ps rms | pass |
| ladder | tb_ladder.sp | rout_ohm | 3396 | output impedance 500 ohm or less | fail |
| ladder | tb_ladder.sp | decoupling_pf | 17.49 | 10 pF or more per line | pass |
| ladder | tb_ladder.sp | kick_mv | 5.628 | loading 2 mV | fail |
| ladder | tb_ladder.sp | bbm_overlap_ps | 0 | tap decoders break before make | pass |
| ladder | tb_ladder.sp | settle_worst_ns | 100 | every line settles inside the bench's 100 ns window | fail |
| ladder | tb_ladder.sp | tap_error_mv | 0.1496 | information | - |
| summer | unit_tb_summer.sp | gain_low | 2.586 | gain 1.5 to 3, long-run low level | pass |
| summer | unit_tb_summer.sp | gain_mid | 2.228 | gain 1.5 to 3, V_mid | pass |
| summer | unit_tb_summer.sp | gain_high | 2.046 | gain 1.5 to 3, long-run high level | pass |
| summer | unit_tb_summer.sp | tau_low_ps | 27.08 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | tau_mid_ps | 45.52 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | tau_high_ps | 37.48 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | offset_mid_mv | -5.358e-05 | information | - |
| sampler, srlatch | unit_tb_sampler.sp | clk_to_out_40mv_ps | 164 | sampler and latch 350 ps (latency budget) | pass |
| sampler, srlatch | unit_tb_sampler.sp | clk_to_out_5mv_ps | 257.3 | information | - |
| sampler, srlatch | unit_tb_sampler.sp | startup_line_current_ua | 6.89e-07 | information, V_HI to V_LO through a balanced start | - |
| wmux, loop | loop.py | loop_ps | 519 | loop_delay row 560 ps (design target 520 ps) | pass |
| wmux, loop | loop.py | select_overlap_ps | 0 | selects break before make | pass |
| deser | tb_deser.sp | word_bits_wrong | 0 | no wrong word bit | pass |
| deser | tb_deser.sp | nibble_setup_slack_ps | 205.7 | nibble capture setup | pass |
| deser | tb_deser.sp | nibble_hold_slack_ps | 109.2 | nibble capture hold | pass |
| deser | tb_deser.sp | deser_latency_ps | 1650 | deserialiser 3 UI (latency budget) | pass |
| bench TX | tb_tx.sp | r_pu_ohm | 124.3 | bench part, 60 ohm at 0.7 VDDQ | - |
| bench TX | tb_tx.sp | r_pd_ohm | 44.05 | bench part, 40 ohm at 0.7 VDDQ | - |
| bench TX | tb_tx.sp | t_rise_ps | 148.6 | bench part, 120 ps | - |
| bench TX | tb_tx.sp | t_fall_ps | 171.7 | bench part, 80 ps | - |

### fast and hot at low supply (fast_hot_low)

ff devices, VDD 1.71 V, VDDQ 1.2825 V, 105 C, resistors and capacitors low.

| block | bench | figure | value | limit or budget | result |
|---|---|---|---|---|---|
| term, pad | tb_termpad.sp | r_term | 55.42 | 60 ohm +- 15 % | pass |
| term, pad | tb_termpad.sp | c_esd_ff | 189 | 200 fF +- 10 % at 0.95 V | pass |
| bias | tb_bias.sp | iref_ua | 81.71 | starts from the supply ramp (a stalled core sits under 1 uA) | pass |
| bias | tb_bias.sp | t_start_ns | 771.5 | information, time to 40 uA | - |
| bias | tb_bias.sp | p_bias_mw | 0.2856 | information (0.2 mW at tt) | - |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | duty_ck_pct | 49.97 | ckbuf duty 50 +- 1 % at half swing | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | duty_ckb_pct | 49.97 | ckbuf duty 50 +- 1 % at half swing | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | hop_error_ps | 0.04099 | ckdiv hops 625 +- 10 ps | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | jitter_ckbuf_ps_rms | 0.3855 | ckbuf 1.4 ps rms | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | jitter_ckdiv_ps_rms | 0.1617 | ckdiv 1.4 ps rms | pass |
| ladder | tb_ladder.sp | rout_ohm | 353.9 | output impedance 500 ohm or less | pass |
| ladder | tb_ladder.sp | decoupling_pf | 16.12 | 10 pF or more per line | pass |
| ladder | tb_ladder.sp | kick_mv | 2.933 | loading 2 mV | fail |
| ladder | tb_ladder.sp | bbm_overlap_ps | 0 | tap decoders break before make | pass |
| ladder | tb_ladder.sp | settle_worst_ns | 22.16 | every line settles inside the bench's 100 ns window | pass |
| ladder | tb_ladder.sp | tap_error_mv | 0.1414 | information | - |
| summer | unit_tb_summer.sp | gain_low | 1.931 | gain 1.5 to 3, long-run low level | pass |
| summer | unit_tb_summer.sp | gain_mid | 1.817 | gain 1.5 to 3, V_mid | pass |
| summer | unit_tb_summer.sp | gain_high | 0.9354 | gain 1.5 to 3, long-run high level | fail |
| summer | unit_tb_summer.sp | tau_low_ps | 28.16 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | tau_mid_ps | 33.26 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | tau_high_ps | 31.08 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | offset_mid_mv | -0.00022 | information | - |
| sampler, srlatch | unit_tb_sampler.sp | clk_to_out_40mv_ps | 130.2 | sampler and latch 350 ps (latency budget) | pass |
| sampler, srlatch | unit_tb_sampler.sp | clk_to_out_5mv_ps | 155 | information | - |
| sampler, srlatch | unit_tb_sampler.sp | startup_line_current_ua | 2.726e-05 | information, V_HI to V_LO through a balanced start | - |
| wmux, loop | loop.py | loop_ps | 332.9 | loop_delay row 560 ps (design target 520 ps) | pass |
| wmux, loop | loop.py | select_overlap_ps | 0 | selects break before make | pass |
| deser | tb_deser.sp | word_bits_wrong | 0 | no wrong word bit | pass |
| deser | tb_deser.sp | nibble_setup_slack_ps | 177.1 | nibble capture setup | pass |
| deser | tb_deser.sp | nibble_hold_slack_ps | 162.6 | nibble capture hold | pass |
| deser | tb_deser.sp | deser_latency_ps | 1555 | deserialiser 3 UI (latency budget) | pass |
| bench TX | tb_tx.sp | r_pu_ohm | 50.63 | bench part, 60 ohm at 0.7 VDDQ | - |
| bench TX | tb_tx.sp | r_pd_ohm | 41.31 | bench part, 40 ohm at 0.7 VDDQ | - |
| bench TX | tb_tx.sp | t_rise_ps | 139.5 | bench part, 120 ps | - |
| bench TX | tb_tx.sp | t_fall_ps | 72.89 | bench part, 80 ps | - |

### slow devices, low resistors and capacitors (ss_rc_low)

ss devices, VDD 1.71 V, VDDQ 1.2825 V, 105 C, resistors and capacitors low.

| block | bench | figure | value | limit or budget | result |
|---|---|---|---|---|---|
| term, pad | tb_termpad.sp | r_term | 55.69 | 60 ohm +- 15 % | pass |
| term, pad | tb_termpad.sp | c_esd_ff | 234.8 | 200 fF +- 10 % at 0.95 V | fail |
| bias | tb_bias.sp | iref_ua | 86.94 | starts from the supply ramp (a stalled core sits under 1 uA) | pass |
| bias | tb_bias.sp | t_start_ns | 786.6 | information, time to 40 uA | - |
| bias | tb_bias.sp | p_bias_mw | 0.3049 | information (0.2 mW at tt) | - |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | duty_ck_pct | 49.84 | ckbuf duty 50 +- 1 % at half swing | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | duty_ckb_pct | 49.84 | ckbuf duty 50 +- 1 % at half swing | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | hop_error_ps | 0.02553 | ckdiv hops 625 +- 10 ps | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | jitter_ckbuf_ps_rms | 0.5493 | ckbuf 1.4 ps rms | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | jitter_ckdiv_ps_rms | 0.2238 | ckdiv 1.4 ps rms | pass |
| ladder | tb_ladder.sp | rout_ohm | 411.7 | output impedance 500 ohm or less | pass |
| ladder | tb_ladder.sp | decoupling_pf | 15.72 | 10 pF or more per line | pass |
| ladder | tb_ladder.sp | kick_mv | 2.878 | loading 2 mV | fail |
| ladder | tb_ladder.sp | bbm_overlap_ps | 0 | tap decoders break before make | pass |
| ladder | tb_ladder.sp | settle_worst_ns | 45.7 | every line settles inside the bench's 100 ns window | pass |
| ladder | tb_ladder.sp | tap_error_mv | 0.1413 | information | - |
| summer | unit_tb_summer.sp | gain_low | 1.863 | gain 1.5 to 3, long-run low level | pass |
| summer | unit_tb_summer.sp | gain_mid | 1.705 | gain 1.5 to 3, V_mid | pass |
| summer | unit_tb_summer.sp | gain_high | 1.174 | gain 1.5 to 3, long-run high level | fail |
| summer | unit_tb_summer.sp | tau_low_ps | 26.69 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | tau_mid_ps | 39.85 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | tau_high_ps | 36.53 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | offset_mid_mv | -8.234e-05 | information | - |
| sampler, srlatch | unit_tb_sampler.sp | clk_to_out_40mv_ps | 167.3 | sampler and latch 350 ps (latency budget) | pass |
| sampler, srlatch | unit_tb_sampler.sp | clk_to_out_5mv_ps | 212.9 | information | - |
| sampler, srlatch | unit_tb_sampler.sp | startup_line_current_ua | 2.726e-05 | information, V_HI to V_LO through a balanced start | - |
| wmux, loop | loop.py | loop_ps | 430.5 | loop_delay row 560 ps (design target 520 ps) | pass |
| wmux, loop | loop.py | select_overlap_ps | 0 | selects break before make | pass |
| deser | tb_deser.sp | word_bits_wrong | 0 | no wrong word bit | pass |
| deser | tb_deser.sp | nibble_setup_slack_ps | 218.5 | nibble capture setup | pass |
| deser | tb_deser.sp | nibble_hold_slack_ps | 95.66 | nibble capture hold | pass |
| deser | tb_deser.sp | deser_latency_ps | 1658 | deserialiser 3 UI (latency budget) | pass |
| bench TX | tb_tx.sp | r_pu_ohm | 66.2 | bench part, 60 ohm at 0.7 VDDQ | - |
| bench TX | tb_tx.sp | r_pd_ohm | 45.11 | bench part, 40 ohm at 0.7 VDDQ | - |
| bench TX | tb_tx.sp | t_rise_ps | 169.6 | bench part, 120 ps | - |
| bench TX | tb_tx.sp | t_fall_ps | 96.87 | bench part, 80 ps | - |

### fast devices, high resistors and capacitors (ff_rc_high)

ff devices, VDD 1.89 V, VDDQ 1.4175 V, -40 C, resistors and capacitors high.

| block | bench | figure | value | limit or budget | result |
|---|---|---|---|---|---|
| term, pad | tb_termpad.sp | r_term | 65.52 | 60 ohm +- 15 % | pass |
| term, pad | tb_termpad.sp | c_esd_ff | 173.1 | 200 fF +- 10 % at 0.95 V | fail |
| bias | tb_bias.sp | iref_ua | 30.6 | starts from the supply ramp (a stalled core sits under 1 uA) | pass |
| bias | tb_bias.sp | t_start_ns | - | information, time to 40 uA | not measured |
| bias | tb_bias.sp | p_bias_mw | 0.1191 | information (0.2 mW at tt) | - |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | duty_ck_pct | 50.25 | ckbuf duty 50 +- 1 % at half swing | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | duty_ckb_pct | 50.21 | ckbuf duty 50 +- 1 % at half swing | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | hop_error_ps | 0.3972 | ckdiv hops 625 +- 10 ps | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | jitter_ckbuf_ps_rms | 0.3232 | ckbuf 1.4 ps rms | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | jitter_ckdiv_ps_rms | 0.1141 | ckdiv 1.4 ps rms | pass |
| ladder | tb_ladder.sp | rout_ohm | 538.8 | output impedance 500 ohm or less | fail |
| ladder | tb_ladder.sp | decoupling_pf | 18.48 | 10 pF or more per line | pass |
| ladder | tb_ladder.sp | kick_mv | 3.342 | loading 2 mV | fail |
| ladder | tb_ladder.sp | bbm_overlap_ps | 0 | tap decoders break before make | pass |
| ladder | tb_ladder.sp | settle_worst_ns | 37.72 | every line settles inside the bench's 100 ns window | pass |
| ladder | tb_ladder.sp | tap_error_mv | 0.1653 | information | - |
| summer | unit_tb_summer.sp | gain_low | 2.82 | gain 1.5 to 3, long-run low level | pass |
| summer | unit_tb_summer.sp | gain_mid | 2.35 | gain 1.5 to 3, V_mid | pass |
| summer | unit_tb_summer.sp | gain_high | 2.082 | gain 1.5 to 3, long-run high level | pass |
| summer | unit_tb_summer.sp | tau_low_ps | 27.31 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | tau_mid_ps | 32.6 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | tau_high_ps | 31.73 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | offset_mid_mv | -6.868e-05 | information | - |
| sampler, srlatch | unit_tb_sampler.sp | clk_to_out_40mv_ps | 94.15 | sampler and latch 350 ps (latency budget) | pass |
| sampler, srlatch | unit_tb_sampler.sp | clk_to_out_5mv_ps | 117.7 | information | - |
| sampler, srlatch | unit_tb_sampler.sp | startup_line_current_ua | 7.616e-07 | information, V_HI to V_LO through a balanced start | - |
| wmux, loop | loop.py | loop_ps | 239.3 | loop_delay row 560 ps (design target 520 ps) | pass |
| wmux, loop | loop.py | select_overlap_ps | 0 | selects break before make | pass |
| deser | tb_deser.sp | word_bits_wrong | 0 | no wrong word bit | pass |
| deser | tb_deser.sp | nibble_setup_slack_ps | 272.8 | nibble capture setup | pass |
| deser | tb_deser.sp | nibble_hold_slack_ps | 166.6 | nibble capture hold | pass |
| deser | tb_deser.sp | deser_latency_ps | 1498 | deserialiser 3 UI (latency budget) | pass |
| bench TX | tb_tx.sp | r_pu_ohm | 52.88 | bench part, 60 ohm at 0.7 VDDQ | - |
| bench TX | tb_tx.sp | r_pd_ohm | 37.31 | bench part, 40 ohm at 0.7 VDDQ | - |
| bench TX | tb_tx.sp | t_rise_ps | 84.73 | bench part, 120 ps | - |
| bench TX | tb_tx.sp | t_fall_ps | 61.74 | bench part, 80 ps | - |

## Open items

Each item below was tried in copies of the blocks under `build/crossed_try/<item>_a<N>/`, which
hold `benches/`, `spice/` and `signoff/` of commit f776148 with the change its table lists. Every figure comes
from that copy's own crossed bench, `python3 build/crossed_try/<copy>/benches/crossed.py --dir
build/crossed_try/<copy>/run --crossing <crossing> --block <block> --jobs 1` (schematic). The
costs at tt, ss and ff come from the copy's `benches/run_deck.py` or `benches/loop.py` at that
corner, side by side with an unchanged copy (`_base`). No file in `spice/` or `layout/` was
changed.

### Loop at slow and cold

**What failed.** The loop takes 519.0 ps at slow and cold (trim code 0; 517.0 and 512.5 ps at
codes 32 and 63). That is inside the 560 ps row, but over the 500 ps to which the schematic is
designed so that the drawn unit's wire still fits. The extracted unit has not been run at this
crossing. At ss its wire adds about 40 % (dfe-loop-extracted.md), so the drawn unit would be
well over the row here.

**Cause.** The slow step is vth going to V_HI (1.02 V here), 519.0 ps against 382.6 ps to V_LO.
With 0.69 V of gate drive the weight-high nmos is nearly off at -40 C with ss devices, so the 14
um lvt pmos (L 0.35 um) settles vth alone. It takes 254 ps from the half-way point of the step
to within 5 %, against 168 ps at tt.

**Attempts.** Each changes the weight mux (`spice/wmux.spice`) of its copy, run with `--crossing
slow_cold --block "wmux, loop"`:

| attempt | what changed | loop at slow and cold (ps) | vth settling (ps) | reset residue (mV) |
|---|---|---|---|---|
| 0 | as built | 519.0 | 254.0 | 4.1 |
| 1 | weight-high pmos 14 to 20 um (4 fingers) | 447.0 | 210.8 | 6.1 |
| 2 | weight-high nmos 32 to 44 um | 576.5 | 314.4 | 3.7 |
| 3 | 1 and 2, and the pmos gate driver's nmos 24 to 32 um | 553.5 | 287.2 | 7.2 |

A wider nmos makes things worse. Its gate swings the full supply while the pmos gate swings the
other way, and with more nmos gate area than pmos the difference kicks vth past V_HI, so the
pmos has more to settle (the same effect as attempt 7 of dfe-loop-extracted.md).

**Fix.** Attempt 1 gives the best figure at this crossing, but we would not take it as it
stands. At the sign-off corners (`python3 build/crossed_try/loop_a1/benches/loop.py --corner C
--dir build/crossed_try/loop_a1/corner_C` against the same in `loop_base`, schematic, worst of
codes 0, 32 and 63) it is faster at tt and slower at ss and ff:

| corner | loop, as built (ps) | attempt 1 (ps) | line disturbance, as built / attempt 1 (mV) |
|---|---|---|---|
| tt | 353.2 | 305.2 | 2.17 / 2.20 |
| ss | 369.5 | 389.0 | 2.08 / 2.12 |
| ff | 212.8 | 222.4 | 2.31 / 2.34 |

At ss the step to V_HI becomes the slow one (389.0 against 365.5 ps as built), and on the
extracted unit the row had only 17 ps to spare at ss (dfe-loop-extracted.md). We have not
isolated why the wider pmos is slower at ss. It adds about 6 um of drain and overlap to vth, and
its gate is driven by the same 24 um nmos as before. The offset row also depends on C_vth, so
the offset bench at tt and the extracted loop at ss would have to be run again, and the drawn
unit would change with it, which the frozen layout does not allow now. The item stays open at
519.0 ps, with 447.0 ps as the best attempt.

### Ladder when cold

**What failed.** At slow and cold the ladder's output impedance is 3396 ohm against 500 ohm, its
kick is 5.63 mV against 2 mV, and a line has not settled 100 ns after a code step. With fast
devices and high passives the impedance is 539 ohm and the kick 3.34 mV, and at the two hot
crossings the kick is 2.88 and 2.93 mV. The kick at the sign-off corners is the open item
ladder-kick (ladder-kick.md).

**Cause.** Every tap reaches its line through three switches in series, a tap, a row and a bank
switch (ladder-lean.md). The three lines give the same 3.4 kohm, so the worst code lies in the
taps that all three selectors share (15 to 78), and the bench does not print which one it is.
Attempt 2 below rules out the middle rows and bank. The most likely place is the plain PMOS from
row 7 up (0.72 VDDQ and up, 0.92 V here), which were sized for about 0.3 V of overdrive at ss
and lose much of it at -40 C. The largest kick is on V_HI, whose code 68 sits in row 8. With
fast devices and high passives the switches are strong and the string is at its high corner. The
same ladder gives 469 ohm at ff, where the resistors are low (ladder-lean.md), so about 70 ohm
of the 539 ohm comes from the resistor corner. The kick follows the resistance of the path
(ladder-kick.md), and the slow settling is the lines' common mode recovering through it.

**Attempts.** Each changes `spice/ladder_gen.py` of its copy, which then writes the copy's
`spice/ladder.spice`, run with `--crossing slow_cold --block ladder` (19 minutes of CPU each).
Switches over 1000 um are split into equal devices in parallel (m = 2), because the kit has no
bin for a single device that wide.

| attempt | what changed | output impedance (ohm) | kick (mV) | settling (ns) | VDDQ power (mW) |
|---|---|---|---|---|---|
| 0 | as built | 3396 | 5.63 | over 100 | 1.12 |
| 1 | string of half the resistance (w 24 um) and every tap, row and bank switch twice as wide, attempt 4 of ladder-kick.md | 1961 | 3.44 | over 100 | 2.24 |
| 2 | rows 4 to 6 and the middle bank twice as wide, string as built | 3389 | 5.64 | over 100 | 1.12 |
| 3 | rows 7 to 11 and the upper bank lvt PMOS (l 0.35 um) at twice the width, string as built | 461 | 2.58 | 65.8 | 1.12 |

Attempt 1 halves what the string and the switches contribute, but at slow and cold the switches
carry most of the 3.4 kohm, and the wider bank switches inject more gate charge, so the line
still has not settled after 100 ns. At the hot crossings it meets the budget, with kicks of 1.70
and 1.59 mV against 2.93 and 2.88 mV as built and 177 and 206 ohm, at 2.60 mW of VDDQ power (the
same command with `--crossing fast_hot_low ss_rc_low`, `build/crossed_try/ladder_a1/run_hot`).
Attempt 2 changes nothing at slow and cold, so the middle of the string is not what limits it
there. Attempt 3 brings the impedance from 3396 to 461 ohm and lets every line settle, at the same
VDDQ power, so the plain PMOS from row 7 up were the cause. The kick on V_HI falls from 5.64 to
0.87 mV. The worst kick is now 2.58 mV on V_LO, whose codes (31 to 38) lie in NMOS rows that
the attempt leaves as built, and V_REF kicks 2.13 mV. The bench took 950 s of CPU against 1118 s for
attempt 2 (`build/crossed_try/ladder_a3/run`, schematic).

**Fix.** Not taken yet. Attempt 1 doubles the ladder's VDDQ power, above the plan's 1.4 mW for
the ladder, and still leaves 1.96 kohm when cold. Attempt 3 meets the impedance and settling at
slow and cold but still kicks 2.58 mV against 2 mV, and it has not been run at the sign-off
corners or the other crossings. Its wider lvt switches add gate charge on the upper bank and rows,
so the kick and settling at tt, ss and ff would have to be checked before the generator changes.
The item stays open at 3396 ohm and 5.63 mV as built, with 461 ohm and 2.58 mV as the best
attempt.

### Summer gain at the long-run high level

**What failed.** At 0.945 VDDQ (1.21 V) the summer's gain is 0.94 fast and hot at low supply and
1.17 with slow devices and low passives, against 1.5 to 3. Its low and mid levels keep 1.7 to
1.9 at both crossings.

**Cause.** Both crossings are hot with low resistors. The constant-gm bias then gives 82 to 87
uA of reference (50 uA at tt), since its current goes as one over R squared, and the tail, six
copies of the reference, carries about 500 uA. The load drop grows as one over R, so with V_mid
at the inputs the outputs sit at 1.31 to 1.33 V (1.53 V when cold), and at 1.21 V of input the
native pair leaves saturation. The output time constant shows it, 8.8 and 12.7 ps at the high
level against about 16 ps at the other levels, because the pair's drains no longer isolate the
load.

**Attempts.** Each changes the summer (`spice/summer.spice`) of its copy, run with `--crossing
fast_hot_low ss_rc_low --block summer`:

| attempt | what changed | gain at the high level, fast and hot / slow with low passives | gain at the low level | time constant at V_mid (ps) |
|---|---|---|---|---|
| 0 | as built (tail m = 6, loads l = 4.2 um) | 0.94 / 1.17 | 1.93 / 1.86 | 33.3 / 39.9 |
| 1 | tail m = 5 | 1.25 / 1.34 | 1.78 / 1.76 | 33.5 / 40.0 |
| 2 | tail m = 4, loads l = 5.0 um | 1.42 / 1.49 | 1.80 / 1.81 | 35.4 / 41.9 |
| 3 | loads l = 3.6 um | 1.09 / 1.21 | 1.76 / 1.70 | 32.0 / 38.6 |

Shorter loads do not help, because the gain falls with R faster than the pair gains headroom.
Less current with longer loads keeps the gain near where it was and lifts the outputs by about
0.06 V, which brings both crossings within 0.1 of the budget.

**Fix.** Attempt 2 comes closest but still misses, and we would not take it now. At the sign-off
corners and the cold crossings (`python3 build/crossed_try/summer_a2/benches/ run_deck.py
build/crossed_try/summer_a2/benches/unit_tb_summer.sp --corner C --dir
build/crossed_try/summer_a2/corner_C --cells bias summer sampler`, against the same in
`summer_base`, schematic):

| corner | gain low / mid / high, as built | attempt 2 | time constant at V_mid, as built / attempt 2 (ps) | bench supply power, as built / attempt 2 (mW) |
|---|---|---|---|---|
| tt | 2.15 / 2.04 / 1.92 | 2.14 / 1.92 / 1.84 | 34.6 / 37.2 | 0.74 / 0.56 |
| ss | 1.94 / 1.89 / 1.60 | 1.85 / 1.78 / 1.67 | 44.0 / 46.9 | 0.71 / 0.53 |
| ff | 2.58 / 2.18 / 2.14 | 2.60 / 2.17 / 1.95 | 27.5 / 30.0 | 0.76 / 0.57 |
| slow and cold | 2.59 / 2.23 / 2.05 | 2.46 / 2.16 / 1.90 | 45.5 / 48.8 | |
| fast devices, high passives | 2.82 / 2.35 / 2.08 | 2.61 / 2.27 / 1.91 | 32.6 / 36.5 | |

The summer then draws about 0.18 mW less, and the ss high level gains margin, but the load is 19
% larger and the time constants grow by 6 to 16 %. The summer's step time constant in the blocks
bench is already over its 65 ps budget at ss (summer-tau.md), and the loop's summer settling
would grow with it. The item stays open at 0.94 and 1.17 as built, with 1.42 and 1.49 as the
best attempt.

### Pad ESD capacitance

**What failed.** The ESD pair measures 234.8 fF with slow devices and low passives and 173.1 fF
with fast devices and high passives, outside 200 fF +-10 %. The sign-off corners give the same
picture (`python3 benches/run_deck.py benches/tb_termpad.sp --corner C` in an unchanged copy,
schematic): 204.3 fF at tt, 234.8 fF at ss and 173.1 fF at ff. So this is not a crossing of its
own, and ss and ff miss the budget as well.

**Cause.** The pair is the drain junctions of two gate-off clamps (esd-diode-timestep.md). Their
capacitance follows the device corner and the temperature, not the resistor and capacitor
corner, which is why each crossing repeats the sign-off corner with the same devices and
temperature. The kit moves the n+ junction by +-14.8 % and the p+ junction by +-6.2 % between ss
and ff, and the junction capacitance rises with heat. The pmos junction sits at VDDQ less 0.95
V, so the low VDDQ of ss lowers its reverse bias and raises its capacitance further. Between ss
and ff the pair spreads by a ratio of 1.36, while +-10 % allows 220/180 = 1.22, so no choice of
size meets the budget with junctions alone.

**Attempts.** Each changes the pad (`spice/pad.spice`) of its copy, run with `--crossing
ss_rc_low ff_rc_high --block "term, pad"`. Junction areas and perimeters scale with the clamp
widths.

| attempt | what changed | slow devices, low passives (fF) | fast devices, high passives (fF) | ratio |
|---|---|---|---|---|
| 0 | as built (both clamps w 40 um) | 234.8 | 173.1 | 1.36 |
| 1 | nmos clamp w 20 um, pmos clamp w 68 um | 232.4 | 174.3 | 1.33 |
| 2 | both clamps w 28.8 um, and a MIM of 5 x 5 um from pad to vss | 214.6 | 186.0 | 1.15 |
| 3 | nmos clamp w 16 um, pmos clamp w 52 um, the same MIM | 225.7 | 196.4 | 1.15 |

Moving the share to the pmos junction does little. Its process spread is smaller, but its
reverse bias falls at ss and rises at ff with VDDQ, which makes up most of the difference. A MIM
capacitor helps at the crossings only: the kit moves it by about +-11 % with the capacitor
corner, against the junctions there, but with them at ss and ff. Attempt 2 sized at tt gives
200.2 fF at tt, 230.4 fF at ss and 170.1 fF at ff, so it meets the budget at both crossings and
misses it at ss and ff by a little more than the pair as built.

**Fix.** None that we would take. Attempt 2 clears the crossings but leaves ss and ff outside
and moves ff further out, and it narrows the clamps to 72 %, which weakens the ESD paths in
proportion. Meeting +-10 % at ss and ff needs a capacitance that falls with ss devices and with
heat, which neither the kit's junctions nor its MIM give. The item stays open at 234.8 and 173.1
fF.

## Earlier runs

The first run (`--dir build/crossed/first`), on the ladder before the lean version, gave 802 ohm
and 3.1 mV at slow and cold, with its decoders overlapping for 98 ns. The run on the blocks of
commit 90575b9 (`--dir build/crossed/final`) had 25 failures. At slow and cold the bias did not
start (0.48 uA after the supply ramp), so the summer and the loop had no current, and the
divider slipped cycles because the first inverter of ckbuf's converter swung only 0.22 to 1.33 V
when cold. Both were mended and checked again at slow and cold (`--dir build/crossfix/crossed`
and `build/crossfix/crossed_loop`). The bias start-up device now pulls `nx` to ground
(bias-cold-start.md), and that inverter is lvt (ckbuf-cold-converter.md). The run above includes
both mends.
