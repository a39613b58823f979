* ladder, behavioural view
.subckt ladder vddq vdd vss a_ref0 a_ref1 a_ref2 a_ref3 a_ref4 a_ref5 a_ref6 a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6 v_ref v_hi v_lo
Bv_ref tv_ref vss V = v(vddq)*(0.3525 + 0.0065*(1*u(v(a_ref0)-0.9) + 2*u(v(a_ref1)-0.9) + 4*u(v(a_ref2)-0.9) + 8*u(v(a_ref3)-0.9) + 16*u(v(a_ref4)-0.9) + 32*u(v(a_ref5)-0.9) + 64*u(v(a_ref6)-0.9)))
Rv_ref tv_ref v_ref 500
Cv_ref v_ref vss 10p
Bv_hi tv_hi vss V = v(vddq)*(0.3525 + 0.0065*(1*u(v(a_hi0)-0.9) + 2*u(v(a_hi1)-0.9) + 4*u(v(a_hi2)-0.9) + 8*u(v(a_hi3)-0.9) + 16*u(v(a_hi4)-0.9) + 32*u(v(a_hi5)-0.9) + 64*u(v(a_hi6)-0.9)))
Rv_hi tv_hi v_hi 500
Cv_hi v_hi vss 10p
Bv_lo tv_lo vss V = v(vddq)*(0.3525 + 0.0065*(1*u(v(a_lo0)-0.9) + 2*u(v(a_lo1)-0.9) + 4*u(v(a_lo2)-0.9) + 8*u(v(a_lo3)-0.9) + 16*u(v(a_lo4)-0.9) + 32*u(v(a_lo5)-0.9) + 64*u(v(a_lo6)-0.9)))
Rv_lo tv_lo v_lo 500
Cv_lo v_lo vss 10p
.ends ladder
