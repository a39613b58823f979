* regeneration of a cross-coupled inverter pair
.include header.spice

.param vtrip=0.9

vdd vdd 0 {vdd}

* trip point replica
xrn trip trip 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch pair
xna a b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb b a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ca a 0 10f
cb b 0 10f

* 10 mV apart, centred on the trip point
.ic v(a)={vtrip+0.005} v(b)={vtrip-0.005}

* The .ic needs the trip point, so the replica is solved first and the deck is
* read again with vtrip set to it.
.control
set num_threads=1
op
let trip_point = v(trip)
print trip_point
alterparam vtrip = $&trip_point
reset
tran 0.1p 400p 0 0.1p
let start_split = v(a)[0] - v(b)[0]
print start_split
set wr_singlescale
set wr_vecnames
wrdata latch.dat v(a) v(b)
.endc
.end
