# Logic flow: setup at the slow corner

**What failed.** Through the stock OpenROAD flow (`python3 flow/run.py`, sky130hd), the routed
`dq_logic` misses setup at the slow corner (ss, 1.60 V, 100 °C, 5 % derate) on its 10 ns clock
`clk` by 0.39 ns. The 5 ns word clock, every hold check and the routing checks pass. The flow
also took 40 CPU-minutes against the 20 planned.

| figure (routed, extracted, `python3 flow/run.py` under `signoff sim`, one run) | value |
|---|---|
| worst setup slack, slow corner | −0.386 ns (`u_regs.prbs15` to `u_check.state[3]`) |
| worst hold slack, fast corner | 0.099 ns |
| routing DRC, antenna and unrouted nets | 0, 0, 0 |
| worst setup slack, fast corner / worst hold slack, slow corner | 2.645 ns / 0.306 ns |
| cells, core area | 8,451, 150,132 µm² |
| CPU, wall (two cores, shared machine) | 2,383 s, 1,536 s |

**Cause.** Three single-cycle paths in the RTL are about 10 ns deep at ss, so they have no
room for the 5 % derate, the clock uncertainty and the wires.

| path | logic in one `clk` cycle |
|---|---|
| `prbs_check` counters (`err_total`, `err_run1` and the others) | reference bits, 16-bit compare, 16-bit population count, 17-bit add, saturation |
| `prbs_check` lock state | the same population count, a 9-bit add and a compare with the limits |
| `train` offset end (`trims`, `ones_hi`) | two 16-bit distances to `half`, their compare and the mux into `trim_now` |

The CPU time is mostly the router. Detailed routing took 27 CPU-minutes (pin access 4, then
six iterations from 4,170 violations to none), and global routing with its timing repair 8.
Timing repair is long because the endpoints above cannot be closed.

**Fix.** Three attempts were made in the flow's configuration, with the clocks, the derate and
the port budgets unchanged. The figures are the worst setup slack at the slow corner as the
flow's own repair reported it, with placement or global-route parasitics, from flow runs on two
cores (`make -C $FLOW_HOME finish` with `flow/config.mk`).

| attempt | synthesis | after clock-tree repair | after global-route repair |
|---|---|---|---|
| 1 | stock: the platform's full-adder map, ABC on the typical Liberty | −5.17 ns | not run |
| 2 | no full-adder map | −0.68 ns | not run |
| 3 | no full-adder map, ABC on the slow Liberty, no OR3, OR4, O41 or MAJ3 cells | −0.03 ns | −0.46 ns |

With the full-adder map, the population count became a chain of `fa_2` cells of 1.0 to 1.2 ns
each at ss, and the counters missed by 5 ns. Without it, the `train` distance compare led,
through OR3 and OR4 gates of about 1 ns each. ABC maps with the typical Liberty unless told
otherwise, and these stacked gates are about twice as slow at ss, so the third attempt maps at
the slow corner and keeps ABC off them. Before placement this left −0.25 ns (slow Liberty, no
wires). Global-route parasitics then cost about 0.8 ns over the placement estimate (−0.84 ns
before the repair), and the repair won back 0.39 ns.

The adopted configuration is the third attempt with one free site on each side of every cell,
repair limited to the worst 10 % of endpoints, and the flow's metrics and IR-drop analysis off.
In the third attempt the router's pin access took 9.2 CPU-minutes in global routing and 9.4
again in detailed routing. With the padding it took 3.4 and 3.9. The table at the top is from
this configuration (setup −0.40 ns after global-route repair, −0.386 ns routed).

The remaining miss needed a register stage in each of the three paths, which was the fourth
attempt, with the configuration above unchanged.

| attempt | RTL | after clock-tree repair | after global-route repair | routed |
|---|---|---|---|---|
| 4 | class counts registered in `prbs_check`, distances registered in `train` | no setup violation within the 0.1 ns margin | −0.16 ns before, +0.19 ns after | +0.216 ns |

