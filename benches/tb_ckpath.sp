* clock path: cksrc, bias, ckbuf and ckdiv with sampler and wire loads on every phase
.include header.spice
.include cells.spice
.include cksrc.spice
.option num_threads=1
.param swing=0.15 tstop=200n tsave=0

* supplies, one per block for its power
vbias vdd_bias 0 {vdd}
vbuf vdd_buf 0 {vdd}
vdiv vdd_div 0 {vdd}
vnin nin 0 dc 0 ac 1
rnin nin 0 1meg

xsrc ckp ckn cksrc swing={swing} delay=0
xbias nbias vdd_bias 0 bias
xbuf ckp ckn ck ckb vdd_buf 0 nbias ckbuf
Cw_ck ck 0 20f $ est. wire, 150 um M2 to ckdiv
Cw_ckb ckb 0 20f $ est. wire, 150 um M2 to ckdiv
xdiv ck ckb ck0 ck90 ck180 ck270 vdd_div 0 ckdiv

* each phase: sampler clock pin, long wire, deserialiser
xs0 0 ck0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1 0 ck90 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 0 ck180 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3 0 ck270 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_ck0 ck0 0 60f $ est. wire to the sampler
Cw_ck90 ck90 0 60f $ est. wire to the sampler
Cw_ck180 ck180 0 60f $ est. wire to the sampler
Cw_ck270 ck270 0 60f $ est. wire to the sampler
Cd_ck0 ck0 0 10f $ deserialiser clock input
Cd_ck90 ck90 0 10f $ deserialiser clock input
Cd_ck180 ck180 0 10f $ deserialiser clock input
Cd_ck270 ck270 0 10f $ deserialiser clock input

* The largest step is a divisor of the source's edge and width. A 5 ps step
* stopped with "timestep too small" at a pulse corner.
.tran 1p {tstop} {tsave} 6.25p
.control
set num_threads=1
run
let tstop = time[length(time) - 1]
let tfrom = tstop - 50n
let p_bias = -i(vbias) * v(vdd_bias) * 1e3
let p_ckbuf = -i(vbuf) * v(vdd_buf) * 1e3
let p_ckdiv = -i(vdiv) * v(vdd_div) * 1e3
meas tran p_bias_mw avg p_bias from=$&tfrom to=$&tstop
meas tran p_ckbuf_mw avg p_ckbuf from=$&tfrom to=$&tstop
meas tran p_ckdiv_mw avg p_ckdiv from=$&tfrom to=$&tstop
wrdata ckpath.dat @WAVES@

* noise at the switching point of every stage, source held at its crossing
* vnin only gives .noise its input; the figures are the output noise.
alterparam swing=0
reset
@NOISE@
.endc
.end
