hookback-dq
===========

hookback-dq is a DQ receiver slice in the style of GDDR for a memory controller's DRAM
interface, where read latency matters. It receives 1.6 Gb/s single-ended pseudo-open-drain (POD)
data on SKY130 with a 1.8 V core and a 1.35 V VDDQ, so one unit interval (UI) is 625 ps. A
quarter-rate one-tap decision feedback equaliser (DFE) with separate pull-up and pull-down
weights removes the first post-cursor: the previous unit's decision selects VREF + W_PU or
VREF - W_PD as the threshold of the next unit's summer. The slice trains itself. Its logic trims
each unit's offset, anchors VREF between the two long-run levels and then sets W_PU and W_PD,
each on its own class of bits. The receive path is hand-written SPICE on the kit's devices, the
logic is SystemVerilog, and one peak-distortion model in `model/` turns the slice's measured
pulse responses and block figures into eyes, margins, optimum codes and the behavioural receiver
that the logic trains on. The DFE unit, the block whose wiring sits inside the DFE loop, is
drawn (`layout/dfe_unit.py`), and its extracted netlist stands in all four units of every bench.

```
 bench TX (POD 60/40 ohm) -> TX pad 200f -> bond 1nH -> RLGC line (10 dB @0.8 GHz) -> bond 1nH
   -> PAD --+-- term: 60 ohm res_generic_po to VDDQ      CK/CKB 800 MHz -> ckbuf (CML->CMOS, duty-corrected)
            +-- pad: ESD pair, 200 fF                                   -> ckdiv: CK0 CK90 CK180 CK270 @400 MHz
            +-- D_RX -> 4 x dfe_unit { wmux -> summer -> sampler -> srlatch } -> deser 4:8 -> word[7:0] @200 MHz
   ladder (VDDQ string) -> V_REF, V_HI = VREF+W_PU, V_LO = VREF-W_PD  --> every wmux;  bias -> summers, samplers, ckbuf
   logic (SystemVerilog, 100 MHz, 16-bit): word 2:1, PRBS7/15 checker, registers, training sequencer
```

Results
-------

