* deser, behavioural view
.subckt deser d0 d1 d2 d3 ck0 ck90 ck180 ck270 word0 word1 word2 word3 word4 word5 word6 word7 clk_word clk100 vdd vss
A1 [d0 d1 d2 d3 ck0 ck180] [e0 e1 e2 e3 dck0 dck180] deser_adc
A2 e0 dck0 NULL NULL n0 NULL deser_ff
A3 e1 dck0 NULL NULL n1 NULL deser_ff
A4 e2 dck0 NULL NULL n2 NULL deser_ff
A5 e3 dck0 NULL NULL n3 NULL deser_ff
A6 n0 dck0 NULL NULL p0 NULL deser_ff
A7 n1 dck0 NULL NULL p1 NULL deser_ff
A8 n2 dck0 NULL NULL p2 NULL deser_ff
A9 n3 dck0 NULL NULL p3 NULL deser_ff
A10 wnq dck180 NULL NULL wq wnq deser_ff
A11 hnq wq NULL NULL hq hnq deser_ff
A12 p0 wq NULL NULL w0 NULL deser_ff
A13 p1 wq NULL NULL w1 NULL deser_ff
A14 p2 wq NULL NULL w2 NULL deser_ff
A15 p3 wq NULL NULL w3 NULL deser_ff
A16 n0 wq NULL NULL w4 NULL deser_ff
A17 n1 wq NULL NULL w5 NULL deser_ff
A18 n2 wq NULL NULL w6 NULL deser_ff
A19 n3 wq NULL NULL w7 NULL deser_ff
A20 [w0 w1 w2 w3 w4 w5 w6 w7 wq hq] [word0 word1 word2 word3 word4 word5 word6 word7 clk_word clk100] deser_dac
.model deser_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model deser_ff d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=50p fall_delay=50p ic=0)
.model deser_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends deser
