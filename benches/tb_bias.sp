* bias: start-up from a supply ramp, reference current and nbias
.include header.spice
.include cells.spice
.option num_threads=1
.param tramp=1u

* supply ramp through a small source resistance
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 1
xbias nbias vdd 0 bias

* consumer mirror, W = 4 um L = 1 um held at 0.9 V
vmir vmir 0 0.9
xmir vmir nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran 2n 6u 0 2n
.meas tran nbias_v find v(nbias) at=5.9u
.meas tran iref_ua find par('-i(vmir)*1e6') at=5.9u
.meas tran ibias_ua avg par('-i(vsup)*1e6') from=5.5u to=5.9u
.meas tran p_bias_mw avg par('-i(vsup)*v(vdd)*1e3') from=5.5u to=5.9u
.meas tran t_start when par('-i(vmir)*1e6')=40 rise=1
.meas tran t_start_ns param='t_start*1e9'
.end