Every figure below comes from the CI run of commit abbdbbb on a clean clone (`bash .ci/run`,
empty HOME), with the drawn DFE unit extracted (capacitance only) in all four units and every
other block from its schematic, unless it says model. The bench driver is calibrated at each
corner, as a DRAM driver after ZQ and slew calibration would be (`benches/txcal.py`). The lane
rows come from `benches/rx.py lane`, which measures the blocks at its corner, trains the RTL
sequencer on the model of that corner and then runs the whole transistor deck once with the
sequencer's codes, from the running state of the clock path and ladder. The slice does not
centre its own sampling phase, so the controller must place the forwarded clock so that the
samplers fire at the centre of the data eye (the model's optimum sampling instant), as a
controller's read levelling would. The lane does so at each corner: it times the data launch so
that every sampler's clock edge falls at that instant at the pad plus the summer's delay. In the
CI run of commit 6b1ff68 each crossing of the forwarded clock at the bench's source then lay 404
ps after the pad's mid-level crossing of a data step at tt, 320 ps at ss and 493 ps at ff, where
0 would be edge-aligned with the data and 312 ps mid-bit. The optimum instant itself sits 96 to
112 ps after that crossing. No lane has been run with one clock phase held over the three
corners. The block and model rows come from `benches/rx.py blocks`, the weight rows of the plan
also from the short `weights` bench, the summer's rows with the trim at its ends from the
`summer` bench (`benches/headroom.py`), the offset row from `benches/offset.py` over 30 mismatch
samples at tt, the logic rows from `tb/run_cases.py` and the flow rows from `flow/run.py`. The
two flow slack rows come from a run of `flow/run.py` on commit 71c0bdd, whose constraint counts
`word8` from the `clk_word` port, and the two word rows hold the word ports of the lane runs of
commit 0b3d3ce to that constraint's budget (`doc/design-notes/word-hold-budget.md`).
`doc/datasheet.md` gives the same run's figures as a user of the IP needs them, margins, trim
and weight tables included.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 bit errors at 1.6 Gb/s | 0 | 0 | 0 | 0 |
| PRBS7 bits compared | at least 508 | 508 | 508 | 508 |
| eye height at the summer output, worst unit | at least 80 mV | 487.7 mV | 443.1 mV | 485.8 mV |
| pad crossing of a word's last bit to its capture | at most 6 UI | 3.18 UI | 3.34 UI | 3.09 UI |
| receiver energy, termination excluded (held at tt) | at most 12 pJ/bit | 5.21 pJ/bit | 4.66 | 5.83 |
| model eye against the transistors | at most 20 % | 3.7 % | 2.6 % | 16.3 % |
| trim range, smaller side, worst unit | at least 40 mV | 65.9 mV | 73.1 mV | 57.7 mV |
| W_PU and W_PD at code 0 | at most 4 mV | 0.0 mV | 0.0 mV | 0.0 mV |
| W_PU and W_PD at code 15, smaller | at least 120 mV | 131.6 mV | 125.0 mV | 138.2 mV |
| smallest weight step | at least 6 mV | 8.77 mV | 8.34 mV | 9.21 mV |
| largest weight step | at most 10 mV | 8.77 mV | 8.34 mV | 9.21 mV |
| DFE loop, sampler clock to weight settled, worst trim code (capacitance only) | at most 560 ps | 419.7 ps | 519.8 ps | 317.0 ps |
| trained weights against the optimum (model) | at most 2 codes | 0 | 0 | 0 |
| training time-outs (model) | 0 | 0 | 0 | 0 |
| asymmetric over single-weight timing margin at the trained VREF (stretch, model) | at least 25 % | 4.2 %, not met | 0.8 %, not met | 6.0 %, not met |
| offset after trim, worst of 30 samples (tt only) | at most 10 mV | 7.48 mV (3.08 to 7.48) | | |
| PRBS7 at 2.0 Gb/s, errors in bits compared (stretch, tt only) | 0 in at least 508 | 0 in 508 | | |
| logic bench failures (once) | 0 | 0 of 25 cases | | |
| logic bench cases (once) | at least 5 | 25 | | |
| worst setup slack of the routed logic, slow corner, 5 % derate | at least 0 ns | 0.325 ns | | |
| worst hold slack of the routed logic, fast corner, 5 % derate | at least 0 ns | 0.094 ns | | |
| routing DRC, antenna and unrouted-net violations | 0 | 0 | | |
| bench driver pull-up at 0.7 VDDQ (plan) | 57 to 63 ohm | 60.00 ohm | 60.00 ohm | 59.90 ohm |
| bench driver pull-down at 0.7 VDDQ (plan) | 38 to 42 ohm | 40.00 ohm | 40.00 ohm | 40.00 ohm |
| bench driver rise, 20 to 80 % into 60 ohm (plan) | 108 to 132 ps | 119.8 ps | 120.0 ps | 119.7 ps |
| bench driver fall, 20 to 80 % into 60 ohm (plan) | 72 to 88 ps | 80.0 ps | 80.0 ps | 79.9 ps |
| summer gain above the long-run high level, trim at +-40 mV (plan) | at least 1.5 | 1.87 | 1.51 | 2.10 |
| summer pair's Vds - Vdsat 30 mV higher, trim at +-40 mV (plan) | at least 0 mV | 108 mV | 8.4 mV | 203 mV |
| earliest word port change after `clk_word`'s port edge, less `word8`'s 0.2 ns minimum (plan) | at least 0 ns | 0.177 ns | 0.319 ns | 0.079 ns |
| `word8`'s 2.0 ns maximum less the latest word port change (plan) | at least 0 ns | 1.493 ns | 1.305 ns | 1.612 ns |

The rows marked plan are the project's own rows in `signoff/dq.toml`; the others are the
specification's. `signoff run signoff/dq.toml` ends SIGNOFF PASS: the stretch row gates nothing,
and it is not met. With VREF where the sequencer puts it, a weight pair is a single weight plus a
VREF shift of at most one ladder step, and this driver's first post-cursors differ by about one
step, so the pair gains a few percent at most; with VREF free for both the gain is 0.0, 0.8 and
0.0 % (`doc/design-notes/asym-margin-anchor.md`, pending `asym-margin-stretch`). Every margin,
optimum and V_mid of the model uses the training rule on PRBS15; PRBS7 is the lane's own
pattern. Beside the rows, the same runs print these figures:

| figure | tt | ss | ff |
|---|---|---|---|
| trained VREF, W_PU, W_PD (model, PRBS15, from reset) | 41, 7, 7 | 36, 8, 9 | 45, 6, 6 |
| trims of the four units (model) | 34 | 35 | 34 |
| training time (model, 100 MHz cycles) | 362,499 | 418,279 | 323,588 |
| training flags (model) | none | none | high search clipped, codes on their optimum |
| clock jitter, ckbuf over every stage | 0.39 ps rms | 0.57 ps rms | 0.25 ps rms |
| input-referred noise, summer and sampler (model input) | 0.60 mV rms | 0.74 mV rms | 0.49 mV rms |
| summer step time constant, mux in reset | 68.1 ps | 84.0 ps | 52.8 ps |
| summer gain at the long-run high level, trim at mid-code | 2.00 | 1.71 | 2.19 |
| trim codes that reach -40 and +40 mV, trim step at the high level | 52 / 12, 2.06 mV | 49 / 16, 2.46 mV | 55 / 9, 1.78 mV |
| threshold-line disturbance at the sampling instants, lane | 3.44 mV | 3.83 mV | 4.36 mV |
| sampling-phase error from the first compared bit, lane | 11.2 ps | 16.2 ps | 12.1 ps |
| 2.0 Gb/s lane: worst eye, latency, energy (tt) | 327 mV, 3.20 UI, 4.64 pJ/bit | | |

The training at ff raises the high search's clipped flag on this run's slice although every code
lands on its optimum: one error after a 0 that lowering the held V_LO does not remove takes V_LO
to its last tap (`doc/design-notes/ff-anchor-clip.md`). The logic bench keeps the case as a listed
miss (`r4_train_ff_calibrated`, pending `ff-anchor-clip`). A transient run proves only its own
count of bits, and ngspice's devices are noiseless in transient, so no bit error rate is claimed
from the transistors. The model's BER estimate states the noise and jitter that it assumes. The
channel is the project's own model, and no compliance with a standard is claimed. What is still
short of the plan (the loop with resistance, the stretch row, the ladder's kick, the
termination's spread, the summer's step, the divider's power-up phase, the long deck's and the
offset bench's compute and the crossed corners) stands in `signoff/pending`, each with its
figure and its attempts.

The drawn DFE unit
------------------

![DFE unit layout](doc/plots/dfe_unit_layout.png)

`layout/dfe_unit.py` draws the DFE unit (weight mux, summer, sampler and SR latch) with gdstk
and writes `build/gds/dfe_unit.gds` (`make layout`). It reads every device, size and net from
`spice/`, so the schematic stays the hand-written source that LVS compares against, and places
the devices by its own floorplan table. Devices sit in row pairs: an nmos row with its vss rail
below, a pmos row with its vdd rail above, both over continuous tap strips, and one channel of
met2 tracks between them. Gate heads face the channel, supplies go straight to the rails, and a
net used in more than one channel climbs on a met3 spine. The summer's native input pair is
common-centroid (AABBBBAAAABBBBAA, equal drain columns) and the sampler's input pair
interdigitated (ABBA), each with field poly at both ends. Fingers up to 3 um wide are strapped
in li, as the kit's standard cells do. The mux devices on selp, seln, hi_on and lo_on and the
sampler's clocked tail are drawn in fingers of at most 3 um, because each poly finger reaches
its gate through one contact at one end. Every port is labelled on its metal in the top cell.

`signoff run signoff/dfe_unit.toml` checks the unit alone: DRC in the kit's KLayout deck and in
Magic, LVS by Magic and netgen, extraction with resistance, and the loop row on two extracted
units with the 40 fF wire between them, at trim codes 0, 32 and 63. The slice's benches take the
unit's capacitance-only extraction for their cost, so the loop row of `signoff/dq.toml` is
capacitance-only. With resistance the loop is over its row at tt and ss, and the configuration
ends SIGNOFF OPEN with that row in `signoff/pending`
(`doc/design-notes/dfe-loop-resistance.md` gives where the resistance sits and every attempt).
The plot (`make plots`) shows diffusion, poly, li, met1 (blue), met2 (magenta) and met3 (cyan).

| figure of the drawn unit | value | run |
|---|---|---|
| area | 4975 um2 (56.3 x 88.4 um) | `signoff run signoff/dfe_unit.toml`, CI run of commit abbdbbb |
| wiring capacitance and resistors, all nets | 490 fF, 6,567 resistors | same run |
| devices and ports matched by LVS | 92 devices (parallel fingers merged) and 21 ports | same run |
| DFE loop at tt, ss and ff, with resistance | 624.0, 736.9 and 513.9 ps | same run |
| DFE loop at tt, ss and ff, capacitance only | 419.7, 519.8 and 317.0 ps | blocks bench of the same run |
| DFE loop at ss before the short fingers, with resistance / capacitance only | 772.9 / 537.4 ps | `doc/design-notes/dfe-loop-resistance.md` |

The logic through OpenROAD
--------------------------

`flow/run.py` (`make flow`) runs `dq_logic` through the stock OpenROAD-flow-scripts in
`$FLOW_HOME` on sky130hd, from the SystemVerilog (read by Yosys's `read_slang`) to a routed
GDS in `build/flow`, and then times the routed database again for each corner in its own
OpenROAD session: setup at the slow corner (ss, 1.60 V, 100 C) and hold at the fast corner (ff,
1.95 V, -40 C), both with a 5 % derate, the 200 MHz word clock and the 100 MHz clock timed as
related clocks. In a run on commit 71c0bdd (`python3 flow/run.py`, four threads) it placed
7,783 cells in a core of 152,620 um2, with 0.325 ns of setup slack, 0.094 ns of hold slack and
no routing DRC, antenna or unrouted-net violation, in 10.6 CPU-minutes (4.4 minutes of wall
time). The paths from `word8` have 0.454 ns of hold slack at the fast corner, counted from the
`clk_word` port. Three paths of the logic needed a register stage to meet setup at the slow
corner (`doc/design-notes/flow.md`). The flow's own `make lvs` fails as installed, so the logic has no
LVS here. `flow/README.md` gives the constraints.

Set-up and use
--------------

Two commands do all set-up on a fresh machine and run the work:

```
make lane     # installs the Python packages, draws the DFE unit, runs the lane bench at tt (about 14 CPU-minutes)
make test     # installs the Python packages, lints and synthesises the logic, runs the tests
```

`make lane CORNER=ss` runs another corner, `make signoff` runs the whole sign-off, `make logic`
runs the logic bench, `make flow` runs the logic through the OpenROAD flow, `make layout` writes the DFE unit's GDS to `build/gds/dfe_unit.gds`,
`make loop` runs the two-unit DFE loop deck on the extracted unit, `make crossed` runs every
block's shortest bench at the crossed corners (`doc/crossed-corners.md`), `make sizing` writes
the gm/ID and delay tables to `build/sizing/`, and `make plots` and `make datasheet` redraw the
plots in `doc/plots/` and `doc/datasheet.md` from the folders of a whole sign-off run
(`RUN=build/signoff/dq UNIT_RUN=build/signoff/dfe_unit RUN_NAME="..."`).

Required tools: ngspice 45 and the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with the packages
in `requirements.txt` (cocotb and gdstk among them), Icarus Verilog, Verilator, Yosys with
`read_slang`, Magic and netgen (which `signoff` calls for DRC, LVS and extraction), OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout's Python module for the layout plot, and
`signoff`, the sign-off command installed on the machine
(`signoff help`). `signoff run signoff/dq.toml` judges every row of the specification and
`signoff run signoff/dfe_unit.toml` the drawn unit alone, and only the last line of each
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list `signoff/pending`, which CI prints. signoff's own `.spiceinit` turns on
HSPICE compatibility. `signoff/dq.toml` turns it off, because it made the block decks about
twice as slow and changed only the native summer devices' current, by 0.3 %
(`doc/design-notes/signoff-hsa-speed.md`).

How the slice trains
--------------------

The sequencer in `rtl/train.sv` runs six steps, each with a cycle budget and a time-out flag.
It trims each unit's offset by a binary search with the summer's cal gate, locks the PRBS
checker at an open setting, then scans V_LO down until zeros after five zeros fail and V_HI up
until ones after five ones fail, each with the other threshold held, and sets VREF half-way. For
W_PU and W_PD it keeps the code that gives the widest error-free range centred on that anchor,
counted on bits after a 1 and after a 0, with the other threshold held. A last VREF scan reports
the open range. The registers are in `doc/registers.md`.

The registers reset to the setup that trains (PRBS15, a window of 2048 words), so one write of
COMMAND bit 0 starts training. PRBS7 has one run of six 0s, straight after its run of seven 1s,
so its long-run levels set the anchor high and the high search clips at ff. Both cases are kept
in the logic bench as listed misses that name the checks they fail (`r4_train_ff_prbs7`,
`l10_second_zero_below_last_prbs7`), printed by the bench and not counted in its failures, as
is the ff slice of the calibrated driver (`r4_train_ff_calibrated`, above). The lane itself
still sends PRBS7, as the specification's rows ask. `make lane` prints each step as it starts
and ends, and the long deck's simulated time at each tenth of its run.

CI
--

`.ci/run` installs what it uses (Magic and netgen among the tools) and fails if OpenROAD or
the flow scripts are missing, runs `make test`, prints `signoff/pending`, draws the DFE unit
(`make layout`) and runs `signoff run` on every configuration in `signoff/`. It sizes its
parallel runs by `nproc`: with six cores or more the unit's configuration runs on two of them
beside the main one, and on a smaller machine the configurations run one after the other on
every core. It prints each bench's and fault's CPU time (`benches/cpu_report.py`) and, at the
end, the wall time and the CPU time of the whole run.

Four faults are planted in copies by `signoff run`, each aimed at a short bench: crossed
weight-mux selects must fail `weights_step_min` in the `weights` bench, a summer load resistor
with a mistyped length must fail `summer_gain_high_trim` in the `summer` bench, run classes
taken from the received bits must fail `logic_failures`, and a via1 left out where the seln
wires meet their track must fail the unit's LVS. The two circuit faults patch `spice/`, and
their build step draws the unit again from the patched schematic before the benches run.

The CI run of commit abbdbbb (clean clone, empty HOME, 8 cores) took 24.3 minutes of wall time
and 148 CPU-minutes in all, against 60 and 180. The same work cost 138 CPU-minutes in 23.4
minutes at commit 2bfb9e2, 182 CPU-minutes in 29.1 minutes at commit 1948628, which changed
only documents, with every bench 20 to 30 % dearer in CPU time than at abbdbbb, and 149
CPU-minutes in 23.8 minutes at commit edce461. CPU time on this
virtual machine grows with the host's load, so the budget holds with little margin (pending
`ci-cpu`). `signoff/dq.toml` ended SIGNOFF PASS and
`signoff/dfe_unit.toml` SIGNOFF OPEN, with only its loop row with resistance open. The lanes
at 1.6 Gb/s cost 14.5, 12.4 and 16.0 CPU-minutes, the 2.0 Gb/s lane 13.4, the offset bench 36.4 over
its 30 samples, the flow 12.8, the blocks bench 3.3 to 3.7 a corner and the unit's
configuration 18.5. In the CI run of commit f776148, before the lean deserialiser
(`doc/design-notes/deser-lean.md`) and the merged fingers of the extracted unit, a lane cost 23
to 31 CPU-minutes.

Layout of the project
---------------------

| folder | contents |
|---|---|
| `spice/` | one file per block, the parents `dfe_unit` and `dq_rx`, and behavioural views in `spice/behav/` |
| `layout/` | the DFE unit's layout script (`dfe_unit.py`) and the kit's layers and rule values it draws to (`kit.py`) |
| `benches/` | bench parts (the calibrated TX, channel, link, clock source, PRBS), block decks, `rx.py` (`blocks`, `weights`, `lane` and `lane2g`), the summer-headroom (`summer`), offset, sampler-noise and crossed-corner benches and the waveform measurements |
| `model/` | peak-distortion model, margins, BER estimate, budgets (`python3 -m model.budget`), behavioural receiver |
| `rtl/`, `tb/` | the logic, its cocotb bench on the model and the Icarus reset test |
| `flow/` | the logic through the stock OpenROAD flow on sky130hd, and its own timing of the routed logic |
| `sizing/` | gm/ID, fT and delay sweeps of the kit's devices |
| `signoff/` | `dq.toml`, `dfe_unit.toml`, the locked limits files, `pending`, fault patches |
| `tests/` | measurement, model and logic-tool tests, inputs in `tests/cases/` |
| `doc/` | the datasheet (`datasheet.md`, generated by `datasheet.py` from `datasheet.in.md`), design notes (`doc/design-notes/`), the design review table (`doc/design_review.rst`), crossed corners, registers, plots |

The sampler's port list ends in `nbias`, because its trim now sinks copies of the bias current
from one summer load so that the trim step follows the summer gain.
