* summer gain, bandwidth, common-mode range and power, sampler as load
.include header.spice
.include cells.spice
.option num_threads=1

Vdd vdd 0 {vdd}
Vss vss 0 0

* nbias stand-in until the bias block lands
Ibias vdd nbias 50u
XMref nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs
Vcm cm 0 0.945
Vd dsrc cm dc 0 ac 1
Rd dsrc d 50
Vt tsrc cm dc 0
Rt tsrc vth 500
Ct vth 0 10p
Vcal cal 0 0

Xsum d vth cal outp outn vdd vss nbias summer
Xsamp outp outn clk sp sn t0 t0 t0 t0 t0 t1 vdd vss sampler
Vclk clk 0 0
Vt0 t0 0 0
Vt1 t1 0 {vdd}

.csparam vq = {vddq}
.control
set num_threads=1
let fractions = vector(3)
let fractions[0] = 0.55
let fractions[1] = 0.70
let fractions[2] = 0.90
let k = 0
while k < 3
  let level = fractions[k] * vq
  alter vcm dc = $&level
  ac dec 20 1e6 100e9
  let diff = v(outp) - v(outn)
  let gain = abs(diff)
  let a0 = -1
  let f3db = -1
  let fout = -1
  let fin = -1
  meas ac a0 find gain at=1e6
  let g3 = a0 / sqrt(2)
  meas ac f3db when gain = $&g3
  let hout = abs(diff / v(xsum.dg))
  meas ac h0 find hout at=1e6
  let h3 = h0 / sqrt(2)
  meas ac fout when hout = $&h3
  let hin = abs(v(xsum.dg))
  meas ac fin when hin = 0.7071
  if a0 < 0 | f3db < 0 | fout < 0 | fin < 0
    echo "summer: missing gain or bandwidth measure at $&level V"
    quit 2
  end
  let tau_ps = 1e12 / (2 * pi * f3db)
  let tau_out_ps = 1e12 / (2 * pi * fout)
  let tau_in_ps = 1e12 / (2 * pi * fin)
  let lvl_mv = level * 1000
  echo "cm_mv = $&lvl_mv"
  echo "gain = $&a0"
  echo "tau_ps = $&tau_ps"
  echo "tau_out_ps = $&tau_out_ps"
  echo "tau_in_ps = $&tau_in_ps"
  let k = k + 1
end

* lowest tap, gain only
* At 0.47 V the pair is nearly off and has no -3 dB point to speak of.
alter vcm dc = 0.47
ac dec 20 1e6 100e9
let a047 = -1
let gain = abs(v(outp) - v(outn))
meas ac a047 find gain at=1e6
if a047 < 0
  echo "summer: missing gain measure at 0.47 V"
  quit 2
end
echo "gain_470mv = $&a047"

alter vcm dc = 0.70 * vq
op
let pwr_mw = -i(vdd) * v(vdd) * 1000
let out_cm = (v(outp) + v(outn)) / 2
echo "power_mw = $&pwr_mw"
echo "out_cm = $&out_cm"
echo "tail_v = $&v(xsum.tail)"
.endc
.end
