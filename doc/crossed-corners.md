# Crossed corners

The three sign-off corners pair slow devices with high resistors and capacitors, low supplies
and heat, and fast devices with the opposite. The specification's ranges (core 1.8 V +-5 %,
VDDQ 1.35 V +-5 %, -40 to 105 C) also allow crossings that none of them covers, so each
block's shortest bench is run once at four of them, outside CI, and its figures are judged
against the block budgets of the plan or the rows of the specification.

| crossing | devices | VDD | VDDQ | temperature | resistors and capacitors |
|---|---|---|---|---|---|
| slow and cold (`slow_cold`) | ss | 1.71 V | 1.2825 V | -40 C | high |
| fast and hot at low supply (`fast_hot_low`) | ff | 1.71 V | 1.2825 V | 105 C | low |
| slow devices, low passives (`ss_rc_low`) | ss | 1.71 V | 1.2825 V | 105 C | low |
| fast devices, high passives (`ff_rc_high`) | ff | 1.89 V | 1.4175 V | -40 C | high |

The run is `make crossed`, which calls `python3 benches/crossed.py --dir build/crossed`. It
writes the kit header of each crossing through `crossed_header_text()` in `benches/corner.py`,
runs two ngspice processes at a time, and leaves `crossed.json` and the tables below in the run
folder. A bench that stops is a failure of every figure it did not print, and its reason is
kept in the table. The whole run takes about 40 minutes of wall time and 71 CPU-minutes, of
which the ladder's bench takes 58 (17 to 27 minutes at each cold crossing, where every DC
point of its decoder sweep needs gmin stepping).

| block | bench | judged against |
|---|---|---|
| term, pad | `tb_termpad.sp` | 60 ohm +-15 %, ESD pair 200 fF +-10 % |
| bias | `tb_bias.sp` | start-up from the supply ramp |
| ckbuf, ckdiv | `ckpath.py` at half input swing | duty 50 +-1 %, hops 625 +-10 ps, 1.4 ps rms each |
| ladder | `tb_ladder.sp` | 500 ohm, 10 pF a line, 2 mV of loading, break before make |
| summer | `unit_tb_summer.sp` | gain 1.5 to 3 at both long-run levels and V_mid, 65 ps |
| sampler, srlatch | `unit_tb_sampler.sp` | sampler and latch 350 ps of the latency budget |
| wmux, loop | `loop.py` | the 560 ps row of `loop_delay` (520 ps design target) |
| deser | `tb_deser.sp` | no wrong bit, capture slack, 3 UI of the latency budget |
| bench TX | `tb_tx.sp` | printed only, since it is a part of the bench |

## Results

Schematic, from `python3 benches/crossed.py --dir build/crossed/final` (what `make crossed`
runs) on the blocks of commit 90575b9, with the lean ladder and the divider repair. At slow
and cold the ladder's bench stopped at its own check, because a line did not settle inside
its 100 ns window. Its other figures are taken from the same run's log. Twenty-five figures
fail.

At slow and cold the bias block does not start. Its reference current stays at 0.48 uA after
the supply ramp (50 uA at tt). The summer and loop benches use the real bias block, and their
DC solutions find the same stalled state, so at this crossing the summer has no current and no
gain (0.096 at the anchor), the summer bench stops at its first level, and the loop bench
refuses to run. These three failures have one cause, and the summer and loop must be run
again here once the bias starts. The divider fails on its own at the same crossing: inside
the clock-path bench, where the bias does start, the four phases' periods wander from 2.29 to
3.89 ns instead of 2.50 ns, so the divider slips cycles of the 800 MHz clock and the bench
reports the phase order broken.

The lean ladder is the other weak spot when cold. Its output impedance is 3.4 kohm at slow and
cold (500 ohm budget) and 539 ohm at fast devices with high passives, a line takes longer
than 100 ns to settle at slow and cold, and its kick is 7.0 mV there and 2.8 to 3.0 mV at the
other crossings against the 2 mV budget. The first run (`--dir build/crossed/first`), on the
ladder before the lean version, gave 802 ohm and 3.1 mV at slow and cold, with its decoders
overlapping for 98 ns.

The summer's gain at the long-run high level falls to 0.94 fast and hot at low supply and to
1.17 with slow devices and low passives, below the 1.5 that training needs there. The pad's
ESD capacitance is 235 fF with slow devices and low passives and 173 fF with fast devices and
high passives, outside 200 fF +-10 %. The termination stays inside +-15 % (55.4 to 65.8 ohm),
the loop inside its row (at most 461 ps where the bias runs), and the deserialiser and the
sampler pass at every crossing. The bench transmitter's pull-up rises to 124 ohm at slow and
cold (60 ohm design), so a lane run there would see a slower rising edge than at ss.

### slow and cold (slow_cold)

