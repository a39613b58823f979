* dq_rx: the receive slice, pad to word
.subckt dq_rx pad ckp ckn a_ref0 a_ref1 a_ref2 a_ref3 a_ref4 a_ref5 a_ref6
+ a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5
+ cal word0 word1 word2 word3 word4 word5 word6 word7 clk_word clk100 vdd vddq vddq_ref vss

* pad, termination and the D_RX route (D_RX is the pad net)
xterm pad vddq term
xpad pad vddq vss pad
Cw_pad pad vss 20f $ est. wire, pad to route start, 100 um M3

Cw_drx0 pad vss 15f $ est. wire, D_RX share at summer 0
Cw_drx1 pad vss 15f $ est. wire, D_RX share at summer 1
Cw_drx2 pad vss 15f $ est. wire, D_RX share at summer 2
Cw_drx3 pad vss 15f $ est. wire, D_RX share at summer 3

* bias and clocks
xbias nbias vdd vss bias
Cw_nbias nbias vss 30f $ est. wire, bias to ckbuf and the four units (summer tails and sampler trims)
xckbuf ckp ckn ck ckb vdd vss nbias ckbuf
Cw_ck ck vss 10f $ est. wire, 50 um M2
Cw_ckb ckb vss 10f $ est. wire, 50 um M2
xckdiv ck ckb ck0 ck90 ck180 ck270 vdd vss ckdiv
Cw_ck0 ck0 vss 50f $ est. wire, 250 um M2 to its sampler and the deserialiser
Cw_ck90 ck90 vss 50f $ est. wire, 250 um M2 to its sampler and the deserialiser
Cw_ck180 ck180 vss 50f $ est. wire, 250 um M2 to its sampler and the deserialiser
Cw_ck270 ck270 vss 50f $ est. wire, 250 um M2 to its sampler and the deserialiser

* thresholds
xladder vddq_ref vdd vss a_ref0 a_ref1 a_ref2 a_ref3 a_ref4 a_ref5 a_ref6 a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6 v_ref v_hi v_lo ladder
Cw_v_ref v_ref vss 80f $ est. wire, 400 um M3 along four muxes
Cw_v_hi v_hi vss 80f $ est. wire, 400 um M3 along four muxes
Cw_v_lo v_lo vss 80f $ est. wire, 400 um M3 along four muxes

* four DFE units; unit k steers unit k+1, unit 3 steers unit 0
xu0 pad v_ref v_hi v_lo outp3 outn3 ck0 cal trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 outp0 outn0 q0 qb0 vdd vss nbias dfe_unit
xu1 pad v_ref v_hi v_lo outp0 outn0 ck90 cal trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 outp1 outn1 q1 qb1 vdd vss nbias dfe_unit
xu2 pad v_ref v_hi v_lo outp1 outn1 ck180 cal trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 outp2 outn2 q2 qb2 vdd vss nbias dfe_unit
xu3 pad v_ref v_hi v_lo outp2 outn2 ck270 cal trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 outp3 outn3 q3 qb3 vdd vss nbias dfe_unit
Cw_fbp0 outp0 vss 15f $ est. wire, 70 um M2 to unit 1
Cw_fbn0 outn0 vss 15f $ est. wire, 70 um M2 to unit 1
Cw_fbp1 outp1 vss 15f $ est. wire, 70 um M2 to unit 2
Cw_fbn1 outn1 vss 15f $ est. wire, 70 um M2 to unit 2
Cw_fbp2 outp2 vss 15f $ est. wire, 70 um M2 to unit 3
Cw_fbn2 outn2 vss 15f $ est. wire, 70 um M2 to unit 3
Cw_fbp3 outp3 vss 40f $ est. wire, 200 um M2 back across the row to unit 0
Cw_fbn3 outn3 vss 40f $ est. wire, 200 um M2 back across the row to unit 0
Cw_q0 q0 vss 20f $ est. wire, 100 um M2 to the deserialiser
Cw_q1 q1 vss 20f $ est. wire, 100 um M2 to the deserialiser
Cw_q2 q2 vss 20f $ est. wire, 100 um M2 to the deserialiser
Cw_q3 q3 vss 20f $ est. wire, 100 um M2 to the deserialiser

* deserialiser
xdeser q0 q1 q2 q3 ck0 ck90 ck180 ck270 word0 word1 word2 word3 word4 word5 word6 word7 clk_word clk100 vdd vss deser
.ends dq_rx
