hookback-dq datasheet
=====================

hookback-dq is the receive slice of one DQ pin for a memory controller's DRAM interface in
SKY130. It receives 1.6 Gb/s single-ended pseudo-open-drain (POD) data against a 1.35 V VDDQ,
terminated to VDDQ on the die, and hands the controller 8-bit words at 200 MHz. A quarter-rate
one-tap decision feedback equaliser (DFE) cancels the first post-cursor with separate pull-up and
pull-down weights, so a channel whose rising and falling edges differ keeps both halves of its
eye. The slice trains itself from PRBS data: its logic trims each sampler's offset, centres VREF
between the long-run levels and sets both weights, with no register written by the controller
beyond the start bit.

The figures in this datasheet come from the CI run of commit abbdbbb (clean clone, empty HOME), unless a row names another run. Each is
marked by its source: *extracted* (the drawn DFE unit's extracted netlist in all four units,
every other block from its schematic), *schematic* (blocks from their schematics alone) or
*model* (the peak-distortion model in `model/`, fed with the pulse responses and block figures
that the same run measured). A transient run proves only its own count of bits, and the
simulator's devices are noiseless in transient, so every bit error rate here is a model estimate
that states the noise and jitter it assumes. The channel is the project's own model, and no
compliance with a memory standard is claimed.

Block diagram
-------------

```
 PAD --+-- term: 60 ohm to VDDQ
       +-- pad: ESD pair
       +-- D_RX -> 4 x dfe_unit { wmux -> summer -> sampler -> SR latch } -> deser 4:8 -> word[7:0] @ 200 MHz
 CK/CKB 800 MHz -> ckbuf (CML to CMOS, duty corrected) -> ckdiv: CK0 CK90 CK180 CK270 @ 400 MHz
 ladder (VDDQ string, 7-bit taps) -> V_REF, V_HI = VREF + W_PU, V_LO = VREF - W_PD -> every wmux
 bias -> summers, samplers, ckbuf
 logic @ 100 MHz: word 2:1, PRBS7/15 checker, registers, training sequencer -> taps, trims, cal_en
```

The unit that samples bit n takes V_HI as its threshold when bit n-1 was a 1 and V_LO when it was
a 0, so the previous unit's latch drives the next unit's weight mux within one UI (625 ps). This
loop sets the DFE's speed and is the reason the DFE unit is the one block drawn.

Ports
-----

| port | direction | domain | description |
|---|---|---|---|
| `pad` | in | VDDQ | DQ pin, terminated on the die |
| `ckp`, `ckn` | in | | 800 MHz forwarded clock, differential, 1.1 V common mode, placed by the controller against the data (see the clock phase below) |
| `word[7:0]` | out | 1.8 V, `clk_word` | received bits, bit 0 the earliest |
| `clk_word` | out | 1.8 V | 200 MHz word clock |
| `clk100` | out | 1.8 V | 100 MHz clock for the logic, rising edges aligned with `clk_word` |
| `a_ref[6:0]`, `a_hi[6:0]`, `a_lo[6:0]` | in | 1.8 V | ladder tap addresses of V_REF, V_HI and V_LO, from the logic |
| `trim0[5:0]` .. `trim3[5:0]` | in | 1.8 V | sampler trim of each unit, from the logic |
| `cal` | in | 1.8 V | ties each summer's data input to the V_REF line for the trim search |
| `vdd`, `vss` | supply | | 1.8 V core |
| `vddq`, `vddq_ref` | supply | | VDDQ for the termination and the ladder |

The logic's ports and its register map are in `doc/registers.md`. The registers reset to the
setup that trains (PRBS15, a 2048-word window), so the controller writes one start bit (0x0001
to COMMAND, address 0x01) and reads STATUS until the sequencer reports done. The trained codes,
the open VREF range of the self-test and a time-out flag for each training step are then
readable, and every code can be written by hand instead.

Operating conditions
--------------------

| corner | devices | VDD | VDDQ | temperature | resistors and capacitors |
|---|---|---|---|---|---|
| tt | typical | 1.80 V | 1.350 V | 27 C | typical |
| ss | slow | 1.71 V | 1.2825 V | 105 C | high |
| ff | fast | 1.89 V | 1.4175 V | -40 C | low |

Data rate 1.6 Gb/s (UI 625 ps), PRBS7 on the lane and PRBS15 for training. The channel model
loses 10 dB at 0.8 GHz between two 1 nH bond wires, driven by a POD transmitter of 60 ohm pull-up
and 40 ohm pull-down (`doc/plots/channel_loss.png`).

