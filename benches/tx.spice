* Bench POD transmitter at VDDQ, din a VDDQ CMOS level (din high drives dq high)
* The output, pre-driver and buffer widths are set per corner by benches/txcal.py, as ZQ and slew
* calibration would set them. They have no defaults, so an uncalibrated driver stops ngspice.
.subckt pod_tx din dq vddq vss wpu=uncalibrated wpd=uncalibrated wpre_n=uncalibrated
+ wpre_p=uncalibrated wbuf_p=uncalibrated

* input buffer
Xin_n a din vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the source
Xin_p a din vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced with Xin_n
Xbuf_n b a vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ fan-out 7 on the input inverter
Xbuf_p b a vddq vddq sky130_fd_pr__pfet_01v8 w={wbuf_p} l=0.15 nf=2 ad={0.29*wbuf_p/2} as={0.29*wbuf_p} pd={2*(wbuf_p/2+0.29)} ps={4*(wbuf_p/2+0.29)} $ skewed so dq rise and fall delays match

* pre-drivers, one per output gate
* Their NMOS sets the gate fall and so the 120 ps dq rise, their PMOS the gate rise and the 80 ps dq fall.
Xgp_n gp b vss vss sky130_fd_pr__nfet_01v8 w={wpre_n} l=0.15 nf=1 ad={0.29*wpre_n} as={0.29*wpre_n} pd={2*(wpre_n+0.29)} ps={2*(wpre_n+0.29)} $ dq rise 120 ps
Xgp_p gp b vddq vddq sky130_fd_pr__pfet_01v8 w={wpre_p} l=0.15 nf=2 ad={0.29*wpre_p/2} as={0.29*wpre_p} pd={2*(wpre_p/2+0.29)} ps={4*(wpre_p/2+0.29)} $ dq fall 80 ps
Xgn_n gn b vss vss sky130_fd_pr__nfet_01v8 w={wpre_n} l=0.15 nf=1 ad={0.29*wpre_n} as={0.29*wpre_n} pd={2*(wpre_n+0.29)} ps={2*(wpre_n+0.29)} $ dq rise 120 ps, as Xgp_n
Xgn_p gn b vddq vddq sky130_fd_pr__pfet_01v8 w={wpre_p} l=0.15 nf=2 ad={0.29*wpre_p/2} as={0.29*wpre_p} pd={2*(wpre_p/2+0.29)} ps={4*(wpre_p/2+0.29)} $ dq fall 80 ps, as Xgp_p

* output stage, 16 drain and 17 source strips in the pull-up, 12 and 13 in the pull-down
Xpu dq gp vddq vddq sky130_fd_pr__pfet_01v8 w={wpu} l=0.15 nf=32 ad={0.29*wpu*16/32} as={0.29*wpu*17/32} pd={2*16*(wpu/32+0.29)} ps={2*17*(wpu/32+0.29)} $ 60 ohm at dq = 0.7 VDDQ
* The pull-down carries a poly resistor in series, as real POD legs do. A bare NMOS sized for
* 40 ohm at 0.7 VDDQ is saturated there but only 25 ohm at the low level, which puts VOL at
* 0.21 VDDQ into 60 ohm, below the reference ladder. The leg stays non-linear above 0.7 VDDQ,
* and the pull-up is a bare PMOS (92 ohm at VOL, 42 ohm near VDDQ).
* The poly widens with the NMOS, as legs added in parallel would.
Xleg dq dn sky130_fd_pr__res_generic_po w={0.7112*wpd} l=62 $ 30 ohm at tt, VOL near 0.39 VDDQ into 60 ohm
Xpd dn gn vss vss sky130_fd_pr__nfet_01v8 w={wpd} l=0.15 nf=24 ad={0.29*wpd*12/24} as={0.29*wpd*13/24} pd={2*12*(wpd/24+0.29)} ps={2*13*(wpd/24+0.29)} $ with Xleg, 40 ohm at dq = 0.7 VDDQ

.ends pod_tx
