* DQ pad with its ESD pair
.subckt pad pad vddq vss

* Gate-off MOS clamps, so their drain diodes form the ESD pair (about 100 fF each at 0.95 V, tt).
* The kit's diode_pw2nd and diode_pd2nw models carry a series resistance of a few picoohm
* that collapses ngspice's time step on a pad edge, so the same junctions are taken from the
* MOS drains, whose BSIM4 diodes simulate cleanly.
XMesdn pad vss vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=110 pd=95 as=60 ps=90 $ 4 drain stripes 5 x 5.5 um, ballasted, 0.95 V reverse
XMesdp pad vddq vddq vddq sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=110 pd=95 as=60 ps=90 $ the same in the n-well, 0.40 V reverse

* 60 x 60 um met5 over field: 3600 um2 x 6.32 aF/um2 + 240 um x 38.85 aF/um
Cw_padmetal pad vss 32f $ est. pad metal, 60 x 60 um met5 over substrate

.ends pad