The slice does not centre its sampling phase. The forwarded clock's path through `ckbuf` and
`ckdiv` decides when the samplers fire, so the controller must place `ckp` and `ckn` so that
the samplers fire at the centre of the data eye, as read levelling does. The lanes do this at
each corner: they time the data launch so that each sampler's clock edge falls at the model's
optimum sampling instant at the pad plus the summer's delay. The table gives where each
crossing of the forwarded clock then lay, from the lanes' printed `launch_delay_ps` and
`sampling_phase_ps`, the blocks bench's `channel_delay_ps` (the pad's mid-level crossing of a
long-run step after its launch) and the bench source's crossings, every 625 ps from 31.25 ps,
all from the CI run of commit 6b1ff68. A clock edge-aligned with the data at the pad, as a DDR
read strobe arrives, would lie 0 ps after the step's crossing, and a clock in the middle of the
bit 312 ps after it.

| figure | tt | ss | ff |
|---|---|---|---|
| forwarded clock's crossing after the pad's mid-level crossing of a data step | 404 ps | 320 ps | 493 ps |
| the same after the model's optimum sampling instant at the pad | 308 ps | 214 ps | 382 ps |
| optimum sampling instant after the pad's mid-level crossing | 96 ps | 106 ps | 112 ps |

No lane has been run with one clock phase held over the three corners, so no margin is given
for a fixed phase.

Results
-------

| figure | source | limit | tt | ss | ff |
|---|---|---|---|---|---|
| PRBS7 bit errors | extracted | 0 | 0 | 0 | 0 |
| PRBS7 bits compared | extracted | at least 508 | 508 | 508 | 508 |
| eye height at the summer output, worst unit | extracted | at least 80 mV | 488 mV | 443 mV | 486 mV |
| latency, pad crossing of a word's last bit to its capture | extracted | at most 6 UI | 3.18 UI | 3.34 UI | 3.09 UI |
| receiver energy, termination excluded | extracted | at most 12 pJ/bit (tt) | 5.21 pJ/bit | 4.66 pJ/bit | 5.83 pJ/bit |
| model eye against the transistors | model and extracted | at most 20 % | 3.7 % | 2.6 % | 16.3 % |
| DFE loop, sampler clock to weight settled, worst trim code | extracted, capacitance only | at most 560 ps | 420 ps | 520 ps | 317 ps |
| the same on the drawn unit alone, not met at tt and ss | extracted with resistance | at most 560 ps | 624 ps | 737 ps | 514 ps |
| trim range, smaller side, worst unit | extracted | at least 40 mV | 65.9 mV | 73.1 mV | 57.7 mV |
| weight at code 0 | extracted | at most 4 mV | 0.0 mV | 0.0 mV | 0.0 mV |
| weight at code 15, smaller of W_PU and W_PD | extracted | at least 120 mV | 131.6 mV | 125.0 mV | 138.2 mV |
| weight step, smallest and largest | extracted | 6 to 10 mV | 8.77 to 8.77 mV | 8.34 to 8.34 mV | 9.21 to 9.21 mV |
| trained weights against the optimum | model | at most 2 codes | 0 | 0 | 0 |
| training time-outs | model | 0 | 0 | 0 | 0 |
| timing margin at 1e-12, best weight pair over best single weight, both at the trained VREF (stretch, not met) | model | at least 25 % | 4.2 % | 0.8 % | 6.0 % |
| summer gain above the long-run high level, trim at +-40 mV | extracted | at least 1.5 | 1.87 | 1.51 | 2.10 |
| summer pair's Vds - Vdsat 30 mV higher, trim at +-40 mV | extracted | at least 0 mV | 108 mV | 8.4 mV | 203 mV |
| bench driver pull-up and pull-down at 0.7 VDDQ | schematic | 60 and 40 ohm +-5 % | 60.0, 40.0 ohm | 60.0, 40.0 ohm | 59.9, 40.0 ohm |
| bench driver rise and fall, 20 to 80 % into 60 ohm | schematic | 120 and 80 ps +-10 % | 120, 80 ps | 120, 80 ps | 120, 80 ps |

The weight rows are read on the ladder and weight mux at the summer's input, which the lane
runs with the drawn unit. The offset after trim is judged at tt over 30 mismatch samples
(extracted): 3.1 to 7.5 mV, 0 of the
30 samples over the 10 mV limit. The logic bench ran
25 cases with 0 failures.

### Latency and power

