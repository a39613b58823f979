* srlatch, behavioural view
.subckt srlatch s r q qb vdd vss
A1 [s r] [ds dr] srlatch_adc
A2 [ds dqb] dq srlatch_nand
A3 [dr dq] dqb srlatch_nand
A4 [dq dqb] [xq xqb] srlatch_dac
R1 xq q 200
R2 xqb qb 200
.model srlatch_adc adc_bridge(in_low=0.6 in_high=1.2 rise_delay=1p fall_delay=1p)
.model srlatch_nand d_nand(rise_delay=30p fall_delay=30p)
.model srlatch_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends srlatch