In `prbs_check` the five class counts of each word (`n_total` and the others) are registered
(`total_q` and the others) and added to the counters and to the block sum a cycle later. The lock
decision therefore falls one cycle after the block's last word, while the first word of the
next block is already being scored, so `block_words` keeps its count and the decision only
moves. `scored` marks the words that belong to a block, so a word scored just before a re-seed
or a restart is dropped. The counters lag the word by two cycles, and the sequencer's
measurement waits one more cycle (`M_DRAIN`) before it reads them. In `train`, a new state
`T_OFFSET_DISTANCE` replaces `ones_lo` and `ones_hi` by their distances to `half`, and
`T_OFFSET_END` compares them in the next cycle. The register map is unchanged.

| figure (routed, extracted, `python3 flow/run.py --dir build/rtltiming/flow1`, one run) | before | after |
|---|---|---|
| worst setup slack, slow corner | −0.386 ns | 0.216 ns (input `addr[5]` to `u_regs.trim[4]`) |
| worst register-to-register setup slack, slow corner | −0.386 ns | 0.700 ns (`u_train.ones_hi`) |
| worst setup slack into `u_check.state`, `u_check.err_total` | −0.386 ns, −0.368 ns | 3.11 ns, 2.26 ns |
| worst hold slack, fast corner | 0.099 ns | 0.090 ns |
| routing DRC, antenna and unrouted nets | 0, 0, 0 | 0, 0, 0 |
| worst setup slack, fast corner / worst hold slack, slow corner | 2.645 / 0.306 ns | 2.642 / 0.249 ns |
| cells, core area | 8,451, 150,132 µm² | 7,647, 149,954 µm² |
| CPU, wall (two cores, shared machine) | 2,383 s, 1,536 s | 3,256 s, 1,802 s |

The register-to-register figures were read from the same routed database and parasitics with
`report_checks` from and to registers. Synthesis (`make synth`) gives 6,918 cells and 879
flip-flops against 6,797 and 854 before.

The trained codes did not move. With `python3 tb/train.py --slice tests/cases/slice_<corner>.json`
(PRBS15, model in the loop) both RTL versions train tt to VREF 41, W_PU 7, W_PD 7, ss to 40, 6
and 9, and ff to 41, 6 and 6, with every trim at 31 and the same anchors and self-test ranges.
The training takes two cycles more at every corner (356,828 cycles at tt), although each of
its 182 to 194 measurements waits one cycle more. A measurement that ends early ends at the
first weak bit of the pattern, which arrives at a fixed time, so most of the extra cycles are
absorbed.

Global routing with its repair fell from 8 to 4.2 CPU-minutes, as expected. The CPU time rose
in detailed routing, from 27 to 45.5 CPU-minutes. Its main pass took 35.1 CPU-minutes (the
iterations from 4,104 violations took about 1.3 times as long as before at the same count, on a
machine that was more loaded during this run). The router then found one antenna violation,
inserted a diode and routed again, which added 8.9 CPU-minutes. The previous run needed no
diode. The load and the layout change were not separated here.

## Flow cost

**What failed.** In the CI run of commit f776148 the flow cost 38.7 CPU-minutes (17.7 minutes
of wall time on four threads) against about 20 planned, most of it in detailed routing. CI
must also fit a machine of two cores, where the flow's fixed four threads would have crowded
the benches beside it.

**Cause.** Run here on two threads (`NUM_CORES=2 python3 flow/run.py --dir build/flow_a0`,
commit 348c7a2), the global router left 52 % of met1's capacity and 49 % of met2's in use and
8 to 10 % of met3 and met4. The detailed router's first three iterations each rip up and route
every net, and they took 9.5, 9.6 and 8.5 CPU-minutes, ending at 4,104, 2,276 and 1,796
violations, three quarters of them met1 shorts and spacing. Pin access took 3.7 CPU-minutes
in the global route and 3.6 again in detailed routing. The run was stopped there. In later
runs a few nets failed the antenna rule after detailed routing, so the flow placed diodes and
routed again, with a third pin access.

