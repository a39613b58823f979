* sampler, behavioural view
.subckt sampler inp inn clk outp outn trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
B1 cmp vss V = 0.9 + 0.9*tanh((v(inp) - v(inn))/2m)
A1 [cmp clk] [dcmp dclk] sampler_adc
A2 dclk dclkd sampler_buf
A3 dcmp dclk NULL NULL dq dnq sampler_ff
A4 [dclkd dq] doutp sampler_nand
A5 [dclkd dnq] doutn sampler_nand
A6 [doutp doutn] [xp xn] sampler_dac
R1 xp outp 200
R2 xn outn 200
C1 inp vss 10f
C2 inn vss 10f
.model sampler_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model sampler_buf d_buffer(rise_delay=40p fall_delay=1p)
.model sampler_ff d_dff(clk_delay=60p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p ic=0)
.model sampler_nand d_nand(rise_delay=20p fall_delay=20p)
.model sampler_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends sampler
