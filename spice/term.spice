* 60 ohm VDDQ termination
.subckt term pad vddq

* four legs of 9 um poly, 36 um in all: 0.39 mA/um at 14 mA (0.44 at ff), under the 0.5 mA/um poly limit
* The kit's res_generic_po is the body alone (rp1 L/W, no head term), so each head is
* counted here as its mcon and licon rows with the kit's contact models, which follow the
* resistor corner. The legs sit over an n-well tied to vddq, so their body capacitance
* (kit poly-over-STI model) goes to vddq. Each body is split in two so that the pad
* sees close to the distributed line's C/3 rather than C/2.

Rmcon1a pad h1 mrcl1 m=48 $ 2 rows x 24 mcon on the 9 um head
Rlicon1a h1 a1 mrcp1 m=52 $ 2 rows x 26 licon under them
Xbody1a a1 m1 sky130_fd_pr__res_generic_po w=9 l=21.7 $ two halves of a 240 ohm leg (tt, heads included)
Xbody1b m1 b1 sky130_fd_pr__res_generic_po w=9 l=21.7
Rlicon1b b1 t1 mrcp1 m=52 $ far head, as above
Rmcon1b t1 vddq mrcl1 m=48
Xcap1a a1 vddq sky130_fd_pr__model__parasitic__cap_p2ps w=9 l=11.89 $ head and first quarter of the body
Xcap1m m1 vddq sky130_fd_pr__model__parasitic__cap_p2ps w=9 l=21.7 $ middle half of the body

Rmcon2a pad h2 mrcl1 m=48 $ leg 2, as leg 1
Rlicon2a h2 a2 mrcp1 m=52
Xbody2a a2 m2 sky130_fd_pr__res_generic_po w=9 l=21.7
Xbody2b m2 b2 sky130_fd_pr__res_generic_po w=9 l=21.7
Rlicon2b b2 t2 mrcp1 m=52
Rmcon2b t2 vddq mrcl1 m=48
Xcap2a a2 vddq sky130_fd_pr__model__parasitic__cap_p2ps w=9 l=11.89
Xcap2m m2 vddq sky130_fd_pr__model__parasitic__cap_p2ps w=9 l=21.7

Rmcon3a pad h3 mrcl1 m=48 $ leg 3, as leg 1
Rlicon3a h3 a3 mrcp1 m=52
Xbody3a a3 m3 sky130_fd_pr__res_generic_po w=9 l=21.7
Xbody3b m3 b3 sky130_fd_pr__res_generic_po w=9 l=21.7
Rlicon3b b3 t3 mrcp1 m=52
Rmcon3b t3 vddq mrcl1 m=48
Xcap3a a3 vddq sky130_fd_pr__model__parasitic__cap_p2ps w=9 l=11.89
Xcap3m m3 vddq sky130_fd_pr__model__parasitic__cap_p2ps w=9 l=21.7

Rmcon4a pad h4 mrcl1 m=48 $ leg 4, as leg 1
Rlicon4a h4 a4 mrcp1 m=52
Xbody4a a4 m4 sky130_fd_pr__res_generic_po w=9 l=21.7
Xbody4b m4 b4 sky130_fd_pr__res_generic_po w=9 l=21.7
Rlicon4b b4 t4 mrcp1 m=52
Rmcon4b t4 vddq mrcl1 m=48
Xcap4a a4 vddq sky130_fd_pr__model__parasitic__cap_p2ps w=9 l=11.89
Xcap4m m4 vddq sky130_fd_pr__model__parasitic__cap_p2ps w=9 l=21.7

.ends term
