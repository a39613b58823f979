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

Every figure below comes from the CI run of commit 50fe1e1 on a clean clone (`bash .ci/run`,
empty HOME), with the drawn DFE unit extracted in all four units and every other block from its
schematic, unless it says model. The lane rows come from `benches/rx.py lane`, which measures
the blocks at its corner, trains the RTL sequencer on the model of that corner and then runs the
whole transistor deck once with the sequencer's codes, from the running state of the clock path
and ladder. The block and model rows come from `benches/rx.py blocks`, the offset row from
`benches/offset.py` over 30 mismatch samples at tt, and the logic rows from `tb/run_cases.py`.

| row of the specification | limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 bit errors at 1.6 Gb/s | 0 | 0 | 0 | 0 |
| PRBS7 bits compared | at least 508 | 508 | 508 | 508 |
| eye height at the summer output, worst unit | at least 80 mV | 461 mV | 337 mV | 540 mV |
| pad crossing of a word's last bit to its capture | at most 6 UI | 3.33 UI | 3.47 UI | 3.14 UI |
| receiver energy, termination excluded (held at tt) | at most 12 pJ/bit | 5.30 pJ/bit | 4.76 | 5.93 |
| model eye against the transistors | at most 20 % | 3.5 % | 4.9 % | 14.9 % |
| trim range, smaller side, worst unit | at least 40 mV | 66.5 mV | 73.9 mV | 59.5 mV |
| W_PU and W_PD at code 0 | at most 4 mV | 0.0 mV | 0.0 mV | 0.0 mV |
| W_PU and W_PD at code 15, smaller | at least 120 mV | 131.6 mV | 125.0 mV | 138.2 mV |
| smallest weight step | at least 6 mV | 8.77 mV | 8.34 mV | 9.21 mV |
| largest weight step | at most 10 mV | 8.77 mV | 8.34 mV | 9.21 mV |
| DFE loop, sampler clock to weight settled, worst trim code | at most 560 ps | 428 ps | 543 ps | 318 ps |
| trained weights against the optimum (model) | at most 2 codes | 1 | 1 | 0 |
| training time-outs (model) | 0 | 0 | 0 | 0 |
| asymmetric over single-weight timing margin (stretch, model) | at least 25 % | 32.1 % | 51.3 % | 138.4 % |
| offset after trim, worst of 30 samples (tt only) | at most 10 mV | 15.3 mV, missed | | |
| logic bench failures (once) | 0 | 0 of 16 cases | | |
| logic bench cases (once) | at least 5 | 16 | | |
| flow slack and violations | | not built | | |
| PRBS7 at 2.0 Gb/s (stretch) | 0 errors | not built | | |

The stretch row's figure takes V_mid by the training rule over PRBS7, the lane's pattern. With
PRBS15, the pattern that training uses, the model gave 4.3 % at tt on the earlier schematic
slice (`python3 -m model.report --prbs 15 tests/cases/slice_tt.json`), so on that reading the
row is not met. Beside the rows, the same runs print these figures:

| figure | tt | ss | ff |
|---|---|---|---|
| trained VREF, W_PU, W_PD (model, PRBS15) | 41, 6, 7 | 40, 6, 9 | 41, 6, 7 |
| p_PU[1]/2 and p_PD[1]/2 (model, beside the optimum) | 59.2, 55.9 mV | 56.6, 69.9 mV | 63.2, 57.8 mV |
| summer gain at the long-run low level, V_mid, long-run high level | 2.09, 2.04, 1.96 | 1.94, 1.89, 1.66 | 2.41, 2.16, 2.13 |
| ckbuf duty at half clock swing, worst hop error | 50.07 %, 0.25 ps | 49.94 %, 0.91 ps | 50.15 %, 0.05 ps |
| clock jitter, ckbuf over every stage | 0.39 ps rms | 0.57 ps rms | 0.26 ps rms |
| input-referred noise of the summer and its load (model input) | 0.54 mV rms | 0.67 mV rms | 0.42 mV rms |
| threshold-line disturbance at the sampling instants, lane | 3.74 mV | 3.71 mV | 4.26 mV |
| sampling-phase error from the first compared bit, lane | 12.7 ps | 16.6 ps | 13.5 ps |
| lane CPU time (blocks, training and long deck) | 37.1 min | 35.9 min | 40.9 min |
| blocks bench CPU time | 12.9 min | 15.2 min | 13.8 min |

