* termination and pad: R_term, ESD and pad capacitance, current at VOL
.include header.spice
.include cells.spice
.option num_threads=1

* DC: 40 ohm pull-down against the termination sets VOL
Vq vddq 0 {vddq}
Vterm vddq term_top 0
Xterm pad_dc term_top term
Xpad_dc pad_dc vddq 0 pad
Rdriver pad_dc 0 40

* AC at V_mid: pad block alone, then pad with termination
Vmid_a pad_a 0 dc 0.95 ac 1
Xpad_a pad_a vddq 0 pad
Vmid_b pad_b 0 dc 0.95 ac 1
Xpad_b pad_b vddq 0 pad
Xterm_b pad_b vddq term

.control
set num_threads=1
op
let r_term = -1
let i_vol_ma = -1
let vol = v(pad_dc)
let i_vol_ma = 1e3 * i(vterm)
let r_term = 1e3 * (v(vddq) - vol) / i_vol_ma
if (i_vol_ma lt 1) or (r_term lt 10) or (r_term gt 200)
  echo "ERROR: termination DC point missing or out of range"
  quit 1
end
let r_term_dev_pct = 100 * (r_term / 60 - 1)
let vol_frac = vol / v(vddq)
print r_term r_term_dev_pct vol vol_frac i_vol_ma

ac lin 1 100meg 100meg
let c_esd_ff = -1
let c_pad_total_ff = -1
let c_metal_ff = 1e15 * @c.xpad_a.cw_padmetal[capacitance]
let c_block_ff = -1e15 * imag(i(vmid_a)) / (2 * pi * 100e6)
let c_esd_ff = c_block_ff - c_metal_ff
let c_pad_total_ff = -1e15 * imag(i(vmid_b)) / (2 * pi * 100e6)
let c_term_ff = c_pad_total_ff - c_block_ff
if (c_esd_ff lt 10) or (c_metal_ff lt 1) or (c_pad_total_ff lt c_block_ff)
  echo "ERROR: pad capacitance missing or out of range"
  quit 1
end
print c_esd_ff c_metal_ff c_term_ff c_pad_total_ff
quit 0
.endc
.end
