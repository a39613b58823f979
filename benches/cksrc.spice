* cksrc: 800 MHz forwarded clock, 1.1 V common mode, 50 ohm per side
* Edges are 50 ps from 10 % to 90 % (62.5 ps full ramp). ckp rises through its
* crossing with ckn at delay + 31.25 ps, and delay must not be negative.
.subckt cksrc ckp ckn params: swing=0.3 delay=0
vp sp 0 pulse({1.1-swing/2} {1.1+swing/2} {delay} 62.5p 62.5p 562.5p 1250p)
vn sn 0 pulse({1.1+swing/2} {1.1-swing/2} {delay} 62.5p 62.5p 562.5p 1250p)
rp sp ckp 50
rn sn ckn 50
.ends cksrc