The eye plot `doc/plots/lane_eye_tt.png` comes from an earlier schematic `signoff sim
signoff/dq.toml lane --corner tt` run (codes 41/7/7, worst unit 489 mV) and was not redrawn
from this run. The training trace and the bathtub come from `tests/cases/slice_tt.json`
(schematic, first-cut sizes) through `make plots`.

The offset row is met on the schematic (4.5 to 8.0 mV over the 30 samples with the first-cut
sizes) and missed on the drawn unit: 6.3 to 15.3 mV, 10 samples over 10 mV. With no mismatch
at all the extracted unit already sits 9.6 mV off at the long-run low level, where the trim
found with `cal_en` cannot reach (`doc/design-notes/offset-extracted.md`). The threshold-line
disturbance is over its 2 mV budget at every corner. Every item not met or not built stands in `signoff/pending`, so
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
units with the 40 fF wire between them. The plot (the GDS of commit 50fe1e1, `make plots`) shows diffusion, poly, li, met1 (blue), met2
(magenta) and met3 (cyan).

| figure of the drawn unit | value | run |
|---|---|---|
| area | 4825 um2 (49.8 x 96.9 um) | `signoff run signoff/dfe_unit.toml`, CI run of commit 50fe1e1 |
| wiring capacitance, all nets | 511 fF | same run |
| devices and ports matched by LVS | 92 devices (parallel fingers merged) and 21 ports | same run |
| DFE loop at tt, ss and ff (extracted) | 428.9, 542.9 and 318.7 ps | same run |

Extracted against schematic, for the figures that the wiring moves (schematic: the CI run of
commit 648b7d9, with the first-cut loop sizes; extracted: the CI run of commit 50fe1e1, with the sizes of
`doc/design-notes/dfe-loop-extracted.md`):

| figure | schematic tt / ss / ff | extracted tt / ss / ff |
|---|---|---|
| DFE loop | 376 / 488 / 277 ps | 428 / 543 / 318 ps |
| worst eye at the summer output | 474 / 352 / 544 mV | 461 / 337 / 540 mV |
| receiver energy | 4.60 / 4.12 / 5.18 pJ/bit | 5.30 / 4.76 / 5.93 pJ/bit |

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

`.ci/run` installs what it uses (Magic and netgen among the tools), runs `make test`, prints
`signoff/pending`, draws the DFE unit (`make layout`), runs `signoff run` on every configuration
in `signoff/` (`dfe_unit.toml` first, it is short) and prints the wall time and each bench's and
fault's CPU time (`benches/cpu_report.py`). The loop bench prints no CPU time of its own, so the
report lists its runs as "no figure". Four faults are planted in copies by `signoff run`, each
aimed at a short check: crossed weight-mux selects must fail `w_step_min` in the blocks bench, a
summer load resistor left at an old length must fail `train_timeouts` through the model, run
classes taken from the received bits must fail `logic_failures`, and a via1 left out where the
seln wires meet their track must fail the unit's LVS. The two circuit faults patch `spice/`,
and their build step draws the unit again from the patched schematic before the benches run.

The CI run of commit 50fe1e1 (clean clone, empty HOME) took 58.2 minutes of wall time: 2.5 for
the unit's configuration (SIGNOFF PASS), 46 for the main run of `dq.toml` and 9 for its
faults, 278 CPU-minutes in all. Two ngspice runs of another job shared the machine for the
first half of the main run. It ended SIGNOFF FAIL: the selects and logic faults were caught, and
the summer load fault stopped the blocks bench in its trim deck at every corner, so it gave no
`train_timeouts` figure. That fault now stands in `signoff/pending`, so the next CI run is expected to end SIGNOFF OPEN;
it has not been run with that row. The lane on the extracted unit costs
36 to 41 CPU-minutes a corner and the offset bench 89 CPU-minutes, so the 60 minute limit has
little room left.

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
