* sampler clock-to-output at 5 mV and 40 mV, summer-like source, mux and latch as load
.include header.spice
.include cells.spice
.option num_threads=1

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbuf vbuf 0 {vdd}

* summer outputs: common mode near vdd - 0.23 V, 1.55 kohm loads
* The difference alternates sign every cycle and changes while the clock is low.
.param cm = {vdd - 0.23}
Vip ips 0 PWL(0 {cm + 0.020} 2.4n {cm + 0.020} 2.45n {cm - 0.020} 4.9n {cm - 0.020} 4.95n {cm + 0.0025} 7.4n {cm + 0.0025} 7.45n {cm - 0.0025})
Vin ins 0 PWL(0 {cm - 0.020} 2.4n {cm - 0.020} 2.45n {cm + 0.020} 4.9n {cm + 0.020} 4.95n {cm - 0.0025} 7.4n {cm - 0.0025} 7.45n {cm + 0.0025})
Rip ips inp 1.55k
Rin ins inn 1.55k
Cip inp 0 15f $ summer pair drains and wire
Cin inn 0 15f $ summer pair drains and wire

* 400 MHz clock, 50 ps edges, through a clock-buffer inverter
Vck ckin 0 PULSE({vdd} 0 1.25n 50p 50p 1.2n 2.5n)
XMckp clk ckin vbuf vbuf sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMckn clk ckin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* trim code 32
Vt0 tlow 0 0
Vt1 thigh 0 {vdd}
Xs inp inn clk outp outn tlow tlow tlow tlow tlow thigh vdd vss sampler

* loads: feedback wire, next mux, own latch
Cw_outp outp 0 40f $ est. wire, 200 um M3, unit 3 back to unit 0
Cw_outn outn 0 40f $ est. wire, 200 um M3, unit 3 back to unit 0
Vref vref 0 0.945
Vhi vhi 0 1.07
Vlo vlo 0 0.81
Xm vref vhi vlo outp outn vth vdd vss wmux
Xl outp outn q qb vdd vss srlatch

.control
set num_threads=1
tran 2p 10n
let d40p = -1
let d40n = -1
let d5p = -1
let d5n = -1
meas tran d40p trig v(clk) val=0.9 rise=1 targ v(outp) val=0.9 fall=1
meas tran d40n trig v(clk) val=0.9 rise=2 targ v(outn) val=0.9 fall=1
meas tran d5p trig v(clk) val=0.9 rise=3 targ v(outp) val=0.9 fall=2
meas tran d5n trig v(clk) val=0.9 rise=4 targ v(outn) val=0.9 fall=2
if d40p < 0 | d40n < 0 | d5p < 0 | d5n < 0
  echo "sampler: missing clock-to-output measure"
  quit 2
end
let ps40 = 1e12 * max(d40p, d40n)
let ps5 = 1e12 * max(d5p, d5n)
let pwr_uw = -1e6 * mean(i(vdd)) * v(vdd)[0]
echo "clk_to_out_40mv_ps = $&ps40"
echo "clk_to_out_5mv_ps = $&ps5"
echo "power_uw = $&pwr_uw"
.endc
.end
