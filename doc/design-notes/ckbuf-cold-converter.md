# Clock converter too slow at slow and cold

**What failed.** At the slow and cold crossing (ss devices, 1.71 V, -40 C, resistors and
capacitors high) the clock-path bench reported the phase order broken. The four phases'
periods wandered from 2.29 to 3.89 ns instead of 2.50 ns, so the divider looked as if it
slipped cycles of the 800 MHz clock (schematic, `python3 benches/crossed.py` at `slow_cold`,
see `doc/crossed-corners.md`).

**Cause.** The divider was not at fault. Its clock was. The first inverter of each ckbuf
converter switches from the AC-coupled node (xp, xn), which swings only 0.32 V around about
0.78 V there. With standard devices at 1.71 V and -40 C both of its transistors are close to
threshold at that point, so its output x1p swung only from 0.22 to 1.33 V with edges of
1.5 mV/ps (0.04 to 1.78 V and 4.3 mV/ps at tt). The delay of that stage then depended on the
previous cycles, the duty loop saw a plant with far too much gain and memory, and it
oscillated. Over the last 55 ns of the run the high time of ck swept from 240 to 915 ps of
its 1250 ps period and vbp moved between 0.767 and 0.801 V, in a cycle of about 50 ns. The
divider only followed those clocks. Fed by the repaired ckbuf it divides cleanly without any
change of its own.

**Fix.** The first inverter of both converters is now lvt (nfet W 1 um L 0.15 um, pfet W 2.5 um
L 0.35 um, the pfet's shortest lvt length). The second inverter, the duty loop, the ports and
the net names are unchanged, and so is the divider. One attempt. Figures are schematic, at
half input swing, from `python3 benches/ckpath.py --corner C`, and at slow and cold from
`clock_figures()` of the same file with the header from `crossed_header_text("slow_cold")` in
`benches/corner.py`. The bias block of these runs already has its start-up repair
(`bias-cold-start.md`).

| figure | tt | ss | ff | slow and cold | budget |
|---|---|---|---|---|---|
| duty of ck / ckb (%) | 50.07 / 50.06 | 50.03 / 49.94 | 50.15 / 50.15 | 49.96 / 50.00 | 50 ± 1 |
| worst single hop error (ps) | 0.25 | 0.91 | 0.05 | 1.51 | ± 10 |
| ckbuf jitter (ps rms) | 0.39 | 0.57 | 0.26 | 0.54 | 1.4 |
| ckdiv jitter (ps rms) | 0.12 | 0.22 | 0.11 | 0.07 | 1.4 |
| source crossing to ck0 (ps) | 429 | 560 | 322 | 584 | |
| ckbuf power (mW) | 0.98 | 0.84 | 1.15 | 0.62 | 2.5 |

Before the change the same bench gave 50.08 %, 0.09 ps, 0.58 ps and 477 ps at tt and
50.05 %, 2.34 ps, 0.77 ps and 603 ps at ss (`clock-duty-loop.md`). The lvt stage is 48 ps
faster at tt, 43 ps at ss and 31 ps at ff, so the ck0 edges move against the forwarded clock,
and the lane's running state from `running_state()` in `benches/ckpath.py` must be made
again.
