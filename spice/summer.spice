* summer: resistively loaded NMOS pair, outp - outn = A (d - vth)
.subckt summer d vth cal outp outn vdd vss nbias

* cal inverter
XMcalp calb cal vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum drive
XMcaln calb cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum drive

* series gate on d
XMsdn dg calb d vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=16 nf=2 ad=2.32 as=4.64 pd=0.58 ps=16.58 $ lvt, the data sits mid-rail where a regular gate is nearly off
XMsdp dg cal d vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74 $ carries the upper data levels where the nmos fades

* cal tie of the d gate to vth
XMctn dg cal vth vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ DC only during cal
XMctp dg calb vth vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ DC only during cal

* input pair
XM1 outn dg tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=0.58 ps=12.58 $ gm/ID near 13, low Vgs for 0.705 V at ss
XM2 outp vth tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=0.58 ps=12.58 $ matched to XM1

* tail bias
* The tail is copied through a pmos mirror into a wide, short nmos because the L = 1 um
* mirror needs about 0.3 V of drain, which the pair leaves only above 0.85 V of common mode.
XMb1 pm nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA from the bias block
XMb2 pm pm vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
XMb3 nd pm vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 uA into the low-Vov diode
XMb4 nd nd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 3 uA/um, Vdsat near 0.12 V
XMtail tail nd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 m=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 12 x 25 uA = 300 uA

* loads
XRp vdd outp vss sky130_fd_pr__res_high_po w=1 l=3.6 $ about 1.55 kohm, gain near 2.3 with the pair's gm
XRn vdd outn vss sky130_fd_pr__res_high_po w=1 l=3.6 $ matched to XRp

Cw_outp outp vss 2f $ est. wire, 15 um M1
Cw_outn outn vss 2f $ est. wire, 15 um M1
Cw_dg dg vss 1f $ est. wire, 8 um M1
.ends summer