ss devices, VDD 1.71 V, VDDQ 1.2825 V, -40 C, resistors and capacitors high.

| block | bench | figure | value | limit or budget | result |
|---|---|---|---|---|---|
| term, pad | tb_termpad.sp | r_term | 65.83 | 60 ohm +- 15 % | pass |
| term, pad | tb_termpad.sp | c_esd_ff | 219.1 | 200 fF +- 10 % at 0.95 V | pass |
| bias | tb_bias.sp | iref_ua | 0.4845 | starts from the supply ramp (a stalled core sits under 1 uA) | fail |
| bias | tb_bias.sp | t_start_ns | - | information, time to 40 uA | not measured |
| bias | tb_bias.sp | p_bias_mw | 0.00363 | information (0.2 mW at tt) | - |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | duty_ck_pct | - | ckbuf duty 50 +- 1 % at half swing | fail: BenchError: phase order broken |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | duty_ckb_pct | - | ckbuf duty 50 +- 1 % at half swing | fail: BenchError: phase order broken |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | hop_error_ps | - | ckdiv hops 625 +- 10 ps | fail: BenchError: phase order broken |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | jitter_ckbuf_ps_rms | - | ckbuf 1.4 ps rms | fail: BenchError: phase order broken |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | jitter_ckdiv_ps_rms | - | ckdiv 1.4 ps rms | fail: BenchError: phase order broken |
| ladder | tb_ladder.sp | rout_ohm | 3396 | output impedance 500 ohm or less | fail |
| ladder | tb_ladder.sp | decoupling_pf | 17.44 | 10 pF or more per line | pass |
| ladder | tb_ladder.sp | kick_mv | 6.98 | loading 2 mV | fail |
| ladder | tb_ladder.sp | bbm_overlap_ps | 0 | tap decoders break before make | pass |
| ladder | tb_ladder.sp | settle_worst_ns | 100 | every line settles inside the bench's 100 ns window | fail |
| ladder | tb_ladder.sp | tap_error_mv | 0.1496 | information | - |
| summer | unit_tb_summer.sp | gain_low | - | gain 1.5 to 3, long-run low level | fail: CrossedError: unit_tb_summer.sp: Error: measure  f3db  when(WHEN) : out of interval |
| summer | unit_tb_summer.sp | gain_mid | - | gain 1.5 to 3, V_mid | fail: CrossedError: unit_tb_summer.sp: Error: measure  f3db  when(WHEN) : out of interval |
| summer | unit_tb_summer.sp | gain_high | - | gain 1.5 to 3, long-run high level | fail: CrossedError: unit_tb_summer.sp: Error: measure  f3db  when(WHEN) : out of interval |
| summer | unit_tb_summer.sp | tau_low_ps | - | time constant 65 ps | fail: CrossedError: unit_tb_summer.sp: Error: measure  f3db  when(WHEN) : out of interval |
| summer | unit_tb_summer.sp | tau_mid_ps | - | time constant 65 ps | fail: CrossedError: unit_tb_summer.sp: Error: measure  f3db  when(WHEN) : out of interval |
| summer | unit_tb_summer.sp | tau_high_ps | - | time constant 65 ps | fail: CrossedError: unit_tb_summer.sp: Error: measure  f3db  when(WHEN) : out of interval |
| summer | unit_tb_summer.sp | offset_mid_mv | - | information | not measured |
| sampler, srlatch | unit_tb_sampler.sp | clk_to_out_40mv_ps | 175.3 | sampler and latch 350 ps (latency budget) | pass |
| sampler, srlatch | unit_tb_sampler.sp | clk_to_out_5mv_ps | 273.3 | information | - |
| sampler, srlatch | unit_tb_sampler.sp | startup_line_current_ua | 6.891e-07 | information, V_HI to V_LO through a balanced start | - |
| wmux, loop | loop.py | loop_ps | - | loop_delay row 560 ps (design target 520 ps) | fail: LoopError: summer gain 0.0957011 out of reason |
| wmux, loop | loop.py | select_overlap_ps | - | selects break before make | fail: LoopError: summer gain 0.0957011 out of reason |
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
| bias | tb_bias.sp | t_start_ns | 908.4 | information, time to 40 uA | - |
| bias | tb_bias.sp | p_bias_mw | 0.2856 | information (0.2 mW at tt) | - |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | duty_ck_pct | 49.98 | ckbuf duty 50 +- 1 % at half swing | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | duty_ckb_pct | 49.98 | ckbuf duty 50 +- 1 % at half swing | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | hop_error_ps | 0.02501 | ckdiv hops 625 +- 10 ps | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | jitter_ckbuf_ps_rms | 0.534 | ckbuf 1.4 ps rms | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | jitter_ckdiv_ps_rms | 0.1619 | ckdiv 1.4 ps rms | pass |
| ladder | tb_ladder.sp | rout_ohm | 353.9 | output impedance 500 ohm or less | pass |
| ladder | tb_ladder.sp | decoupling_pf | 16.07 | 10 pF or more per line | pass |
| ladder | tb_ladder.sp | kick_mv | 2.85 | loading 2 mV | fail |
| ladder | tb_ladder.sp | bbm_overlap_ps | 0 | tap decoders break before make | pass |
| ladder | tb_ladder.sp | settle_worst_ns | 22.16 | every line settles inside the bench's 100 ns window | pass |
| ladder | tb_ladder.sp | tap_error_mv | 0.1414 | information | - |
| summer | unit_tb_summer.sp | gain_low | 1.931 | gain 1.5 to 3, long-run low level | pass |
| summer | unit_tb_summer.sp | gain_mid | 1.817 | gain 1.5 to 3, V_mid | pass |
| summer | unit_tb_summer.sp | gain_high | 0.9354 | gain 1.5 to 3, long-run high level | fail |
| summer | unit_tb_summer.sp | tau_low_ps | 25.62 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | tau_mid_ps | 32.82 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | tau_high_ps | 30.77 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | offset_mid_mv | -0.000221 | information | - |
| sampler, srlatch | unit_tb_sampler.sp | clk_to_out_40mv_ps | 137.4 | sampler and latch 350 ps (latency budget) | pass |
| sampler, srlatch | unit_tb_sampler.sp | clk_to_out_5mv_ps | 169.7 | information | - |
| sampler, srlatch | unit_tb_sampler.sp | startup_line_current_ua | 1.971e-05 | information, V_HI to V_LO through a balanced start | - |
| wmux, loop | loop.py | loop_ps | 357.5 | loop_delay row 560 ps (design target 520 ps) | pass |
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
| bias | tb_bias.sp | t_start_ns | 944.1 | information, time to 40 uA | - |
| bias | tb_bias.sp | p_bias_mw | 0.3049 | information (0.2 mW at tt) | - |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | duty_ck_pct | 49.85 | ckbuf duty 50 +- 1 % at half swing | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | duty_ckb_pct | 49.85 | ckbuf duty 50 +- 1 % at half swing | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | hop_error_ps | 0.04177 | ckdiv hops 625 +- 10 ps | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | jitter_ckbuf_ps_rms | 0.728 | ckbuf 1.4 ps rms | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | jitter_ckdiv_ps_rms | 0.2244 | ckdiv 1.4 ps rms | pass |
| ladder | tb_ladder.sp | rout_ohm | 411.7 | output impedance 500 ohm or less | pass |
| ladder | tb_ladder.sp | decoupling_pf | 15.67 | 10 pF or more per line | pass |
| ladder | tb_ladder.sp | kick_mv | 2.957 | loading 2 mV | fail |
| ladder | tb_ladder.sp | bbm_overlap_ps | 0 | tap decoders break before make | pass |
| ladder | tb_ladder.sp | settle_worst_ns | 45.56 | every line settles inside the bench's 100 ns window | pass |
| ladder | tb_ladder.sp | tap_error_mv | 0.1413 | information | - |
| summer | unit_tb_summer.sp | gain_low | 1.863 | gain 1.5 to 3, long-run low level | pass |
| summer | unit_tb_summer.sp | gain_mid | 1.705 | gain 1.5 to 3, V_mid | pass |
| summer | unit_tb_summer.sp | gain_high | 1.174 | gain 1.5 to 3, long-run high level | fail |
| summer | unit_tb_summer.sp | tau_low_ps | 24.26 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | tau_mid_ps | 39.44 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | tau_high_ps | 36.24 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | offset_mid_mv | -8.353e-05 | information | - |
| sampler, srlatch | unit_tb_sampler.sp | clk_to_out_40mv_ps | 179.9 | sampler and latch 350 ps (latency budget) | pass |
| sampler, srlatch | unit_tb_sampler.sp | clk_to_out_5mv_ps | 232.4 | information | - |
| sampler, srlatch | unit_tb_sampler.sp | startup_line_current_ua | 1.972e-05 | information, V_HI to V_LO through a balanced start | - |
| wmux, loop | loop.py | loop_ps | 461 | loop_delay row 560 ps (design target 520 ps) | pass |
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
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | duty_ck_pct | 50.31 | ckbuf duty 50 +- 1 % at half swing | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | duty_ckb_pct | 50.24 | ckbuf duty 50 +- 1 % at half swing | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | hop_error_ps | 0.9883 | ckdiv hops 625 +- 10 ps | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | jitter_ckbuf_ps_rms | 0.4616 | ckbuf 1.4 ps rms | pass |
| ckbuf, ckdiv | ckpath.py (tb_ckpath.sp) | jitter_ckdiv_ps_rms | 0.1141 | ckdiv 1.4 ps rms | pass |
| ladder | tb_ladder.sp | rout_ohm | 538.8 | output impedance 500 ohm or less | fail |
| ladder | tb_ladder.sp | decoupling_pf | 18.43 | 10 pF or more per line | pass |
| ladder | tb_ladder.sp | kick_mv | 2.913 | loading 2 mV | fail |
| ladder | tb_ladder.sp | bbm_overlap_ps | 0 | tap decoders break before make | pass |
| ladder | tb_ladder.sp | settle_worst_ns | 37.59 | every line settles inside the bench's 100 ns window | pass |
| ladder | tb_ladder.sp | tap_error_mv | 0.1653 | information | - |
| summer | unit_tb_summer.sp | gain_low | 2.82 | gain 1.5 to 3, long-run low level | pass |
| summer | unit_tb_summer.sp | gain_mid | 2.35 | gain 1.5 to 3, V_mid | pass |
| summer | unit_tb_summer.sp | gain_high | 2.082 | gain 1.5 to 3, long-run high level | pass |
| summer | unit_tb_summer.sp | tau_low_ps | 26.76 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | tau_mid_ps | 32.11 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | tau_high_ps | 31.31 | time constant 65 ps | pass |
| summer | unit_tb_summer.sp | offset_mid_mv | -6.873e-05 | information | - |
| sampler, srlatch | unit_tb_sampler.sp | clk_to_out_40mv_ps | 103.1 | sampler and latch 350 ps (latency budget) | pass |
| sampler, srlatch | unit_tb_sampler.sp | clk_to_out_5mv_ps | 131.3 | information | - |
| sampler, srlatch | unit_tb_sampler.sp | startup_line_current_ua | 7.616e-07 | information, V_HI to V_LO through a balanced start | - |
| wmux, loop | loop.py | loop_ps | 289 | loop_delay row 560 ps (design target 520 ps) | pass |
| wmux, loop | loop.py | select_overlap_ps | 0 | selects break before make | pass |
| deser | tb_deser.sp | word_bits_wrong | 0 | no wrong word bit | pass |
| deser | tb_deser.sp | nibble_setup_slack_ps | 272.8 | nibble capture setup | pass |
| deser | tb_deser.sp | nibble_hold_slack_ps | 166.6 | nibble capture hold | pass |
| deser | tb_deser.sp | deser_latency_ps | 1498 | deserialiser 3 UI (latency budget) | pass |
| bench TX | tb_tx.sp | r_pu_ohm | 52.88 | bench part, 60 ohm at 0.7 VDDQ | - |
| bench TX | tb_tx.sp | r_pd_ohm | 37.31 | bench part, 40 ohm at 0.7 VDDQ | - |
| bench TX | tb_tx.sp | t_rise_ps | 84.73 | bench part, 120 ps | - |
| bench TX | tb_tx.sp | t_fall_ps | 61.74 | bench part, 80 ps | - |