| figure | source | tt | ss | ff |
|---|---|---|---|---|
| latency in time | extracted | 1.99 ns | 2.09 ns | 1.93 ns |
| receiver power at 1.6 Gb/s, termination excluded | extracted | 8.3 mW | 7.5 mW | 9.3 mW |
| sampling-phase error from the first compared bit | extracted | 11.2 ps | 16.2 ps | 12.1 ps |
| threshold-line disturbance at the sampling instants | extracted | 3.44 mV | 3.83 mV | 4.36 mV |

Latency is counted from the pad's crossing of a word's last bit to the rising edge of
`clk_word` that captures the word. The logic adds its own two 100 MHz stages (word pairing and
the checker) behind that edge.

### Margins (model)

The model judges the slice at the sampler, where the summer's pole and its delay have already
acted on the data, and states the noise and jitter it assumes: the input-referred noise of the
summer with the sampler as its load and, in quadrature, the sampler's own noise over its
integration time, and the clock path's jitter, all measured by the same run. VREF sits where
the sequencer trains it, at the midpoint of the two long-run levels of PRBS15 that the
training's anchor step finds, rounded as the sequencer rounds it. The optimum weights centre the worst-case sub-eyes at
D_RX (the pad), as the training row takes them. Every eye below names its node.

| figure | tt | ss | ff |
|---|---|---|---|
| VREF at the trained anchor, optimum W_PU, W_PD (codes) | 41, 7, 7 | 36, 8, 9 | 45, 6, 6 |
| trained VREF, W_PU, W_PD (codes, PRBS15) | 41, 7, 7 | 36, 8, 9 | 45, 6, 6 |
| first post-cursor p_PU[1], p_PD[1] at D_RX | 130.7, 123.8 mV | 129.0, 140.9 mV | 115.4, 104.0 mV |
| worst DFE eye at D_RX after a 1, after a 0 | 151, 152 mV | 176, 172 mV | 133, 140 mV |
| worst DFE eye at the sampler after a 1, after a 0, input-referred | 141, 142 mV | 152, 148 mV | 125, 132 mV |
| voltage margin at the sampler, weight pair and best single weight | 141, 128 mV | 148, 141 mV | 125, 119 mV |
| timing margin at 1e-12, optimum codes | 276 ps | 286 ps | 278 ps |
| timing margin at 1e-12, widest pair and best single weight | 289, 277 ps | 289, 287 ps | 297, 280 ps |
| the same with VREF free for each | 289, 289 ps | 289, 287 ps | 297, 297 ps |
| pair over single weight, trained VREF and VREF free | 4.2, 0.0 % | 0.8, 0.8 % | 6.0, 0.0 % |
| log10 BER estimate at the sampling phase | -2169 | -2040 | -3015 |
| noise assumed (rms, input-referred) | 0.60 mV | 0.74 mV | 0.49 mV |
| jitter assumed (rms) | 0.55 ps | 0.80 ps | 0.36 ps |

The weights and VREF share one ladder step, so a weight pair is a single weight with VREF moved
to within one tap. With VREF free the pair gains only that tap's parity, and at the trained
VREF the gain mostly measures how far the anchor sits from the single weight's own best VREF
(`doc/design-notes/asym-margin-anchor.md`). The BER estimate is Gaussian in both noise and
jitter and far below any count a simulation could confirm, so it only shows that the margin is
set by intersymbol interference and offset, not by noise.

### Trim and weights

Each unit's sampler has a 6-bit trim that steers copies of the bias current into one side of
its latch. The sequencer finds each unit's code by a binary search with the summer's data input
tied to the V_REF line (`cal`), so that the trim also takes up what the weight lines and the
sampler's kick on the data gate add.

| unit | trim step tt (mV) | ss | ff | trained code tt | ss | ff |
|---|---|---|---|---|---|---|
| 0 | 2.09 | 2.34 | 1.85 | 34 | 35 | 34 |
| 1 | 2.09 | 2.34 | 1.85 | 34 | 35 | 34 |
| 2 | 2.09 | 2.34 | 1.85 | 34 | 35 | 34 |
| 3 | 2.09 | 2.34 | 1.85 | 34 | 35 | 34 |

