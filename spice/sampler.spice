* sampler: StrongARM latch, active-low outputs, trim current into the summer loads
.subckt sampler inp inn clk outp outn trim0 trim1 trim2 trim3 trim4 trim5 vdd vss nbias

* clocked tail
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=2 ad=2.175 as=4.35 pd=0.58 ps=16.16 $ scaled with the latch, so the wire on tail and the integrating nodes costs less

* input pair
* Each side is two 4.5 um fingers, drawn ABBA, with the junctions of a two-finger device.
* They are written as m = 2, as single fingers like the extracted unit, because the kit's
* two-finger bins at these widths do not match single fingers (W = 6, nf = 2 stops ngspice
* at ff, W = 9, nf = 2 is 12 % off at ss and ff).
XM1 xp inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 nf=1 m=2 ad=0.6525 as=1.305 pd=0.29 ps=5.08 $ 1.5 times the first cut with the latch, about 1 fF more on the summer output
XM2 xn inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 nf=1 m=2 ad=0.6525 as=1.305 pd=0.29 ps=5.08 $ matched to XM1

* cross-coupled latch
XM3 latp latn xp vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.5 times the first cut, so the wire on the latch nodes costs less
XM4 latn latp xn vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.5 times the first cut, so the wire on the latch nodes costs less
XM5 latp latn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ restores the winning side, half the nmos as before
XM6 latn latp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ restores the winning side, half the nmos as before

* reset
XMr1 latp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast precharge, scaled with the latch
XMr2 latn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast precharge, scaled with the latch
XMr3 xp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clears the integrating node, scaled with the latch
XMr4 xn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clears the integrating node, scaled with the latch

* trim bit inverters
XMi0p tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMi0n tb0 trim0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMi1p tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMi1n tb1 trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMi2p tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMi2n tb2 trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMi3p tb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMi3n tb3 trim3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMi4p tb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMi4n tb4 trim4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMi5p tb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMi5n tb5 trim5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control

* trim current
* The trim sinks a copy of the bias current from one summer load, so its step at d is
* I/gm of the summer pair and follows the summer gain over corners. trim5 picks the side
* and the lower bits the magnitude: code 32 sinks nothing, 32 + n sinks n units from inn
* and 32 - n sinks n units from inp, so the step is even across mid-code.
XMdn inn trim5 dacn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ side switch, one small drain on the summer output
XMdp inp tb5 dacp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ side switch, one small drain on the summer output
XMsn0 dacn trim0 s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0 to inn
XMsp0 dacp tb0 s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement of bit 0 to inp
XMsn1 dacn trim1 s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1 to inn
XMsp1 dacp tb1 s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement of bit 1 to inp
XMsn2 dacn trim2 s2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2 to inn
XMsp2 dacp tb2 s2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement of bit 2 to inp
XMsn3 dacn trim3 s3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3 to inn
XMsp3 dacp tb3 s3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement of bit 3 to inp
XMsn4 dacn trim4 s4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4 to inn
XMsp4 dacp tb4 s4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement of bit 4 to inp
XMu0 s0 nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit of 3 uA, W/L 1/16 of the bias reference
XMu1 s1 nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 x 3 uA
XMu2 s2 nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 x 3 uA
XMu3 s3 nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 x 3 uA
XMu4 s4 nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 16 x 3 uA
XMux dacp nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the extra unit below code 32

* output buffers
* The first inverter is skewed to a high trip point, so a falling latch node flips it
* early. The losing output still dips only 25 mV in the common-mode dip at tt (36 mV on
* the extracted unit).
XMb1pp bp latp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ timed rise into the output stage, 6 um at the high trip
XMb1pn bp latp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset only, keeps the trip below the common-mode dip
XMb1np bn latn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ timed rise into the output stage, 6 um at the high trip
XMb1nn bn latn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset only, keeps the trip below the common-mode dip
XMb2pp outp bp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds the output high between decisions
XMb2pn outp bp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16 $ fast fall into 40 fF of wire and the mux pmos
XMb2np outn bn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds the output high between decisions
XMb2nn outn bn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16 $ fast fall into 40 fF of wire and the mux pmos

* output reset on the clock
* The outputs return high as soon as the clock falls, without waiting for the latch
* precharge and two inverters, so the next mux is back on V_REF well before its next step.
XMcr1 outp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ outputs back above half supply 360 ps after the clock falls at ss
XMcr2 outn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XMcr1
.ends sampler
