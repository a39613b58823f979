# Kit model bins that stop ngspice

**What failed.** Two corner runs stopped in BSIM4 parameter checking: a pfet of L = 20 um
(W = 0.42) at ss (Pclm not positive), and an nfet of W = 6 um with nf = 2 (3 um fingers) at
ff, -40 C (u0 negative).

**Fix.** The start-up pull-up in `bias` is L = 8 um, and the clock output NMOS in `ckdiv` and
the bench buffers are single-finger. Every block is run at all three corners before its sizes
are trusted.
