* sampler clock-to-output at 5 mV and 40 mV, summer-like source, mux and latch as load
.include header.spice
.include cells.spice
.option num_threads=1

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbuf vbuf 0 {vdd}
Xbias nbias vdd vss bias
Cw_nbias nbias 0 30f $ est. wire, bias to four units

* summer outputs: common mode near vdd - 0.26 V, 1.75 kohm loads
* The difference alternates sign every cycle and changes while the clock is low.
.param cm = {vdd - 0.26}
Vip ips 0 PWL(0 {cm + 0.020} 2.4n {cm + 0.020} 2.45n {cm - 0.020} 4.9n {cm - 0.020} 4.95n {cm + 0.0025} 7.4n {cm + 0.0025} 7.45n {cm - 0.0025})
Vin ins 0 PWL(0 {cm - 0.020} 2.4n {cm - 0.020} 2.45n {cm + 0.020} 4.9n {cm + 0.020} 4.95n {cm - 0.0025} 7.4n {cm - 0.0025} 7.45n {cm + 0.0025})
Rip ips inp 1.75k
Rin ins inn 1.75k
Cip inp 0 15f $ summer pair drains and wire
Cin inn 0 15f $ summer pair drains and wire

* 400 MHz clock, 50 ps edges, through a clock-buffer inverter
Vck ckin 0 PULSE({vdd} 0 1.25n 50p 50p 1.2n 2.5n)
XMckp clk ckin vbuf vbuf sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMckn clk ckin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* trim code 32
Vt0 tlow 0 0
Vt1 thigh 0 {vdd}
Xs inp inn clk outp outn tlow tlow tlow tlow tlow thigh vdd vss nbias sampler

* loads: feedback wire, next mux, own latch
Cw_outp outp 0 40f $ est. wire, 200 um M3, unit 3 back to unit 0
Cw_outn outn 0 40f $ est. wire, 200 um M3, unit 3 back to unit 0
* threshold lines at the reset VREF and both weights at 15, the ladder's 500 ohm
Vref rsrc 0 {0.697 * vddq}
Rref rsrc vref 500
Cref vref 0 10p
Vhi hsrc 0 {0.7945 * vddq}
Rhi hsrc vhi 500
Chi vhi 0 10p
Vlo lsrc 0 {0.5995 * vddq}
Rlo lsrc vlo 500
Clo vlo 0 10p
Xm vref vhi vlo outp outn vth vdd vss wmux
Xl outp outn q qb vdd vss srlatch

* start-up copy at its operating point, clock high and inputs equal
* A balanced latch here would leave both selects half on and short V_HI to V_LO.
Vscm s_cm 0 {cm}
Rsip s_cm s_inp 1.75k
Rsin s_cm s_inn 1.75k
Xs0 s_inp s_inn vdd s_outp s_outn tlow tlow tlow tlow tlow thigh vdd vss nbias sampler
Vshi s_hsrc 0 {0.7945 * vddq}
Rshi s_hsrc s_vhi 500
Vslo s_lsrc 0 {0.5995 * vddq}
Rslo s_lsrc s_vlo 500
Xm0 vref s_vhi s_vlo s_outp s_outn s_vth vdd vss wmux
Xl0 s_outp s_outn s_q s_qb vdd vss srlatch

.control
set num_threads=1

* start-up copy: clock held high, inputs equal
op
let line_ua = 1e6 * max(abs(i(vshi)), abs(i(vslo)))
let split = abs(v(s_outp) - v(s_outn)) / v(vdd)
let resolved = split gt 0.8
echo "startup_resolved = $&resolved"
echo "startup_selp_v = $&v(s_outp)"
echo "startup_seln_v = $&v(s_outn)"
echo "startup_vth_v = $&v(s_vth)"
echo "startup_line_current_ua = $&line_ua"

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
