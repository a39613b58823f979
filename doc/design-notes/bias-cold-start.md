# Bias stalled at slow and cold

**What failed.** At the slow and cold crossing (ss devices, 1.71 V, -40 C, resistors high) the
constant-gm bias did not start. After the supply ramp of `benches/tb_bias.sp` its reference
current stayed at 0.48 uA against 51.3 uA at tt, so the summer and the loop had no current
(schematic, `python3 benches/crossed.py` at `slow_cold`, see `doc/crossed-corners.md`).

**Cause.** The start-up transistor xn4 connected nx to nbias. While it conducts, the two sides
of the core are shorted, the K = 4 pair no longer sets the current, and the circuit rests where
the two pfet diodes meet the two nfet diodes. At slow and cold that point is sub-threshold:
nbias and nx both sat at 0.62 V with 2 uA in the core. The release transistor xn3 barely
conducts at 0.62 V when cold, so nst stayed at 1.69 V and the start-up never let go. At the
warmer corners the same state has nbias high enough for xn3 to release it, which is why the
sign-off corners passed.

**Fix.** xn4 now pulls nx to ground instead of into nbias. This turns on both pfets, so xp1
drives nbias up towards its full value, xn3 releases nst, and the core is free to settle
with no other path. The core, its sizes and the release pair are unchanged. Figures are
schematic, from `python3 benches/run_deck.py benches/tb_bias.sp --corner C --dir DIR --cells bias`
(1 us ramp) and, at slow and cold, the same deck with the header from `crossed_header_text("slow_cold")`
in `benches/corner.py`. The DC point and the 50 us ramp come from a variant of the same deck
with a second, unramped bias instance and the ramp time set to 50 us.

| corner | iref, 1 us ramp (uA) | iref, DC point (uA) | iref, 50 us ramp (uA) | VDD at 10 uA on the slow ramp (V) | power (mW) |
|---|---|---|---|---|---|
| tt | 51.32 | 51.33 | 51.32 | 1.155 | 0.188 |
| ss | 51.73 | 51.73 | 51.73 | 1.059 | 0.180 |
| ff | 50.09 | 50.09 | 50.09 | 1.235 | 0.194 |
| slow and cold | 31.48 | 31.48 | 31.48 | 1.272 | 0.110 |

At tt, ss and ff the current is the same as before the change, and the time to 40 uA after the
1 us ramp is 822, 844 and 801 ns (1005 and 1028 ns before at ss and ff). At slow and cold the core
itself settles at 31.5 uA, because a constant-gm reference holds gm, not current, and cold
mobility with high resistors asks for less current for the same gm. Its xn2 keeps 0.32 V
across it there (nx 0.41 V, ns 0.09 V), so it stays saturated.

The other three crossings start as well, with 81.7 uA (fast and hot at low supply), 87.0 uA
(slow devices, low passives) and 30.6 uA (fast devices, high passives) at the DC point and
after the 50 us ramp. With the bias running at slow and cold, the summer's gain there is
2.59, 2.23 and 2.05 at the long-run low level, V_mid and the long-run high level, with time
constants of 27 to 48 ps, and the loop is 508 ps at its worst code (schematic,
`python3 benches/crossed.py --crossing slow_cold --block summer "wmux, loop"`).
