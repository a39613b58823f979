# Logic through the stock OpenROAD flow

`dq_logic` is placed and routed by the stock OpenROAD-flow-scripts in `$FLOW_HOME` on the
sky130hd platform, from the RTL to `6_final.gds`. Nothing of the flow is copied into the
project. `config.mk` is the design configuration that the flow's own Makefile reads, and the
other files here are the hooks it names.

    make flow                      # or: python3 flow/run.py [--dir FOLDER]

The run folder is `build/flow` (or `$SIGNOFF_DIR/flow` under signoff) and is emptied first.
The flow runs on as many threads as `nproc` gives, at most four, so it serves a machine of two
cores as well as the CI machine. `NUM_CORES` sets the count instead. When it has finished,
`run.py` times the routed database again in its own OpenROAD session for each corner and
prints:

| figure | meaning |
|---|---|
| `setup_slack_ns` | worst setup or recovery slack at the slow corner, both clocks |
| `hold_slack_ns` | worst hold or removal slack at the fast corner |
| `violations` | the sum of the next three |
| `drc_violations` | the detailed router's remaining violations |
| `antenna_violations` | nets that break the antenna rule (`check_antennas`) |
| `unrouted_nets` | signal nets with two or more pins and no wire |
| `setup_slack_fast_ns`, `hold_slack_slow_ns` | the other two checks, for the record |
| `word_setup_slack_ns`, `word_hold_slack_ns` | worst setup slack at the slow corner and hold slack at the fast corner of the paths from `word8` |
| `cells` | standard cells without fill, decap and well taps |
| `core_area_um2` | core area |
| `cpu_s`, `wall_s` | CPU time of the flow and its children, and wall time |

A missing report, a missing or unparsed figure, a slack with no timed path, or a router count
that differs from its report stops the script with a message and a non-zero exit.

One run took 19.7 CPU-minutes and 12.5 minutes of wall time on two threads of a shared machine
(`NUM_CORES=2 python3 flow/run.py`), 12.2 CPU-minutes of it in detailed routing and 2.9 in
global routing with its repairs. `--no-flow` checks a run folder that is already routed. The
attempts that led to this configuration are in `doc/design-notes/flow.md`.

## Corners and constraints

| corner | Liberty | RC |
|---|---|---|
| slow | `sky130_fd_sc_hd__ss_100C_1v60` | extracted × 1.1 |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95` | extracted × 0.9 |

The flow repairs both corners (`CORNERS = slow fast`) on every endpoint, with a setup margin
of 0.3 ns and a hold margin of 0.1 ns. With 0.1 ns and the worst 10 % of endpoints, the routed
setup slack at the slow corner came out anywhere between +0.11 and -0.49 ns. The
platform's extraction rules are nominal, so our own timing scales the extracted R and C by
10 % towards each corner. `constraint.sdc` holds both clocks, `clk_word` at 5 ns and `clk` at
10 ns, rising together from the deserialiser's divider, so the two are timed as related
clocks. The same file sets a derate of 5 % (0.95 early, 1.05 late) on cells and nets, clock
uncertainty of 0.1 ns for setup and 0.05 ns for hold, and the port budgets below.

| ports | counted from | max (ns) | min (ns) |
|---|---|---|---|
| `word8` in | `clk_word` port | 2.0 | 0.2 |
| `addr wdata we re` in | `clk` at the registers | 4.0 | 0.3 |
| every output | `clk` at the registers | 4.0 | 0.0 |
| `rst_n` in | none, at most 5.0 from the port | | no hold check |

The deserialiser launches `word8` and `clk_word` on the same edge, so `word8` counts from the
`clk_word` port. The lane runs of commit 0b3d3ce saw the word ports change 0.279 to 0.388 ns
after that port's rising edge at ff, 0.377 to 0.507 ns at tt and 0.519 to 0.695 ns at ss, and
the lane's `word_hold_margin` and `word_setup_margin` rows hold the deserialiser to this
budget at every corner. The other port delays count from the mean clock arrival at the
registers (`at_mean_arrival` from `/opt/signoff/sdc.tcl`). The flow's own timing repair after
the clock tree is therefore replaced by `post_cts.tcl`, which reads the SDC again against the
built tree before it repairs.

## Synthesis

The SystemVerilog is read by the `read_slang` frontend built into Yosys
(`SYNTH_HDL_FRONTEND = slang`). ABC maps against the slow Liberty, without the platform's
full-adder map and without the OR3 and OR4 stacks and the majority gate, whose delays at the
slow corner are about 1 ns. With the stock mapping the error counters missed setup by 5 ns
(see the design note on the flow).

## Routing

The global router is kept off most of met1 and part of met2 (`fastroute.tcl`). With the
platform's even 20 % it left half of all wire on met1, where the cells' rails and pin access
are, and the detailed router spent most of its time untangling the shorts there. Pin access
finds one access point a pin instead of three, in detailed routing (`DETAILED_ROUTE_ARGS`) and
in the global route (`pre_grt.tcl`), which cut each of its three runs from about 4 CPU-minutes
to about 1. `pre_grt.tcl` also makes the global route's antenna repair place diodes alone, with
a margin of 30 % on the ratio, because nets repaired with jumpers failed again after detailed
routing and made the flow route a second time.

## Notes

The flow's `make lvs` fails as installed, so it is not run. Every cell is padded by one site
on each side. This cuts the router's pin access, which runs in global and again in detailed
routing, by about two thirds, and it keeps `conb_1` clear of the cells that break npc.2 beside
it in the GDS. The final stage's IR-drop analysis and the flow's per-stage metrics are turned
off, since `run.py` reads neither.
