# Summer tail in triode at the lowest threshold (ss)

**What failed.** At ss with both summer inputs at 0.55 VDDQ (0.705 V) the gain fell to 1.23.

**Cause.** The L = 1 um tail mirror needs about 0.3 V of drain and the lvt pair about 0.65 V of
Vgs, more than the 0.705 V common mode.

**Fix.** A two-stage mirror into a wide L = 0.5 um tail and a larger load resistor. Gain at ss
is now 1.64 to 2.15 over 0.55 to 0.90 VDDQ (`benches/unit_tb_summer.sp`).

Below that range the pair does not work: with d and vth at 0.47 V (the lowest VOL) the gain is
0.14 (tt), 0.21 (ss) and 0.08 (ff).
