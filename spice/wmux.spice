* wmux: weight mux, vth to v_hi, v_lo or v_ref from the previous sampler
.subckt wmux v_ref v_hi v_lo selp seln vth vdd vss

* reference gate, high threshold
* The nand trips near 1 V and the weight switches conduct only below about 0.7 V, so a
* falling select opens the reference before its weight switch closes.
XMrn_p1 ref_pg selp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up, early trip
XMrn_p2 ref_pg seln vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up, early trip
XMrn_n1 ref_pg selp rns vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, recloses in reset
XMrn_n2 rns seln vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, recloses in reset
XMri_p ref_on ref_pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ recloses in reset, not timed
XMri_n ref_on ref_pg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall takes the reference nmos off

* weight gates, low threshold
* Each weight pmos hangs on its select, and each weight nmos on a low-threshold inverter.
XMhi_p hi_on selp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the weight nmos gate up
XMhi_n hi_on selp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trip near 0.7 V
XMlo_p lo_on seln vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the weight nmos gate up
XMlo_n lo_on seln vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trip near 0.7 V

* switches
* Taps run from 0.47 to 1.30 V, so every switch is an lvt transmission gate with equal
* halves, whose opposite gate swings cancel most of the injection on vth. The reference
* switch has the whole reset phase to settle and is kept small.
XMwref_n vth ref_on v_ref vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 kohm, settles vth within reset
XMwref_p vth ref_pg v_ref vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal half, cancels the nmos injection
XMwhi_n vth hi_on v_hi vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ about 500 ohm with the pmos at mid taps
XMwhi_p vth selp v_hi vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ equal half, on below the tap minus |Vtp|
XMwlo_n vth lo_on v_lo vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ about 500 ohm with the pmos at mid taps
XMwlo_p vth seln v_lo vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ equal half, on below the tap minus |Vtp|

Cw_vth vth vss 2f $ est. wire, 15 um M2
.ends wmux
