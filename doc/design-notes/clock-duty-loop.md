# ckbuf duty loop: offset and slow settling

**What failed.** duty_ck came out at 49.33 % with a 14 mV offset, and later the loop settled
with a time constant of about 100 ns, leaving 3 to 5 ps of hop error.

**Cause.** A plain pfet mirror put the OTA's diode node at 0.38 V and the lvt input pair in
triode. The OTA pair and the averaging RCs were too weak for a fast loop.

**Fix.** An lvt pfet mirror (W = 1, L = 2) and a stronger OTA pair with faster bias and
averaging RCs. duty_ck is 50.07 % (tt) and hops are within 1 ps (tt) in `benches/tb_ckpath.sp`.
In the lane the loop starts from its operating point 15 ns before the data.
