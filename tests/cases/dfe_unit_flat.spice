* dfe_unit, flat, in the form of signoff extract (hand-written, a few devices of each block)
.subckt dfe_unit d v_ref v_hi v_lo selp seln clk cal trim0 trim1 trim2 trim3 trim4 trim5
+ outp outn q qb vdd vss nbias
X0 xmux_lo_b seln vss vss sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
X1 xmux_hi_on xmux_lo_b vss vss sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.62 as=0.31 ps=2.62 w=1 l=0.15
X2 v_hi xmux_hi_pg vth vdd sky130_fd_pr__pfet_01v8_lvt ad=1.55 pd=10.62 as=0.775 ps=5.31 w=5 l=0.35
X3 vth xmux_hi_on v_hi vss sky130_fd_pr__nfet_01v8_lvt ad=0.775 pd=5.31 as=1.55 ps=10.62 w=5 l=0.35
X4 vth xmux_lo_on v_lo vss sky130_fd_pr__nfet_01v8_lvt ad=0.775 pd=5.31 as=1.55 ps=10.62 w=5 l=0.35
X5 vth xmux_ref_on v_ref vss sky130_fd_pr__nfet_01v8_lvt ad=0.93 pd=6.62 as=0.93 ps=6.62 w=3 l=0.35
X6 vth xmux_ref_pg v_ref vdd sky130_fd_pr__pfet_01v8_lvt ad=0.93 pd=6.62 as=0.93 ps=6.62 w=3 l=0.35
X7 xsum_dg xsum_calb d vss sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.31 as=2.48 ps=16.62 w=8 l=0.35
X8 sumn xsum_dg xsum_tail vss sky130_fd_pr__nfet_03v3_nvt ad=0.5425 pd=3.81 as=0.5425 ps=3.81 w=3.5 l=0.5
X9 sump vth xsum_tail vss sky130_fd_pr__nfet_03v3_nvt ad=0.5425 pd=3.81 as=0.5425 ps=3.81 w=3.5 l=0.5
X10 xsamp_tail sumn xsamp_xn vss sky130_fd_pr__nfet_01v8 ad=0.465 pd=3.31 as=0.465 ps=3.31 w=3 l=0.15
X11 xsamp_xp sump xsamp_tail vss sky130_fd_pr__nfet_01v8 ad=0.465 pd=3.31 as=0.465 ps=3.31 w=3 l=0.15
X12 q outp xlatch_qx vss sky130_fd_pr__nfet_01v8 ad=0.465 pd=3.62 as=0.465 ps=3.62 w=1.5 l=0.15
C0 vth vss 4.1f
C1 xmux_hi_on vss 2.3f
C2 sump vss 3.2f
C3 sumn vss 3.1f
.ends dfe_unit
