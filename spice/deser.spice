* deser: 4:8 deserialiser with nibble register, word register and word-clock divider

* inverter
.subckt deser_inv a y vdd vss wn=0.42 wp=0.84
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; set by the caller
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; twice the nfet
.ends deser_inv

* transmission gate, on while en is high
.subckt deser_tg a b en enb vdd vss w=0.42
xmn a en b vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)} ; set by the caller
xmp a enb b vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)} ; as the nfet, drives one gate
.ends deser_tg

* static master-slave flip-flop, rising edge, unit devices times s
* Both latches keep their state through a clocked feedback gate, so no node is
* dynamic at 105 C and every power-up state is a legal one.
.subckt deser_dff d ck q qb vdd vss s=1
xckb ck ckb vdd vss deser_inv wn={0.42*s} wp={0.84*s} ; local clock, one unit load on the clock net
xckd ckb ckd vdd vss deser_inv wn={0.42*s} wp={0.84*s} ; drives four gate pairs

* master, transparent while ck is low
xtm d m1 ckb ckd vdd vss deser_tg w={0.42*s} ; input gate, s units
xm1 m1 m2 vdd vss deser_inv wn={0.42*s} wp={0.84*s} ; drives the slave gate and its own feedback
xm2 m2 m3 vdd vss deser_inv wn=0.42 wp=0.84 ; feedback, minimum
xtmf m3 m1 ckd ckb vdd vss deser_tg ; feedback gate, minimum

* slave, transparent while ck is high
xts m2 s1 ckd ckb vdd vss deser_tg w={0.42*s} ; slave input gate, s units
xs1 s1 q vdd vss deser_inv wn={0.42*s} wp={0.84*s} ; q drives one or two flop inputs, or a clock buffer
xs2 q s3 vdd vss deser_inv wn=0.42 wp=0.84 ; feedback, minimum
xtsf s3 s1 ckb ckd vdd vss deser_tg ; feedback gate, minimum
xqb q qb vdd vss deser_inv wn=0.42 wp=0.84 ; minimum, qb feeds a buffer or the counter
.ends deser_dff

.subckt deser d0 d1 d2 d3 ck0 ck90 ck180 ck270 word0 word1 word2 word3 word4 word5 word6 word7
+ clk_word clk100 vdd vss

* phase inputs
* ck180 and ck270 are not used, but they get the same input gate as ck0 and ck90
* to keep the four phase lines equally loaded.
xi0a ck0 ck0b vdd vss deser_inv wn=0.84 wp=1.68 ; light load on the phase line
xi0b ck0b nck vdd vss deser_inv wn=2.52 wp=5.04 ; eight flop clocks and wire, about 25 fF
xi90a ck90 ck90b vdd vss deser_inv wn=0.84 wp=1.68 ; as ck0
xi90b ck90b dck vdd vss deser_inv wn=1.68 wp=3.36 ; two flop clocks at double strength
xi180 ck180 dummy180 vdd vss deser_inv wn=0.84 wp=1.68 ; dummy, as ck0
xi270 ck270 dummy270 vdd vss deser_inv wn=0.84 wp=1.68 ; dummy, as ck0
Cw_nck nck vss 6f ; est. wire, 50 um M2 along the nibble flops
Cw_dck dck vss 2f ; est. wire, 15 um M1

* nibble register on ck0, then the previous nibble one ck0 cycle later
* The rising edge of ck0 lies in the window where d0 to d3 all hold one nibble.
xa0 d0 nck a0 a0b vdd vss deser_dff ; unit flop, drives two flop inputs
xa1 d1 nck a1 a1b vdd vss deser_dff
xa2 d2 nck a2 a2b vdd vss deser_dff
xa3 d3 nck a3 a3b vdd vss deser_dff
xb0 a0 nck b0 b0b vdd vss deser_dff ; unit flop, drives one flop input
xb1 a1 nck b1 b1b vdd vss deser_dff
xb2 a2 nck b2 b2b vdd vss deser_dff
xb3 a3 nck b3 b3b vdd vss deser_dff

* word clocks: two-bit counter on ck90, clk_word = f1, clk100 = f2
* f2 takes f2 xnor f1, so both outputs rise on the same ck90 edge and all four
* counter states lie on one cycle, which needs no reset.
xf1 f1b dck f1 f1b vdd vss deser_dff s=2 ; double strength, its delay is in the latency
xf2 f2d dck f2 f2b vdd vss deser_dff s=2 ; matches xf1
xmx1 f2 f2d f1 f1b vdd vss deser_tg ; minimum, drives one flop input
xmx2 f2b f2d f1b f1 vdd vss deser_tg ; as xmx1
xcw1 f1 cw1 vdd vss deser_inv wn=1.26 wp=2.52 ; taper of three
xcw2 cw1 clk_word vdd vss deser_inv wn=3.78 wp=7.56 ; 25 fF port, eight flop clocks and wire
xc1 f2 c1 vdd vss deser_inv wn=1.26 wp=2.52 ; as clk_word
xc2 c1 clk100 vdd vss deser_inv wn=1.47 wp=2.94 ; lighter load than clk_word, sized for equal delay
Cw_clk_word clk_word vss 6f ; est. wire, 50 um M2 along the word flops

* word register on clk_word, word0 the earliest bit
xw0 b0 clk_word w0 w0b vdd vss deser_dff ; unit flop, drives its word driver
xw1 b1 clk_word w1 w1b vdd vss deser_dff
xw2 b2 clk_word w2 w2b vdd vss deser_dff
xw3 b3 clk_word w3 w3b vdd vss deser_dff
xw4 a0 clk_word w4 w4b vdd vss deser_dff
xw5 a1 clk_word w5 w5b vdd vss deser_dff
xw6 a2 clk_word w6 w6b vdd vss deser_dff
xw7 a3 clk_word w7 w7b vdd vss deser_dff

* word drivers, 25 fF each
xo0 w0b word0 vdd vss deser_inv wn=0.84 wp=1.68 ; 25 fF of logic input and wire
xo1 w1b word1 vdd vss deser_inv wn=0.84 wp=1.68 ; as word0
xo2 w2b word2 vdd vss deser_inv wn=0.84 wp=1.68 ; as word0
xo3 w3b word3 vdd vss deser_inv wn=0.84 wp=1.68 ; as word0
xo4 w4b word4 vdd vss deser_inv wn=0.84 wp=1.68 ; as word0
xo5 w5b word5 vdd vss deser_inv wn=0.84 wp=1.68 ; as word0
xo6 w6b word6 vdd vss deser_inv wn=0.84 wp=1.68 ; as word0
xo7 w7b word7 vdd vss deser_inv wn=0.84 wp=1.68 ; as word0

.ends deser