Weights in mV against the code (the ladder from its schematic, the weight mux
in the extracted unit, read at the summer's input):

| code | W_PU tt | W_PD tt | W_PU ss | W_PD ss | W_PU ff | W_PD ff |
|---|---|---|---|---|---|---|
| 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| 1 | 8.8 | 8.8 | 8.3 | 8.3 | 9.2 | 9.2 |
| 2 | 17.5 | 17.5 | 16.7 | 16.7 | 18.4 | 18.4 |
| 3 | 26.3 | 26.3 | 25.0 | 25.0 | 27.6 | 27.6 |
| 4 | 35.1 | 35.1 | 33.3 | 33.3 | 36.9 | 36.9 |
| 5 | 43.9 | 43.9 | 41.7 | 41.7 | 46.1 | 46.1 |
| 6 | 52.6 | 52.6 | 50.0 | 50.0 | 55.3 | 55.3 |
| 7 | 61.4 | 61.4 | 58.4 | 58.4 | 64.5 | 64.5 |
| 8 | 70.2 | 70.2 | 66.7 | 66.7 | 73.7 | 73.7 |
| 9 | 79.0 | 79.0 | 75.0 | 75.0 | 82.9 | 82.9 |
| 10 | 87.7 | 87.7 | 83.4 | 83.4 | 92.1 | 92.1 |
| 11 | 96.5 | 96.5 | 91.7 | 91.7 | 101.3 | 101.3 |
| 12 | 105.3 | 105.3 | 100.0 | 100.0 | 110.6 | 110.6 |
| 13 | 114.1 | 114.1 | 108.4 | 108.4 | 119.8 | 119.8 |
| 14 | 122.8 | 122.8 | 116.7 | 116.7 | 129.0 | 129.0 |
| 15 | 131.6 | 131.6 | 125.0 | 125.0 | 138.2 | 138.2 |

### Training

The sequencer trains on PRBS15 in 362,499 cycles of the 100 MHz clock at
tt (418,279 at ss and 323,588 at ff), trained on the
model of each corner (model). Its steps are the trim search, the PRBS lock, the long-run anchors
for VREF, W_PU and W_PD on their own classes of bits, and a final VREF scan whose open range is
the self-test (codes 32 to 50
at tt).

### Area

The DFE unit is drawn in 4975 um2 with 490 fF of wiring on
its nets (extracted), so the four units take 19,900 um2. The logic,
placed and routed by the stock OpenROAD flow on sky130hd, has 7,771 cells in a core of
152,620 um2, with 0.330 ns of setup slack at the slow corner,
0.091 ns of hold slack at the fast corner (both with a 5 % derate) and
0 routing, antenna and unrouted-net violations. The flow's own LVS (`make lvs`) fails as
installed and was not run on the logic. The other analog blocks are not drawn, so the slice's
total area is not given.

### 2.0 Gb/s (stretch)

At 2.0 Gb/s and tt, with a 1 GHz forwarded clock, the same slice and the same training on the
model of that rate, the lane (two decks side by side over one PRBS7 sequence) compared 508 PRBS7 bits with
0 errors (extracted), a worst eye of 327 mV and
4.64 pJ/bit.

Plots
-----

| plot | source |
|---|---|
| ![channel loss](plots/channel_loss.png) | channel model (`make channel`) |
| ![eye tt](plots/lane_eye_tt.png) ![eye ss](plots/lane_eye_ss.png) ![eye ff](plots/lane_eye_ff.png) | summer-output eyes of the lane at tt, ss and ff, extracted |
| ![bathtub](plots/bathtub_tt.png) | model bathtub at the sampler at tt from the same run's slice, VREF at the trained anchor |
| ![training trace](plots/training_trace_tt.png) | the sequencer's codes over the training at tt, model |
| ![layout](plots/dfe_unit_layout.png) | the DFE unit's layout |

Each plot's title names its corner and source. They are redrawn by `make plots` from a run's
folders.

What is not claimed
-------------------

The stretch row for the timing margin is not claimed. Its figure comes from the model at the
VREF that the sequencer trains to and stands in `signoff/pending` with the analysis of its
design note. The offset after trim meets its limit with little room: its worst sample is
7.48 mV against 10 mV. The termination moves outside 60 ohm +-15 % at ss and ff,
the pad's ESD capacitance outside 200 fF +-10 %, and the threshold lines' disturbance is above
the 2 mV budget of the plan at every corner. The crossed corners (slow and cold, fast and hot at
low supply, passives against devices) were run outside CI and are recorded in
`doc/crossed-corners.md`, with their misses. No block other than the DFE unit is drawn, so
their figures are schematic. Every item still open is listed in `signoff/pending` with its
figure.

This file is generated by `doc/datasheet.py` from `doc/datasheet.in.md` and the folders of one
sign-off run.
