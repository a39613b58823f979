* ckbuf, behavioural view
.subckt ckbuf ckp ckn ck ckb vdd vss nbias
B1 ckx vss V = v(vdd)*(0.5 + 0.5*tanh(20*(v(ckp) - v(ckn))))
B2 ckbx vss V = v(vdd)*(0.5 - 0.5*tanh(20*(v(ckp) - v(ckn))))
R1 ckx ck 200
C1 ck vss 50f
R2 ckbx ckb 200
C2 ckb vss 50f
.ends ckbuf