**Fix.** One change or group of changes a run, each run on two threads of the shared machine
(load 6 to 10 on its 8 cores, so the CPU figures carry about 20 % of noise). Routed figures are
from `flow/run.py` (extracted, slow and fast corners, 5 % derate), with the setup slack at the
slow corner and the hold slack at the fast corner.

| run | change from the run before | CPU-s | wall (s) | setup / hold (ns) | violations | cells | core (µm²) |
|---|---|---|---|---|---|---|---|
| a1 | global route off most of met1 (adjustment 0.6), met2 0.3, met3 to met5 0.2 | 2774 | 1680 | 0.092 / 0.158 | 0 | 7,633 | 150,309 |
| a2 | one access point a pin in detailed routing, a second antenna repair with a 20 % margin | 1999 | 1371 | 0.109 / 0.116 | 0 | 7,624 | 148,545 |
| a3 | one access point in the global route too, utilisation 55 % and density 0.70 | 1458 | 862 | -0.122 / 0.099 | 0 | 7,549 | 107,803 |
| a4 | step counter without saturation (RTL), antenna margin 50 % | 1595 | 1059 | -0.255 / 0.104 | 0 | 7,528 | 107,203 |
| a5 | the checker's reference a cycle ahead (RTL), no second antenna repair | 2749 | 1571 | -0.491 / 0.114 | 0 | 7,660 | 110,974 |
| a6 | utilisation 40 % and density 0.60 again, diodes alone in the global route's antenna repair, repair on every endpoint with 0.3 ns of setup margin | 1497 | 929 | 0.316 / 0.091 | 0 | 7,748 | 152,620 |
| a7 | a margin of 30 % on that antenna repair | 1226 | 753 | 0.330 / 0.091 | 0 | 7,771 | 152,620 |

The layer adjustment moved about 35 mm of wire from met1 to met3 and cut the first iterations
to 7.2 and 5.6 CPU-minutes at 2,445 and 654 violations. One access point a pin cut each pin
access from about 3.8 to between 0.8 and 1.5 CPU-minutes, and the detailed router's iterations
from 22.8 to 11.7 CPU-minutes in all. The denser floorplan shortened the wire by 4 % and left the iterations at
12.0 CPU-minutes, so it bought little. The margin on the antenna repair did not help either:
two to ten nets still failed after detailed routing in a1 to a5, each time costing a second
route of 3 to 7 CPU-minutes, and in a5 a second route that stuck at 7 violations took 16.7.
With diodes alone one net failed (a6), and with diodes alone and a margin of 30 % (46 diodes)
none did (a7), so the flow routes once.

Setup at the slow corner moved between +0.32 and -0.49 ns from run to run, each time on a
different path (`u_train.step_cycles`, `u_regs.prbs15` into the checker's class counts, and
`u_word.word16` into the same counts). The flow's own repair saw slack from its global-route
parasitics and repaired only the worst 10 % of endpoints, so a path 0.1 ns inside its margin
was left alone and then lost up to 0.6 ns in routing. Two RTL changes took 1 to 1.5 ns off the
first two paths, and the repair now covers every endpoint with 0.3 ns of margin.

In a7, the configuration kept, the flow took 42 CPU-s in synthesis, 76 in global placement, 27
in the clock tree, 138 in global routing with its repairs and 791 in detailed routing, of which
655 in its iterations and 72 in pin access. That is 20.4 CPU-minutes against about 20 planned,
and 12.6 minutes of wall time on two threads. The same configuration run once more as the
last run (`NUM_CORES=2 python3 flow/run.py`) gave the same routed figures in 19.7 CPU-minutes
and 12.5 minutes of wall time.
