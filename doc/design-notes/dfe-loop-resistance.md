# DFE loop with wire and gate resistance

**What failed.** The loop row was judged on a capacitance-only extraction. The unit's own
configuration (`signoff/dfe_unit.toml`) now extracts with resistance (`parasitics = "rc"`), and
on the layout as it was the loop at ss is 772.9 ps against 537.4 ps capacitance-only and the
560 ps row. The lane keeps capacitance only for its cost (`signoff/dq.toml`).

**Where the resistance sits.** Magic puts each poly finger behind one resistor to a single
point, about 280 ohm of contact and head plus 161 ohm per um of finger at L = 0.15 um (a 12 um
finger is 2.2 kohm, a 3 um one 0.77 kohm). Source and drain terminals get a similar lump of
100 to 400 ohm each, most of it for fingers of 3 um or less, whose columns are strapped in li.
The rest of each net is a dense mesh among its terminals, and the metal of the channels is a
few ohm. To see which of these costs time, the resistors of one group of nets were set to
1 mohm in the rc netlist and the deck run again (ss, unit k at trim code 0, where each layout
is slowest):

| resistors shorted | loop (ps) | saved (ps) |
|---|---|---|
| none | 772.9 | |
| every resistor except the poly-finger lumps that end a net | 565.7 | 207 |
| only those poly-finger lumps | 736.6 | 36 |
| only the source and drain lumps that end a net | 759.4 | 14 |
| supplies (vdd, vss) | 698.4 | 74 |
| mux nets (selp, seln, lo_b, hi_x, hi_on, hi_pg, lo_on, ref_pg, ref_on) | 694.9 | 78 |
| sampler nets, clock and outputs | 713.9 | 59 |
| vth and the three lines | 744.9 | 28 |
| summer outputs, tail and data gate | 753.4 | 20 |

The breakdown of the deck moves the same way: with resistance the sampler takes 344 ps against
257 ps and vth settles in 284 ps against 167 ps. Most of the time is in the mux gates, whose
nets end in the widest single fingers (lo_p 12 um on seln, hg_n 12 um on hi_on), and in the
sampler's supplies. The metal routes themselves cost little.

**Fix.** The mux devices on selp, seln, hi_on and lo_on are drawn in fingers of 3 um or less
(hi_p2 8 x 3, hi_n1 2 x 3, hg_n 8 x 3, lo_p 4 x 3 and wlo_n 5 x 2.8 um), written as single
fingers with m, as Magic lists them. The same fingers on the other devices of the loop cost
more capacitance than they saved. The sampler's clocked tail in six 2.5 um fingers took
another 11 ps off the loop with resistance, but it doubled the offset residual of the first
mismatch sample at tt (10.76 against 5.43 mV, and 6.15 against 4.96 mV for the second; 4.73 and
4.40 mV without it, `python3 benches/offset.py --row-levels --corner tt --seed N` with the
extracted unit and mismatch on), so the tail keeps its two 7.5 um fingers.

Attempts, each a layout of its own. Loop at ss, extracted, unit k at trim code 0 (`python3
benches/loop.py --codes 0` with `SIGNOFF_HEADER` set to signoff's ss header and
`SIGNOFF_NETLIST` to what `signoff extract signoff/dfe_unit.toml dfe_unit` wrote, or the same
from a copy of the configuration with `parasitics = "c"`):

| # | layout | C only (ps) | with R (ps) |
|---|---|---|---|
| 0 | as it was | 537.4 (unit k+1 at code 1) | 772.9 |
| 1 | every loop device in fingers of 3 um or less, li-strapped columns up to 1 um, 19.2 um summer pair, 3.4 um loads | 629.6 | 805.1 |
| 2 | 1 with the 14 um pair and 4.2 um loads | 586.8 | |
| 3 | 1 with columns up to 3 um in li | 578.3 | |
| 4 | 3 with the 16 um pair, 4.2 um loads, supply columns in met1 above 1 um | 581.1 | 758.5 |
| 5 | 16 um pair alone | 539.3 | 779.9 |
| 6 | 5 with supply columns in met1 above 1 um | | 781.3 |
| 7 | 5 with every mux device fingered | 560.8 | 760.9 |
| 8 | 5 with every sampler device fingered | 558.8 | 795.3 |
| 9 | 5 with lo_p, hg_n and hi_n1 fingered | 543.3 | 752.4 |
| 10 | 9 with wlo_n and hi_p2, kept | 516.8 | 725.4 |
| 11 | 9 with the sampler tail | 546.4 | 739.4 |
| 12 | 10 with hi_p1 | 537.8 | |
| 13 | 10 with whi_p and wlo_p | 563.8 | |
| 14 | 10 with the sampler tail | 519.4 | 713.9 |

Unit k+1 sits at trim code 32 in every run after the first, which the deck's comment always
meant (it was at code 1). Met1 on the columns of short fingers added more capacitance than the
resistance it took away, because Magic's lump is in the diffusion, not in the li. Attempt 1 is
close to what an earlier attempt recorded (618.5 / 751.8 / 516.5 ps with resistance at tt / ss /
ff, 573.5 ps capacitance-only at ss).

With resistance the kept layout gives 624.0, 732.4 and 509.4 ps at tt, ss and ff (`signoff run
signoff/dfe_unit.toml -j 3`, commit 6767258, trim codes 0 and 63 of unit k; 624.0, 736.9 and
513.9 ps with code 32 as well at commit 099376a), so the row stays open at tt and ss and is
listed in `signoff/pending`. Capacitance-only, the blocks bench gives 419.7 and 519.8 ps at tt
and ss (`signoff sim signoff/dq.toml blocks --corner C`, commit 61a8cc7, the same circuit;
425.9 and 536.9 ps before). Part of that is unit k+1's trim code: on the layout as it was, code
32 instead of code 1 took the capacitance-only loop at ss from 537.4 to 530.4 ps, because code 1
sank 31 units from one summer output of unit k+1.

With all three codes the unit's configuration cost 20.1 CPU-minutes, 384, 382 and 418
CPU-seconds of it the loop bench at tt, ss and ff, because Magic lists every finger with a gate
node of its own, so no finger merges, and the resistor mesh adds about 900 nodes. Codes 0 and 63
alone cost 7.1 CPU-minutes (136, 128 and 150 CPU-seconds of loop, commit 6767258), and 12.5 in
the CI run of commit 2bfb9e2 beside the main configuration. The row is defined as the worst of
codes 0, 32 and 63, so the unit's configuration runs all three, which CI's budget allows. Thinning the
mesh (branches under 1 ohm merged, over 20 kohm dropped) moved the loop by 1 ps and saved no
time (101.5 against 96.8 CPU-seconds for one code at ss). Device bypass in the loop deck moved
it by 1 ps (712.9 against 713.9 ps) and saved 12 % (128.6 against 146.2 CPU-seconds), so the
deck that the blocks bench shares keeps its options.

The extra fingers also cost the offset bench, which simulates the capacitance-only unit with
mismatch on and so merges no fingers either: one sample at tt takes 78.9 and 78.5 CPU-seconds
for seeds 1 and 2 against 63.7 and 58.5 before, with residuals of 4.73 and 4.40 mV against 5.43
and 4.96 mV (`python3 benches/offset.py --row-levels --corner tt --seed N`, `SIGNOFF_HEADER` a
tt header with `MC_MM_SWITCH=1`, `SIGNOFF_NETLIST` the bias and the extracted unit).

**Left open.** Contacting each gate at both ends needs a second head row between the diffusion
and the rail and an li return beside the strip, which this generator does not draw yet; the
poly lumps alone are worth 36 ps at most (first table).
