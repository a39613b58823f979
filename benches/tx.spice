* Bench POD transmitter at VDDQ, din a VDDQ CMOS level (din high drives dq high)
.subckt pod_tx din dq vddq vss

* input buffer
Xin_n a din vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the source
Xin_p a din vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced with Xin_n
Xbuf_n b a vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ fan-out 7, skewed so dq rise and fall delays match
Xbuf_p b a vddq vddq sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 nf=2 ad=2.436 as=4.872 pd=17.38 ps=34.76 $ strong, advances the slow dq rise

* pre-drivers, one per output gate
* Their NMOS sets the gate fall and so the 120 ps dq rise, their PMOS the gate rise and the 80 ps dq fall.
Xgp_n gp b vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ dq rise 120 ps at tt
Xgp_p gp b vddq vddq sky130_fd_pr__pfet_01v8 w=17 l=0.15 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16 $ dq fall 80 ps at tt
Xgn_n gn b vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ dq rise 120 ps at tt
Xgn_p gn b vddq vddq sky130_fd_pr__pfet_01v8 w=17 l=0.15 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16 $ dq fall 80 ps at tt

* output stage
Xpu dq gp vddq vddq sky130_fd_pr__pfet_01v8 w=133.4 l=0.15 nf=32 ad=19.34 as=20.55 pd=142.7 ps=151.6 $ 60 ohm at dq = 0.7 VDDQ, tt
* The pull-down carries a poly resistor in series, as real POD legs do. A bare NMOS sized for
* 40 ohm at 0.7 VDDQ is saturated there but only 25 ohm at the low level, which puts VOL at
* 0.21 VDDQ into 60 ohm, below the reference ladder. The leg stays non-linear above 0.7 VDDQ,
* and the pull-up is a bare PMOS (92 ohm at VOL, 42 ohm near VDDQ).
Xleg dq dn sky130_fd_pr__res_generic_po w=100 l=62 $ 30 ohm, VOL near 0.39 VDDQ into 60 ohm
Xpd dn gn vss vss sky130_fd_pr__nfet_01v8 w=140.6 l=0.15 nf=24 ad=20.39 as=22.09 pd=147.6 ps=159.9 $ with Xleg, 40 ohm at dq = 0.7 VDDQ, tt

.ends pod_tx
