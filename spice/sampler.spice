* sampler: StrongARM latch, active-low outputs, current-injection trim
.subckt sampler inp inn clk outp outn trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

* clocked tail
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16 $ about 1.5 mA at the edge, integration in 40 ps

* input pair
XM1 xp inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 8 fF on the summer output
XM2 xn inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XM1

* cross-coupled latch
XM3 latp latn xp vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ regeneration gm, tau near 30 ps
XM4 latn latp xn vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ regeneration gm, tau near 30 ps
XM5 latp latn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the winning side to vdd
XM6 latn latp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the winning side to vdd

* reset
XMr1 latp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within the 1250 ps low phase
XMr2 latn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within the 1250 ps low phase
XMr3 xp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the integrating node, no memory
XMr4 xn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the integrating node, no memory

* trim gate rail
* The sinks are gated from a rail near 1.2 V, not from the 1.8 V bits,
* because a minimum sink at full gate drive is worth about 90 mV at the input.
XMvtp vt vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 19 uA, puts the rail near 1.2 V at tt
XMvtn vt vt vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long diode, sets the rail level with XMvtp
* The sink gates ride on xp and xn through their overlap, and the rail behind them is a
* few hundred kohm, so it is held by a local capacitor against a data-dependent drift.
XCvt vt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, about 3x the sink gates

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

* sink gate drivers on the rail
* Each driver is scaled with its sinks, so the kick from xp and xn moves every
* weight by the same fraction and the code stays linear through the mid-scale carry.
XMgp0p gp0 tb0 vt vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the sink gate to the rail
XMgp0n gp0 tb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMgn0p gn0 trim0 vt vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the sink gate to the rail
XMgn0n gn0 trim0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMgp1p gp1 tb1 vt vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the sink gate to the rail
XMgp1n gp1 tb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMgn1p gn1 trim1 vt vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the sink gate to the rail
XMgn1n gn1 trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMgp2p gp2 tb2 vt vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the sink gate to the rail
XMgp2n gp2 tb2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMgn2p gn2 trim2 vt vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the sink gate to the rail
XMgn2n gn2 trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMgp3p gp3 tb3 vt vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the sink gate to the rail
XMgp3n gp3 tb3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMgn3p gn3 trim3 vt vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the sink gate to the rail
XMgn3n gn3 trim3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMgp4p gp4 tb4 vt vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the sink gate to the rail
XMgp4n gp4 tb4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMgn4p gn4 trim4 vt vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the sink gate to the rail
XMgn4n gn4 trim4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMgp5p gp5 tb5 vt vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the sink gate to the rail
XMgp5n gp5 tb5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
XMgn5p gn5 trim5 vt vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the sink gate to the rail
XMgn5n gn5 trim5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control

* trim current sinks
* Bit i turns on 2^i unit sinks beside XM1 and its complement the same number beside XM2,
* so the sum stays 63 units and only the split moves (code 31.5 is the electrical zero).
XMtp0 xp gp0 tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one trim unit
XMtp1 xp gp1 tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ binary weight
XMtp2 xp gp2 tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ binary weight
XMtp3 xp gp3 tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ binary weight
XMtp4 xp gp4 tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ binary weight
XMtp5 xp gp5 tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ binary weight
XMtn0 xn gn0 tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ complement of XMtp0
XMtn1 xn gn1 tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ complement of XMtp1
XMtn2 xn gn2 tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ complement of XMtp2
XMtn3 xn gn3 tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ complement of XMtp3
XMtn4 xn gn4 tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ complement of XMtp4
XMtn5 xn gn5 tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ complement of XMtp5

* output buffers
* The first inverter is skewed to a high trip point, so a falling latch node flips it
* early. The losing output still dips less than 30 mV in the common-mode dip at tt.
XMb1pp bp latp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ timed rise into the output stage
XMb1pn bp latp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset only
XMb1np bn latn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ timed rise into the output stage
XMb1nn bn latn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset only
XMb2pp outp bp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ return to high during reset, not timed
XMb2pn outp bp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ fast fall into 40 fF of wire and the mux pmos
XMb2np outn bn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ return to high during reset, not timed
XMb2nn outn bn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ fast fall into 40 fF of wire and the mux pmos

Cw_latp latp vss 1f $ est. wire, 8 um M1
Cw_latn latn vss 1f $ est. wire, 8 um M1
.ends sampler
