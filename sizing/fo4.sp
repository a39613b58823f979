* FO4 delay of the unit inverter
.include header.spice

* Multiples go on the kit devices through size, because ngspice drops m on an
* X line whose subcircuit wraps kit devices.
.subckt inv in out vdd vss size=1
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={size}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={size}
.ends

vdd vdd 0 {vdd}
vin src 0 pulse(0 {vdd} 100p 30p 30p 970p 2n)
rsrc src n0 50

* input shaping, loaded FO4
xshape n0 n1 vdd 0 inv
xside n1 side1 vdd 0 inv size=3
xside2 side1 side2 vdd 0 inv size=12

* device under test and its load
xdut n1 n2 vdd 0 inv
xload n2 n3 vdd 0 inv size=4
xload2 n3 n4 vdd 0 inv size=16

.tran 0.5p 2.2n 0 0.5p
.meas tran tp_rise trig v(n1) val={vdd/2} fall=1 targ v(n2) val={vdd/2} rise=1
.meas tran tp_fall trig v(n1) val={vdd/2} rise=1 targ v(n2) val={vdd/2} fall=1
.meas tran slew_in trig v(n1) val={0.9*vdd} fall=1 targ v(n1) val={0.1*vdd} fall=1

.control
set num_threads=1
run
.endc
.end