## After the mends at slow and cold

Two of the failures above were mended and run again at slow and cold (schematic). The bias
block's start-up device now pulls `nx` to ground instead of shorting the two sides of the core,
and the core settles at 31.5 uA there, its own constant-gm current (design note
bias-cold-start). The divider's slips came from the clock it receives: the first inverter of
ckbuf's converter swung only 0.22 to 1.33 V when cold and its duty loop oscillated, so that
inverter is now lvt (design note ckbuf-cold-converter). With both mends, at slow and cold:

| block | figure | value | limit or budget | result |
|---|---|---|---|---|
| bias | reference current after the supply ramp | 31.5 uA | starts | pass |
| ckbuf, ckdiv | duty of ck and ckb | 49.96, 50.00 % | 50 +- 1 % | pass |
| ckbuf, ckdiv | worst hop error | 1.51 ps | 10 ps | pass |
| ckbuf, ckdiv | jitter, ckbuf and ckdiv | 0.54, 0.07 ps rms | 1.4 ps rms each | pass |
| summer | gain at the long-run low level, V_mid, long-run high level | 2.59, 2.23, 2.05 | 1.5 to 3 | pass |
| summer | time constant, worst level | 47.7 ps | 65 ps | pass |
| wmux, loop | loop_ps, worst trim code | 508.5 ps | 560 ps row (520 ps design target) | pass, over the target |

The runs were `python3 benches/crossed.py --dir build/crossfix/crossed --crossing slow_cold
--block bias "ckbuf, ckdiv" summer --jobs 2` and `python3 benches/crossed.py --dir
build/crossfix/crossed_loop --crossing slow_cold --block "wmux, loop" --jobs 1`. The bias
block also starts at the other three crossings (81.7, 87.0 and 30.6 uA). The ladder, summer
high-level gain and pad ESD failures above were not mended and stand in `signoff/pending`.
