# Summer without gain at the long-run low level

**What failed.** The first summer used an NMOS lvt pair behind a two-stage tail mirror. At ss
with both inputs at 0.55 VDDQ (0.705 V) its gain first fell to 1.23, and a wider L = 0.5 um
tail with larger loads brought it back to 1.64 over 0.55 to 0.90 VDDQ. Below that range it
did not work: with d and vth at 0.47 V the gain was 0.14 (tt), 0.21 (ss) and 0.08 (ff).
Training decides 30 mV below the long-run low level (about 0.59 V at ss and ff), so the
sampler offset would reach D_RX multiplied by 5 to 12 there.

**Cause.** The lvt pair needs about 0.65 V of Vgs at ss, hot, and the tail mirror about
0.3 V of drain, more than a 0.6 V common mode leaves.

**Fix.** The pair is now nfet_03v3_nvt (native, L = 0.5 um, W = 14 um in four fingers),
which carries its 150 uA with Vgs near zero, so the tail sits at or above the common mode.
The tail is a plain copy of the bias reference (W = 4 um, L = 1 um, m = 6), and the loads are
res_high_po of about 1.75 kohm, the same poly as the bias resistor. The pair was first 20 um
wide with 1.5 kohm loads (gain 1.9 to 2.9); it was narrowed to cut the load on vth, which
shortened the DFE loop by 11 ps at ss.

Schematic, `python3 benches/run_deck.py benches/unit_tb_summer.sp --corner C --dir
build/dfe/summer3_C --cells bias wmux summer sampler srlatch`, levels at 0.415, 0.70 and 0.945
of VDDQ (the low and high levels lie 30 mV or more beyond the bench channel's long-run levels
at every corner):

| corner | low level | gain | mid level | gain | high level | gain | tau at mid |
|---|---|---|---|---|---|---|---|
| tt | 560 mV | 2.15 | 945 mV | 2.04 | 1276 mV | 1.92 | 34 ps |
| ss | 532 mV | 1.94 | 898 mV | 1.89 | 1212 mV | 1.60 | 44 ps |
| ff | 588 mV | 2.58 | 992 mV | 2.18 | 1340 mV | 2.14 | 27 ps |

The DC offset at every level is under 1 uV, as a symmetric schematic must give. At ss and 1.2 V
of input the pair nears the edge of saturation, which is where the gain drops to 1.6. A trim
extreme takes up to 150 mV more from one load, so the gain at the high level with the trim
near its end is lower than the table shows.
