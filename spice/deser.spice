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

* clocked-CMOS flip-flop, rising edge of ck, q follows d
* Both stages are dynamic and share the block's clock pair (ckb is ck inverted, at most one
* inverter delay apart either way). Longest hold is half a word-clock period, 2.5 ns.
* The clock devices sit next to the stored node so that a data edge at the input only moves
* the inner series node while its stage is off.
.subckt deser_dff d ck ckb q vdd vss wn=0.42 wp=0.84
* master, transparent while ck is low
xmp1 mp d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; input pair, set by the caller
xmp2 m ck mp vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; as xmp1
xmn2 m ckb mn vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; as xmn1
xmn1 mn d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; input pair, set by the caller

* slave, transparent while ck is high
xsp1 sp m vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; as the master
xsp2 q ckb sp vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; as xsp1
xsn2 q ck sn vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; as the master
xsn1 sn m vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; as xsn2

* The stage that is off has no DC state, which cost the lane's operating point 2,300
* iterations of gmin stepping instead of 170. Both stored nodes start at zero, a legal state.
.ic v(m)=0 v(q)=0
.ends deser_dff

.subckt deser d0 d1 d2 d3 ck0 ck90 ck180 ck270 word0 word1 word2 word3 word4 word5 word6 word7
+ clk_word clk100 vdd vss

* phase inputs
* Each flop clock pair is taken from two opposite phases through equal buffers, so ck and
* ckb cross together (ck180 falls as ck0 rises) and the four phase lines see the same load.
xi0a ck0 ck0c vdd vss deser_inv wn=0.84 wp=1.68 ; light load on the phase line
xi0b ck0c nck vdd vss deser_inv wn=1.26 wp=2.52 ; four flop clocks and wire, about 15 fF
xi180a ck180 ck180c vdd vss deser_inv wn=0.84 wp=1.68 ; as ck0
xi180b ck180c nckb vdd vss deser_inv wn=1.26 wp=2.52 ; as ck0
xi90a ck90 ck90c vdd vss deser_inv wn=0.84 wp=1.68 ; as ck0
xi90b ck90c dck vdd vss deser_inv wn=1.68 wp=3.36 ; two double-strength flop clocks and wire
xi270a ck270 ck270c vdd vss deser_inv wn=0.84 wp=1.68 ; as ck0
xi270b ck270c dckb vdd vss deser_inv wn=1.68 wp=3.36 ; as ck90
Cw_nck nck vss 6f ; est. wire, 50 um M2 along the nibble flops
Cw_nckb nckb vss 6f ; est. wire, alongside nck
Cw_dck dck vss 2f ; est. wire, 15 um M1
Cw_dckb dckb vss 2f ; est. wire, alongside dck

* nibble register on ck0
* The rising edge of ck0 lies in the window where d0 to d3 all hold one nibble. The
* inverted nibble is buffered because it fans out to the first-nibble and word flops.
xa0 d0 nck nckb a0 vdd vss deser_dff wn=0.84 wp=1.68 ; double strength, the minimum flop's setup at ss left 74 ps of slack
xa1 d1 nck nckb a1 vdd vss deser_dff wn=0.84 wp=1.68
xa2 d2 nck nckb a2 vdd vss deser_dff wn=0.84 wp=1.68
xa3 d3 nck nckb a3 vdd vss deser_dff wn=0.84 wp=1.68
xab0 a0 ab0 vdd vss deser_inv ; minimum, two flop inputs and wire
xab1 a1 ab1 vdd vss deser_inv
xab2 a2 ab2 vdd vss deser_inv
xab3 a3 ab3 vdd vss deser_inv

* word clocks: two-bit counter on ck90, clk_word = f1, clk100 = f2
* f2 takes f2 xnor f1, so both outputs rise on the same ck90 edge and all four
* counter states lie on one cycle, which needs no reset.
xf1 cw1 dck dckb f1 vdd vss deser_dff wn=0.84 wp=1.68 ; double strength, its delay is in the latency
xf2 f2d dck dckb f2 vdd vss deser_dff wn=0.84 wp=1.68 ; matches xf1
xmx1 f2 f2d f1 cw1 vdd vss deser_tg ; minimum, drives one flop input
xmx2 c1 f2d cw1 f1 vdd vss deser_tg ; as xmx1
xcw1 f1 cw1 vdd vss deser_inv wn=0.84 wp=1.68 ; taper of four, also the toggle input
xcw2 cw1 clk_word vdd vss deser_inv wn=3.36 wp=6.72 ; 25 fF port, wire and the word-clock pair
xc1 f2 c1 vdd vss deser_inv wn=0.84 wp=1.68 ; as xcw1
xc2 c1 clk100 vdd vss deser_inv wn=1.26 wp=2.52 ; lighter load than clk_word, sized for equal delay
Cw_clk_word clk_word vss 4f ; est. wire, 30 um M2 to the port

* register clock pair, after clk_word
* The logic takes the words as changing no earlier than 0.2 ns after the clk_word port, so the
* register clock lags the port by two inverters rather than leading it. The earliest change
* is 0.279 ns after the port, at ff in the lane (CI run of commit 6b1ff68).
xwk1 clk_word wckb vdd vss deser_inv wn=0.42 wp=0.84 ; twelve flop clocks and wire, slow on purpose
xwk2 wckb wck vdd vss deser_inv wn=0.84 wp=1.68 ; twelve flop clocks and wire
Cw_wckb wckb vss 6f ; est. wire, 50 um M2 along the word flops
Cw_wck wck vss 6f ; est. wire, 50 um M2 along the word flops

* first nibble, held from the falling edge of clk_word
xb0 ab0 wckb wck b0 vdd vss deser_dff ; unit flop, drives one flop input
xb1 ab1 wckb wck b1 vdd vss deser_dff
xb2 ab2 wckb wck b2 vdd vss deser_dff
xb3 ab3 wckb wck b3 vdd vss deser_dff

* word register on the rising edge, word0 the earliest bit, inverted until the drivers
xw0 b0 wck wckb w0b vdd vss deser_dff ; unit flop, drives its word driver
xw1 b1 wck wckb w1b vdd vss deser_dff
xw2 b2 wck wckb w2b vdd vss deser_dff
xw3 b3 wck wckb w3b vdd vss deser_dff
xw4 ab0 wck wckb w4b vdd vss deser_dff
xw5 ab1 wck wckb w5b vdd vss deser_dff
xw6 ab2 wck wckb w6b vdd vss deser_dff
xw7 ab3 wck wckb w7b vdd vss deser_dff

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
