* summer: resistively loaded native NMOS pair, outp - outn = A (d - vth)
.subckt summer d vth vref cal outp outn vdd vss nbias

* cal inverter
XMcalp calb cal vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum drive
XMcaln calb cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum drive

* series gate on d
XMsdn dg calb d vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=16 nf=2 ad=2.32 as=4.64 pd=0.58 ps=16.58 $ lvt, carries the low data levels
XMsdp dg cal d vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74 $ carries the upper data levels where the nmos fades

* cal tie of the d gate to the V_REF line
* In cal the d gate sits on V_REF while vth follows the line that the weight mux selects, so
* the trim takes up what the weight lines carry against V_REF, as data meets it. A tie to vth
* hid that from the trim and left about 3 mV at tt.
* The tie is weak on purpose. With data the d gate hangs on the pad's share of D_RX, which
* the sampler's kick still moves at the decision, while the V_REF line barely moves. A tie
* near the series gate's drive left the d gate quiet in cal and about 4.5 mV at tt.
XMctn vref cal dg vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lets the kick reach the d gate in cal about as it does with data
XMctp vref calb dg vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ upper cal levels, same share of the tie as before

* input pair
* Native devices carry 150 uA near zero Vgs, so the tail follows the inputs down (0.60 V
* at 0.61 V in, ss).
XM1 outn dg tail vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=16 nf=8 ad=2.32 as=2.61 pd=10.32 ps=11.61 $ 2 um fingers, gain 1.5 at the high level with 40 mV of trim at ss
XM2 outp vth tail vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=16 nf=8 ad=2.32 as=2.61 pd=10.32 ps=11.61 $ matched to XM1

* tail, a plain copy of the bias reference
XMtail tail nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6 x 50 uA, same W and L as the reference, 0.3 V of drain is ample

* loads
XRp vdd outp vss sky130_fd_pr__res_high_po w=1 l=4.2 $ about 1.75 kohm, gain 1.6 to 2.6 over corners and levels
XRn vdd outn vss sky130_fd_pr__res_high_po w=1 l=4.2 $ matched to XRp
.ends summer
