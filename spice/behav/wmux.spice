* wmux, behavioural view
.subckt wmux v_ref v_hi v_lo selp seln vth vdd vss
B1 vx vss V = v(ph)*v(v_hi) + v(pl)*v(v_lo) + (1 - v(ph))*(1 - v(pl))*v(v_ref)
.func on(x) {0.5 + 0.5*tanh((0.6 - x)/0.05)}
B2 ph vss V = on(v(selp))
B3 pl vss V = on(v(seln))
R1 vx vth 300
C1 vth vss 20f
.ends wmux
