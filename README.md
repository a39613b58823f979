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

Every figure below is from the schematic (no block is drawn yet) unless it says model, and
comes from `signoff run signoff/dq.toml` in the CI run of commit 648b7d9 on a clean clone, the
circuits and benches of the final commit (later commits changed only documents, the blocks
bench's handling of a loop deck that finds no step, and a fault patch). The lane rows come
from `benches/rx.py lane`, which measures the blocks at its corner, trains the RTL sequencer on
the model of that corner and then runs the whole transistor deck once with the sequencer's
codes, from the running state of the clock path and ladder. The block and model rows come from
`benches/rx.py blocks`, the offset row from `benches/offset.py` over 30 mismatch samples at tt,
and the logic rows from `tb/run_cases.py`.

| row of the specification | limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 bit errors at 1.6 Gb/s | 0 | 0 | 0 | 0 |
| PRBS7 bits compared | at least 508 | 508 | 508 | 508 |
| eye height at the summer output, worst unit | at least 80 mV | 474 mV | 352 mV | 544 mV |
| pad crossing of a word's last bit to its capture | at most 6 UI | 3.32 UI | 3.42 UI | 3.12 UI |
| receiver energy, termination excluded (held at tt) | at most 12 pJ/bit | 4.60 pJ/bit | 4.12 | 5.18 |
| model eye against the transistors | at most 20 % | 4.7 % | 3.6 % | 14.6 % |
| trim range, smaller side, worst unit | at least 40 mV | 67.1 mV | 74.0 mV | 59.4 mV |
| W_PU and W_PD at code 0 | at most 4 mV | 0.0 mV | 0.0 mV | 0.0 mV |
| W_PU and W_PD at code 15, smaller | at least 120 mV | 131.6 mV | 125.0 mV | 138.2 mV |
| smallest weight step | at least 6 mV | 8.77 mV | 8.34 mV | 9.21 mV |
| largest weight step | at most 10 mV | 8.77 mV | 8.34 mV | 9.21 mV |
| DFE loop, sampler clock to weight settled (schematic; the row is extracted) | at most 560 ps | 376 ps | 488 ps | 277 ps |
| trained weights against the optimum (model) | at most 2 codes | 1 | 1 | 0 |
| training time-outs (model) | 0 | 0 | 0 | 0 |
| asymmetric over single-weight timing margin (stretch, model) | at least 25 % | 31.2 % | 47.3 % | 135.5 % |
| offset after trim, worst of 30 samples (tt only) | at most 10 mV | 7.99 mV | | |
| logic bench failures (once) | 0 | 0 of 16 cases | | |
| logic bench cases (once) | at least 5 | 16 | | |
| flow slack and violations | | not built | | |
| PRBS7 at 2.0 Gb/s (stretch) | 0 errors | not built | | |

The stretch row's figure takes V_mid by the training rule over PRBS7, the lane's pattern. With
PRBS15, the pattern that training uses, the model gives 4.3 % at tt (`python3 -m model.report
--prbs 15 tests/cases/slice_tt.json`), so on that reading the row is not met. Beside the rows,
the same runs print these figures:

| figure | tt | ss | ff |
|---|---|---|---|
| trained VREF, W_PU, W_PD (model, PRBS15) | 41, 6, 7 | 40, 6, 9 | 41, 6, 7 |
| optimum VREF, W_PU, W_PD (model) | 40, 7, 6 | 39, 7, 8 | 40, 6, 7 |
| p_PU[1]/2 and p_PD[1]/2 (model, beside the optimum) | 58.8, 55.5 mV | 56.1, 69.5 mV | 62.8, 57.5 mV |
| p_PU[1] - p_PD[1] at D_RX | -9.9 mV | -46.9 mV | -10.5 mV |
| summer gain at the long-run low level, V_mid, long-run high level | 2.09, 2.04, 1.96 | 1.94, 1.88, 1.66 | 2.40, 2.17, 2.14 |
| trim step, input-referred | 2.15 mV | 2.38 mV | 1.93 mV |
| ckbuf duty at half clock swing, worst hop error | 50.07 %, 0.25 ps | 49.94 %, 0.91 ps | 50.15 %, 0.05 ps |
| clock jitter, ckbuf over every stage | 0.39 ps rms | 0.57 ps rms | 0.26 ps rms |
| input-referred noise of the summer and its load (model input) | 0.68 mV rms | 0.84 mV rms | 0.53 mV rms |
| threshold-line disturbance at the sampling instants, lane | 2.21 mV | 1.92 mV | 2.49 mV |
| sampling-phase error from the first compared bit, lane | 3.5 ps | 4.6 ps | 4.2 ps |
| lane CPU time (blocks, training and long deck) | 24.9 min | 22.4 min | 29.0 min |

The eye plot `doc/plots/lane_eye_tt.png` comes from an earlier `signoff sim signoff/dq.toml lane
--corner tt` run (codes 41/7/7, worst unit 489 mV), made before the summer's cal tie was
strengthened, and was not redrawn from the CI run. The training trace and the bathtub come from
`tests/cases/slice_tt.json` through `make plots`.

The offset residual is worst at the weight levels, 4.5 to 8.0 mV over the 30 samples. What is
left comes from the weight lines: the four units' mean draw holds V_LO a few millivolts above its
tap, so bits after a 0 trip up to 7.3 mV above bits after a 1, which the trim with `cal_en`
cannot see (`doc/design-notes/offset-cal-tie.md`). The threshold-line disturbance is over its
2 mV budget at tt and ff. Every item not met or not built stands in `signoff/pending`, so
`signoff run` ends SIGNOFF OPEN. A transient run proves only its own count of bits, and
ngspice's devices are noiseless in transient, so no bit error rate is claimed from the
transistors. The model's BER estimate states the noise and jitter that it assumes. The channel
is the project's own model, and no compliance with a standard is claimed.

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
common-centroid (AABBBBAA, equal drain columns) and the sampler's input pair interdigitated
(ABBA), each with field poly at both ends. Fingers up to 3 um wide are strapped in li, as the
kit's standard cells do. Every port is labelled on its metal in the top cell.

`signoff run signoff/dfe_unit.toml` checks the unit alone: DRC in the kit's KLayout deck and in
Magic, LVS by Magic and netgen, extraction (capacitance only), and the loop row on two extracted
units with the 40 fF wire between them. The plot shows diffusion, poly, li, met1 (blue), met2
(magenta) and met3 (cyan).

| figure of the drawn unit | value | run |
|---|---|---|
| area | @@area@@ um2 | `signoff run signoff/dfe_unit.toml`, CI |
| wiring capacitance, all nets | @@wiring@@ fF | same run |
| devices and ports matched by LVS | @@lvs@@ | same run |
| DFE loop at tt, ss and ff (extracted) | @@loop@@ ps | same run |

Extracted against schematic, for the figures that the wiring moves (schematic: the CI run of
commit 648b7d9, with the first-cut loop sizes; extracted: this CI run, with the sizes of
`doc/design-notes/dfe-loop-extracted.md`):

| figure | schematic tt / ss / ff | extracted tt / ss / ff |
|---|---|---|
| DFE loop | 376 / 488 / 277 ps | @@loop_blocks@@ ps |
| worst eye at the summer output | 474 / 352 / 544 mV | @@eye@@ mV |
| receiver energy | 4.60 / 4.12 / 5.18 pJ/bit | @@energy@@ pJ/bit |

Set-up and use
--------------

Two commands do all set-up on a fresh machine and run the work:

```
make lane     # installs the Python packages, draws the DFE unit, runs the lane bench at tt (about 25 CPU-minutes)
make test     # installs the Python packages, lints and synthesises the logic, runs the tests
```

`make lane CORNER=ss` runs another corner, `make signoff` runs the whole sign-off, `make logic`
runs the logic bench, `make layout` writes the DFE unit's GDS to `build/gds/dfe_unit.gds`,
`make loop` runs the two-unit DFE loop deck on the extracted unit, `make crossed` runs every
block's shortest bench at the crossed corners (`doc/crossed-corners.md`), `make sizing` writes
the gm/ID and delay tables to `build/sizing/`, and `make plots` redraws the plots in
`doc/plots/`.

Required tools: ngspice 45 and the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with the packages
in `requirements.txt` (cocotb and gdstk among them), Icarus Verilog, Verilator, Yosys with
`read_slang`, Magic and netgen (which `signoff` calls for DRC, LVS and extraction), KLayout's
Python module for the layout plot, and `signoff`, the sign-off command installed on the machine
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

Training must run on PRBS15 (CONTROL bit 0). PRBS7 has one run of six 0s, straight after its
run of seven 1s, so its long-run levels set the anchor high and the high search clips at ff.
Both cases are kept in the logic bench as listed misses (`r4_train_ff_prbs7`,
`l10_second_zero_below_last_prbs7`), printed by the bench and not counted in its failures. The
lane itself still sends PRBS7, as the specification's rows ask.

CI
--

`.ci/run` installs what it uses, runs `make test`, prints `signoff/pending`, runs `signoff run`
on every configuration in `signoff/`, and prints the wall time and each bench's and fault's CPU
time (`benches/cpu_report.py`). Three faults are planted in copies by `signoff run`, each aimed
at a short bench: crossed weight-mux selects must fail `w_step_min` in the blocks bench, a
summer pair device left at an old size must fail `train_timeouts` through the model, and run
classes taken from the received bits must fail `logic_failures`.

The CI run of commit 648b7d9 took 41.7 minutes of wall time (29 for the main run, 12 for the
faults) and 154 CPU-minutes. It ended SIGNOFF FAIL on its faults check. The logic fault was
caught (8 failed cases). The two circuit faults were not counted, because the blocks bench
stopped on them: the loop deck finds no settled step with the selects crossed, and the model
refuses a weight table that falls. The bench now prints its block figures in both cases and
leaves the loop and model rows without a figure, so those rows fail. The summer pair fault
still stops the bench at ss, where the offset lies beyond the trim deck's +-250 mV sweep, so it
stands in `signoff/pending`. At tt and ff it gave `train_timeouts` 1 and `train_w_error` 7 codes.

Layout of the project
---------------------

| folder | contents |
|---|---|
| `spice/` | one file per block, the parents `dfe_unit` and `dq_rx`, and behavioural views in `spice/behav/` |
| `layout/` | the DFE unit's layout script (`dfe_unit.py`) and the kit's layers and rule values it draws to (`kit.py`) |
| `benches/` | bench parts (TX, channel, link, clock source, PRBS), block decks, `rx.py` (`blocks` and `lane`), the offset and crossed-corner benches and the waveform measurements |
| `model/` | peak-distortion model, margins, BER estimate, budgets (`python3 -m model.budget`), behavioural receiver |
| `rtl/`, `tb/` | the logic, its cocotb bench on the model and the Icarus reset test |
| `sizing/` | gm/ID, fT and delay sweeps of the kit's devices |
| `signoff/` | `dq.toml`, `dfe_unit.toml`, the locked limits files, `pending`, fault patches |
| `tests/` | measurement, model and logic-tool tests, inputs in `tests/cases/` |
| `doc/` | design notes (`doc/design-notes/`), the design review table (`doc/design_review.rst`), crossed corners, registers, plots |

The sampler's port list ends in `nbias`, because its trim now sinks copies of the bias current
from one summer load so that the trim step follows the summer gain.
