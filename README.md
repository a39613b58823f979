hookback-dq
===========

hookback-dq is a DQ receiver slice in the style of GDDR for a memory controller's DRAM
interface. It receives 1.6 Gb/s single-ended pseudo-open-drain (POD) data on SKY130 with a 1.8 V
core and a 1.35 V VDDQ, so one unit interval (UI) is 625 ps. A quarter-rate one-tap decision
feedback equaliser (DFE) with separate pull-up and pull-down weights removes the first
post-cursor: the previous unit's decision selects VREF + W_PU or VREF - W_PD as the threshold of
the next unit's summer. The slice is hand-written SPICE on the kit's devices, and its benches are
plain ngspice decks driven by Python.

```
 bench TX (POD 60/40 ohm) -> TX pad 200f -> bond 1nH -> RLGC line (10 dB @0.8 GHz) -> bond 1nH
   -> PAD --+-- term: 60 ohm res_generic_po to VDDQ      CK/CKB 800 MHz -> ckbuf (CML->CMOS, duty-corrected)
            +-- pad: ESD pair, 200 fF                                   -> ckdiv: CK0 CK90 CK180 CK270 @400 MHz
            +-- D_RX -> 4 x dfe_unit { wmux -> summer -> sampler -> srlatch } -> deser 4:8 -> word[7:0] @200 MHz
   ladder (VDDQ string) -> V_REF, V_HI = VREF+W_PU, V_LO = VREF-W_PD  --> every wmux;  bias -> summers, ckbuf
```

Results
-------

The lane carries PRBS7 from the bench transmitter through the channel and the whole transistor
receiver at every corner, with VREF, W_PU and W_PD set from its own pulse responses. Figures are
from `signoff run signoff/dq.toml` on a clean clone of commit b729688 (the CI run of that
commit), schematic netlists of every block, 508 bits compared at each corner.

| row of the specification | limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 bit errors at 1.6 Gb/s | 0 | 0 | 0 | 0 |
| PRBS7 bits compared | at least 508 | 508 | 508 | 508 |
| eye height at the summer output after DFE, worst unit | at least 80 mV | 319 mV | 315 mV | 473 mV |
| pad crossing of a word's last bit to its capture | at most 6 UI | 3.41 UI | 3.44 UI | 3.24 UI |
| receiver energy, termination excluded (held at tt) | at most 12 pJ/bit | 4.46 pJ/bit | 3.89 pJ/bit | 5.04 pJ/bit |
| model eye against the transistors | at most 20 % | not built | not built | not built |

Beside the rows, the same runs print:

| figure | tt | ss | ff |
|---|---|---|---|
| VREF, W_PU, W_PD codes | 38, 8, 6 | 39, 6, 9 | 37, 8, 6 |
| first post-cursor p_PU[1] / p_PD[1] at D_RX | 120.5 / 123.9 mV | 87.8 / 128.9 mV | 127.7 / 129.9 mV |
| sampling edge's worst distance from its target | 16.9 ps | 24.4 ps | 10.5 ps |
| threshold-line disturbance at the sampling instants | 46.9 mV | 70.9 mV | 25.4 mV |
| trim step / range of a unit, input-referred at d | 2.09 / 63.6 mV | 2.79 / 85.7 mV | 0.63 / 20.0 mV |
| CPU time of the lane bench | 32 min | 27 min | 39 min |

The other rows of the specification (weights, trim, loop delay, training, offset residual, the
logic and its flow) have no bench yet. They stand in `signoff/pending` with the parts not built,
so `signoff run` ends SIGNOFF OPEN. The two-unit DFE loop deck (`make loop`, a run of
`python3 benches/loop.py --corner tt` on the DFE blocks as committed) gives loop_ps = 465 ps at
tt, worst of trim codes 0, 32 and 63; at ss the deck stops before giving a figure.

Every figure above is from the schematic (no block is drawn yet). A transient run proves only
its own count of bits, and ngspice's devices are noiseless in transient, so no bit error rate is
claimed. The channel is the project's own model, and no compliance with a standard is claimed.

Set-up and use
--------------

Two commands do all set-up on a fresh machine and run the work:

```
make lane     # installs the Python packages, then runs the lane bench at tt (about 32 CPU-minutes)
make test     # installs the Python packages, then runs the measurement tests
```

`make lane CORNER=ss` runs another corner, `make signoff` runs the whole sign-off, `make loop`
runs the two-unit DFE loop deck, `make sizing` writes the gm/ID and delay tables to
`build/sizing/`, and `make plots` redraws the channel and eye plots.

Required tools: ngspice 45 and the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with the packages
in `requirements.txt`, and `signoff`, the sign-off command installed on the machine
(`signoff help`). `signoff run signoff/dq.toml` judges every row of the specification, and only
its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list `signoff/pending`, which CI prints.

How the lane was built
----------------------

The lane was first closed on behavioural views of every block (`spice/behav/`), then the
blocks were swapped for transistors in groups and the lane rerun at tt after each: the clock
path (bias, ckbuf, ckdiv), then the termination, pad and deserialiser, then the four DFE units,
and last the ladder. Each step ended with no error in 508 bits. The runs, their figures and the
failures met on the way are in `doc/design-notes/`. CI (`.ci/run`) installs the Python packages,
runs `make test`, prints `signoff/pending`, runs `signoff run` on every configuration in
`signoff/` and prints each bench's CPU time. On a clean clone of commit b729688 it took 76
minutes of wall time and 135 CPU-minutes, the fault's rerun of the tt lane included. The lane's fault, crossed weight-mux selects
(`signoff/faults/crossed_selects.patch`), is planted in a copy by `signoff run` and must fail
`prbs7_errors_tt`. In that run it did, with 1 error in 508 bits and a worst eye of 41 mV.

Layout of the project
---------------------

| folder | contents |
|---|---|
| `spice/` | one file per block, the parents `dfe_unit` and `dq_rx`, and behavioural views in `spice/behav/` |
| `benches/` | bench parts (TX, channel, link, clock source, PRBS), block decks, the lane bench `rx.py` and its measurement code |
| `sizing/` | gm/ID, fT and delay sweeps of the kit's devices |
| `signoff/` | `dq.toml`, the locked `dq.limits.toml`, `pending`, fault patches |
| `tests/` | measurement tests, inputs in `tests/cases/` |
| `doc/` | design notes (`doc/design-notes/`), the design review table (`doc/design_review.rst`), plots |
