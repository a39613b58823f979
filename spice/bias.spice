* bias: constant-gm reference, nbias for every mirror in the slice
.subckt bias nbias vdd vss

* core
xn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; mirror reference, 50 uA at tt
xn2 nx nbias ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 ; K = 4 against xn1
xr1 ns vss vss sky130_fd_pr__res_high_po w=0.69 l=4.4 ; sets 50 uA, same poly as the summer loads
xp1 nbias nx vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 ; 1:1 mirror, Vsg 1.25 V at 50 uA
xp2 nx nx vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 ; matches xp1

* start-up
xp3 nst vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak pull-up, about 1 uA
xn3 nst nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; releases start-up once nbias is up
xn4 nx nst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls nx down, so the pfets turn on and lift nbias

* nbias decoupling against kicks from the tails
xc1 nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pF
.ends bias
