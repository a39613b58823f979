* wmux: weight mux, vth to v_hi, v_lo or v_ref from the previous sampler
.subckt wmux v_ref v_hi v_lo selp seln vth vdd vss

* reference gate, high threshold
* The nand and the weight gates trip near 0.9 V, so the reference opens as its weight switch
* closes. Both conduct for a few tens of ps, which costs less loop than a later weight.
XMrn_p1 ref_pg selp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up, early trip
XMrn_p2 ref_pg seln vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up, early trip
XMrn_n1 ref_pg selp rns vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, recloses the reference in time for 65 fF on vth
XMrn_n2 rns seln vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, recloses the reference in time for 65 fF on vth
XMri_p ref_on ref_pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recloses the reference early in reset
XMri_n ref_on ref_pg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast fall takes the reference nmos off as the weight closes

* weight gates
* The weight-high side is interlocked: its gates open only while seln is high. A sampler
* latch caught balanced at the operating point pulls both selects low, and without the
* interlock both weight switches would tie V_HI to V_LO until the first reset.
XMlb_p lo_b seln vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ interlock only, minimum load on seln
XMlb_n lo_b seln vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ interlock only, minimum load on seln
XMhi_p1 hi_x lo_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74 $ series pull-up of the nor into the 32 um switch gate
XMhi_p2 hi_on selp hi_x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pull-up of the nor into the 32 um switch gate, 3 um fingers to cut the poly on selp
XMhi_n1 hi_on selp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ takes the switch gate down early in reset, before the reference recloses, 3 um fingers
XMhi_n2 hi_on lo_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the switch off while weight-low is selected
XMhg_p hi_pg hi_on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the weight pmos early in reset
XMhg_n hi_pg hi_on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast fall into the 14 um weight pmos gate, 3 um fingers to cut the poly on hi_on
XMlo_p lo_on seln vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 14 um weight nmos gate up, 3 um fingers to cut the poly on seln
XMlo_n lo_on seln vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset only, lo_on is back low before the reference recloses

* switches
* Taps run from 0.47 to 1.30 V, so every switch is an lvt transmission gate. The nmos halves
* are short (L 0.15 um), so for the same gate area they conduct several times what a 0.35 um
* half does. On the weight-high side the nmos is drawn to the gate area of its pmos, so their
* opposite gate swings still cancel most of the injection on vth and on V_HI, and the step
* does not overshoot on a kicked line. The reference switch has the reset phase to settle,
* less the 400 ps that the selects take to return.
XMwref_n vth ref_on v_ref vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short lvt channel, brings vth within 4 mV of V_REF by the next edge at ss
XMwref_p vth ref_pg v_ref vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carries the upper V_REF codes, where the nmos fades
XMwhi_n vth hi_on v_hi vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=32 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74 $ gate area of the pmos half, carries the first part of the step
XMwhi_p vth hi_pg v_hi vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=14 nf=2 ad=2.03 as=4.06 pd=0.58 ps=15.16 $ settles vth near V_HI, where the nmos fades at ss
XMwlo_n vth lo_on v_lo vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.8 nf=1 m=5 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ about 250 ohm at V_LO at ss, 2.8 um fingers to cut the poly on lo_on
XMwlo_p vth seln v_lo vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16 $ on below the tap minus |Vtp|, kept small for the load on seln
.ends wmux
