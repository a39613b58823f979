* ckdiv, behavioural view
.subckt ckdiv ck ckb ck0 ck90 ck180 ck270 vdd vss
A1 [ck ckb] [dck dckb] ckdiv_adc
A2 nq2 dck NULL NULL q1 nq1 ckdiv_ff
A3 q1 dckb NULL NULL q2 nq2 ckdiv_ff
A4 [q1 q2 nq1 nq2] [x0 x90 x180 x270] ckdiv_dac
R0 x0 ck0 200
R1 x90 ck90 200
R2 x180 ck180 200
R3 x270 ck270 200
.model ckdiv_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model ckdiv_ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p ic=0)
.model ckdiv_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends ckdiv
