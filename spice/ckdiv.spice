* ckdiv: divide-by-two ring of two clocked-CMOS latches with quadrature outputs
.subckt ckdiv ck ckb ck0 ck90 ck180 ck270 vdd vss

* latch a, transparent while ck is high, a = not b
xa1pd a_pu1 b_qb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; data at the rail side
xa1pc a_qb ckb a_pu1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; clock next to the output
xa1nc a_qb ck a_pd1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clock next to the output
xa1nd a_pd1 b_qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; data at the rail side
xa2pd a_pu2 b_q vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xa1pd
xa2pc a_q ckb a_pu2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xa1pc
xa2nc a_q ck a_pd2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xa1nc
xa2nd a_pd2 b_q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xa1nd
xakp1 a_q a_qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
xakn1 a_q a_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
xakp2 a_qb a_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
xakn2 a_qb a_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper

* latch b, transparent while ckb is high, b = a
xb1pd b_pu1 a_q vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xa1pd
xb1pc b_qb ck b_pu1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xa1pc
xb1nc b_qb ckb b_pd1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xa1nc
xb1nd b_pd1 a_q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xa1nd
xb2pd b_pu2 a_qb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xa1pd
xb2pc b_q ck b_pu2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xa1pc
xb2nc b_q ckb b_pd2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xa1nc
xb2nd b_pd2 a_qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xa1nd
xbkp1 b_q b_qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
xbkn1 b_q b_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
xbkp2 b_qb b_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
xbkn2 b_qb b_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper

* output buffers
* Every output rises from a latch node that falls, so all four rising edges
* come through the same clocked nfet path and the hops match.
xck0_1n ck0_1 a_qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small, keeps the latch node light
xck0_1p ck0_1 a_qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.4 x nfet
xck0_2n ck0_2 ck0_1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; taper of about 2.5
xck0_2p ck0_2 ck0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2.5 x nfet
xck0_3n ck0 ck0_2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives about 80 fF of clock line, one finger because w=6 nf=2 has a broken bin at ff
xck0_3p ck0 ck0_2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; 2.3 x nfet
xck90_1n ck90_1 b_qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small, keeps the latch node light
xck90_1p ck90_1 b_qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.4 x nfet
xck90_2n ck90_2 ck90_1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; taper of about 2.5
xck90_2p ck90_2 ck90_1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2.5 x nfet
xck90_3n ck90 ck90_2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives about 80 fF of clock line, one finger because w=6 nf=2 has a broken bin at ff
xck90_3p ck90 ck90_2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; 2.3 x nfet
xck180_1n ck180_1 a_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small, keeps the latch node light
xck180_1p ck180_1 a_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.4 x nfet
xck180_2n ck180_2 ck180_1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; taper of about 2.5
xck180_2p ck180_2 ck180_1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2.5 x nfet
xck180_3n ck180 ck180_2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives about 80 fF of clock line, one finger because w=6 nf=2 has a broken bin at ff
xck180_3p ck180 ck180_2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; 2.3 x nfet
xck270_1n ck270_1 b_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small, keeps the latch node light
xck270_1p ck270_1 b_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.4 x nfet
xck270_2n ck270_2 ck270_1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; taper of about 2.5
xck270_2p ck270_2 ck270_1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2.5 x nfet
xck270_3n ck270 ck270_2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives about 80 fF of clock line, one finger because w=6 nf=2 has a broken bin at ff
xck270_3p ck270 ck270_2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; 2.3 x nfet
.ends ckdiv
