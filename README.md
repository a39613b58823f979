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

RESULTS_TABLE

Every figure above is from the schematic (no block is drawn yet). A transient run proves only
its own count of bits, and ngspice's devices are noiseless in transient, so no bit error rate is
claimed. The channel is the project's own model, and no compliance with a standard is claimed.

Set-up and use
--------------

Two commands do all set-up on a fresh machine and run the work:

```
make lane     # installs the Python packages, then runs the lane bench at tt (about 15 CPU-minutes)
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

Layout of the project
---------------------

| folder | contents |
|---|---|
| `spice/` | one file per block, the parents `dfe_unit` and `dq_rx`, and behavioural views in `spice/behav/` |
| `benches/` | bench parts (TX, channel, link, clock source, PRBS), block decks, the lane bench `rx.py` and its measurement code |
| `sizing/` | gm/ID, fT and delay sweeps of the kit's devices |
| `signoff/` | `dq.toml`, the locked `dq.limits.toml`, `pending`, fault patches |
| `tests/` | measurement tests, inputs in `tests/cases/` |
| `doc/` | datasheet, design notes, design review table, plots |
