# Sampler input pair in two fingers hit a broken kit bin

**What failed.** To draw the sampler's input pair ABBA, each side was to become one
nfet_01v8 of L = 0.15, W = 6 with nf = 2 (two 3 um fingers). At ff, -40 C that device stops
ngspice in BSIM4's parameter check (u0 and Pclm negative, bin nshort_model.16). At tt it
draws 57 uA at Vgs = 0.9 V, Vds = 1.8 V, where the same 6 um in one finger draws 418 uA and two
single 3 um fingers draw 370 uA. These are operating points of one device in a deck that
includes the header of `python3 benches/corner.py tt` (or `ff`), so they are the kit's models
alone. W = 6.2 and 7 with nf = 2, and W = 6 with nf = 4, stop ngspice at ff as well.
W = 8 with nf = 2 and single fingers of 3 um work at every corner.

**Cause.** The bin that ngspice picks for a multi-finger nfet_01v8 of 3 um fingers at
L = 0.15 gives parameters out of range (negative u0 at ff, -40 C) and far too little current
at tt. Single fingers of the same width fall in a bin that works. `kit-bins.md` records the
same failure for another 6 um, two-finger NMOS.

**Fix.** Each side is written as two 3 um single-finger devices (`W=3 nf=1 m=2`), with the
junction areas and perimeters of a two-finger device split over them. LVS compares the
merged width, 6 um, so the ABBA layout of four 3 um fingers matches. The input pair now
carries the current of two 3 um devices, 12 % less than the 6 um single finger it replaces
at the operating point above.

The summer's cal tie XMctn (nfet_01v8_lvt, L = 0.15, W = 6, nf = 2) sits in the same kind of
bin. It does not stop ngspice, but at Vgs = 0.9 V, Vds = 1.2 V it draws 409 uA at tt and
395 uA at ff, while two single 3 um fingers draw 603 and 878 uA. The extracted unit, whose
fingers are single devices, therefore has a stronger cal tie than the schematic.

The pair was later enlarged with the rest of the sampler core, to two single 4.5 um fingers a
side (`W=4.5 nf=1 m=2`), for the loop on the drawn unit (dfe-loop-extracted.md). W = 9 with
nf = 2 was 12 % off two single fingers at ss and ff, so the pair stays in single fingers.

