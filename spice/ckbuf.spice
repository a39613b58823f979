* ckbuf: CML input stage and duty-corrected CML-to-CMOS converters
.subckt ckbuf ckp ckn ck ckb vdd vss nbias

* CML stage
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 ; 300 uA, six reference units
xinp on ckp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 150 uA each side
xinn op ckn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; matches xinp
xlp vdd op vss sky130_fd_pr__res_high_po w=1 l=5 ; 2 kohm, 0.6 V full swing per side
xln vdd on vss sky130_fd_pr__res_high_po w=1 l=5 ; matches xlp

* converter for ck
* The first inverter is lvt. With standard devices it stopped short of the rails at
* 1.71 V and -40 C on ss, and the duty loop then oscillated.
xacp op xp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, about 40 x the inverter gate
xrbp vbp xp vss sky130_fd_pr__res_xhigh_po w=0.35 l=5 ; 34 kohm, bias corner near 23 MHz
xi1np x1p xp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt, light load on the coupling cap
xi1pp x1p xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; lvt at its shortest length
xi2np ck x1p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; drives both ckdiv latches
xi2pp ck x1p vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; 2.5 x nfet

* converter for ckb
xacn on xn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; matches xacp
xrbn vbn xn vss sky130_fd_pr__res_xhigh_po w=0.35 l=5 ; matches xrbp
xi1nn x1n xn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xi1np
xi1pn x1n xn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; matches xi1pp
xi2nn ckb x1n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; matches xi2np
xi2pn ckb x1n vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; matches xi2pp

* mid-supply reference
xrd1 vdd vmid vss sky130_fd_pr__res_xhigh_po w=0.35 l=20 ; 136 kohm
xrd2 vmid vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=20 ; equal halves
xcd vmid vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF

* duty loop for ck
* The OTA holds the average of ck at vmid, so ck is high half the period. Its
* start point is the inverter threshold, because the input is AC coupled.
xrfp ck avgp vss sky130_fd_pr__res_xhigh_po w=0.35 l=5 ; 34 kohm
xcfp avgp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF, 3.5 ns average
xotp otp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; 10 uA
xo1p o1p vmid otp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sets the loop gain with xccp
xo2p vbp avgp otp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xo1p
xo3p o1p o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt keeps the pair out of triode
xo4p vbp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt keeps the pair out of triode
xccp vbp vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; 2.4 pF, dominant pole of the duty loop

* duty loop for ckb
xrfn ckb avgn vss sky130_fd_pr__res_xhigh_po w=0.35 l=5 ; matches xrfp
xcfn avgn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; matches xcfp
xotn otn nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; 10 uA
xo1n o1n vmid otn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xo1p
xo2n vbn avgn otn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xo2p
xo3n o1n o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt keeps the pair out of triode
xo4n vbn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt keeps the pair out of triode
xccn vbn vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; matches xccp
.ends ckbuf
