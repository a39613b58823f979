* POD transmitter: drive resistance at 0.7 VDDQ, edges and VOL into 60 ohm
.include header.spice
.include cells.spice

Vq vddq 0 {vddq}
Vhigh high 0 {vddq}

* pull-up and pull-down with dq held at 0.7 VDDQ
Xup high dq_up vddq 0 pod_tx
Vup dq_up 0 {0.7*vddq}
Xdown 0 dq_down vddq 0 pod_tx
Vdown dq_down 0 {0.7*vddq}

* low level into 60 ohm
Xlow 0 dq_low vddq 0 pod_tx
Rlow dq_low vddq 60

* edges into 60 ohm, din from a VDDQ pulse with 50 ps edges through 50 ohm
Vsrc src 0 pulse(0 {vddq} 0.5n 50p 50p 1.2n 2.5n)
Rsrc src din 50
Xedge din dq vddq 0 pod_tx
Rterm dq vddq 60

.control
set num_threads=1
op
let supply = v(vddq)
let r_pu = 0.3 * supply / abs(i(vup))
let r_pd = 0.7 * supply / abs(i(vdown))
let vol = v(dq_low)
let vol_frac = vol / supply
set supply = $&supply
set r_pu = $&r_pu
set r_pd = $&r_pd
set vol = $&vol
set vol_frac = $&vol_frac

tran 1p 6n 0 1p
* A failed meas keeps the old value, so each result starts negative and is checked below.
let t_rise = -1
let t_fall = -1
let t_up = -1
let t_down = -1
let level20 = $vol + 0.2 * ($supply - $vol)
let level80 = $vol + 0.8 * ($supply - $vol)
let level50 = $vol + 0.5 * ($supply - $vol)
let din50 = 0.5 * $supply
meas tran t_rise trig v(dq) val=level20 rise=2 targ v(dq) val=level80 rise=2
meas tran t_fall trig v(dq) val=level80 fall=2 targ v(dq) val=level20 fall=2
meas tran t_up trig v(din) val=din50 rise=2 targ v(dq) val=level50 rise=2
meas tran t_down trig v(din) val=din50 fall=2 targ v(dq) val=level50 fall=2
let missing = (t_rise lt 0) + (t_fall lt 0) + (t_up lt 0) + (t_down lt 0)
if missing gt 0
  echo "tb_tx: a measure failed"
  quit 1
end

let t_rise_ps = t_rise * 1e12
let t_fall_ps = t_fall * 1e12
let t_up_ps = t_up * 1e12
let t_down_ps = t_down * 1e12
echo "r_pu_ohm = $r_pu"
echo "r_pd_ohm = $r_pd"
echo "vol_v = $vol"
echo "vol_frac_vddq = $vol_frac"
echo "t_rise_ps = $&t_rise_ps"
echo "t_fall_ps = $&t_fall_ps"
echo "delay_rise_ps = $&t_up_ps"
echo "delay_fall_ps = $&t_down_ps"
.endc
.end
