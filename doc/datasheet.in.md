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

The figures in this datasheet come from the {{run}}, unless a row names another run. Each is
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
| PRBS7 bit errors | extracted | 0 | {{lane.tt.prbs7_errors:.0f}} | {{lane.ss.prbs7_errors:.0f}} | {{lane.ff.prbs7_errors:.0f}} |
| PRBS7 bits compared | extracted | at least 508 | {{lane.tt.prbs7_bits:.0f}} | {{lane.ss.prbs7_bits:.0f}} | {{lane.ff.prbs7_bits:.0f}} |
| eye height at the summer output, worst unit | extracted | at least 80 mV | {{lane.tt.eye_mv:.0f}} mV | {{lane.ss.eye_mv:.0f}} mV | {{lane.ff.eye_mv:.0f}} mV |
| latency, pad crossing of a word's last bit to its capture | extracted | at most 6 UI | {{lane.tt.latency_ui:.2f}} UI | {{lane.ss.latency_ui:.2f}} UI | {{lane.ff.latency_ui:.2f}} UI |
| receiver energy, termination excluded | extracted | at most 12 pJ/bit (tt) | {{lane.tt.energy_pj_per_bit:.2f}} pJ/bit | {{lane.ss.energy_pj_per_bit:.2f}} pJ/bit | {{lane.ff.energy_pj_per_bit:.2f}} pJ/bit |
| model eye against the transistors | model and extracted | at most 20 % | {{lane.tt.model_eye_error_pct:.1f}} % | {{lane.ss.model_eye_error_pct:.1f}} % | {{lane.ff.model_eye_error_pct:.1f}} % |
| DFE loop, sampler clock to weight settled, worst trim code | extracted, capacitance only | at most 560 ps | {{blocks.tt.loop_ps:.0f}} ps | {{blocks.ss.loop_ps:.0f}} ps | {{blocks.ff.loop_ps:.0f}} ps |
| the same on the drawn unit alone, not met at tt and ss | extracted with resistance | at most 560 ps | {{unitloop.tt.loop_ps:.0f}} ps | {{unitloop.ss.loop_ps:.0f}} ps | {{unitloop.ff.loop_ps:.0f}} ps |
| trim range, smaller side, worst unit | extracted | at least 40 mV | {{blocks.tt.trim_range_mv:.1f}} mV | {{blocks.ss.trim_range_mv:.1f}} mV | {{blocks.ff.trim_range_mv:.1f}} mV |
| weight at code 0 | extracted | at most 4 mV | {{blocks.tt.w_zero_mv:.1f}} mV | {{blocks.ss.w_zero_mv:.1f}} mV | {{blocks.ff.w_zero_mv:.1f}} mV |
| weight at code 15, smaller of W_PU and W_PD | extracted | at least 120 mV | {{blocks.tt.w_full_mv:.1f}} mV | {{blocks.ss.w_full_mv:.1f}} mV | {{blocks.ff.w_full_mv:.1f}} mV |
| weight step, smallest and largest | extracted | 6 to 10 mV | {{blocks.tt.w_step_min_mv:.2f}} to {{blocks.tt.w_step_max_mv:.2f}} mV | {{blocks.ss.w_step_min_mv:.2f}} to {{blocks.ss.w_step_max_mv:.2f}} mV | {{blocks.ff.w_step_min_mv:.2f}} to {{blocks.ff.w_step_max_mv:.2f}} mV |
| trained weights against the optimum | model | at most 2 codes | {{blocks.tt.train_w_error_codes:.0f}} | {{blocks.ss.train_w_error_codes:.0f}} | {{blocks.ff.train_w_error_codes:.0f}} |
| training time-outs | model | 0 | {{blocks.tt.train_timeouts:.0f}} | {{blocks.ss.train_timeouts:.0f}} | {{blocks.ff.train_timeouts:.0f}} |
| timing margin at 1e-12, best weight pair over best single weight, both at the trained VREF (stretch, not met) | model | at least 25 % | {{blocks.tt.asym_margin_gain_pct:.1f}} % | {{blocks.ss.asym_margin_gain_pct:.1f}} % | {{blocks.ff.asym_margin_gain_pct:.1f}} % |
| summer gain above the long-run high level, trim at +-40 mV | extracted | at least 1.5 | {{summer.tt.summer_gain_high_trim:.2f}} | {{summer.ss.summer_gain_high_trim:.2f}} | {{summer.ff.summer_gain_high_trim:.2f}} |
| summer pair's Vds - Vdsat 30 mV higher, trim at +-40 mV | extracted | at least 0 mV | {{summer.tt.pair_margin_trim_mv:.0f}} mV | {{summer.ss.pair_margin_trim_mv:.1f}} mV | {{summer.ff.pair_margin_trim_mv:.0f}} mV |
| bench driver pull-up and pull-down at 0.7 VDDQ | schematic | 60 and 40 ohm +-5 % | {{blocks.tt.tx_pu_ohm:.1f}}, {{blocks.tt.tx_pd_ohm:.1f}} ohm | {{blocks.ss.tx_pu_ohm:.1f}}, {{blocks.ss.tx_pd_ohm:.1f}} ohm | {{blocks.ff.tx_pu_ohm:.1f}}, {{blocks.ff.tx_pd_ohm:.1f}} ohm |
| bench driver rise and fall, 20 to 80 % into 60 ohm | schematic | 120 and 80 ps +-10 % | {{blocks.tt.tx_rise_ps:.0f}}, {{blocks.tt.tx_fall_ps:.0f}} ps | {{blocks.ss.tx_rise_ps:.0f}}, {{blocks.ss.tx_fall_ps:.0f}} ps | {{blocks.ff.tx_rise_ps:.0f}}, {{blocks.ff.tx_fall_ps:.0f}} ps |

The weight rows are read on the ladder and weight mux at the summer's input, which the lane
runs with the drawn unit. The offset after trim is judged at tt over 30 mismatch samples
(extracted): {{offset.min_mv:.1f}} to {{offset.max_mv:.1f}} mV, {{offset.over:.0f}} of the
{{offset.samples:.0f}} samples over the 10 mV limit. The logic bench ran
{{logic.cases:.0f}} cases with {{logic.failures:.0f}} failures.

### Latency and power

| figure | source | tt | ss | ff |
|---|---|---|---|---|
| latency in time | extracted | {{lane.tt.latency_ns:.2f}} ns | {{lane.ss.latency_ns:.2f}} ns | {{lane.ff.latency_ns:.2f}} ns |
| receiver power at 1.6 Gb/s, termination excluded | extracted | {{lane.tt.power_mw:.1f}} mW | {{lane.ss.power_mw:.1f}} mW | {{lane.ff.power_mw:.1f}} mW |
| sampling-phase error from the first compared bit | extracted | {{lane.tt.phase_error_ps:.1f}} ps | {{lane.ss.phase_error_ps:.1f}} ps | {{lane.ff.phase_error_ps:.1f}} ps |
| threshold-line disturbance at the sampling instants | extracted | {{lane.tt.thr_disturb_mv:.2f}} mV | {{lane.ss.thr_disturb_mv:.2f}} mV | {{lane.ff.thr_disturb_mv:.2f}} mV |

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
| VREF at the trained anchor, optimum W_PU, W_PD (codes) | {{model.tt.optimum_vref:.0f}}, {{model.tt.optimum_w_pu:.0f}}, {{model.tt.optimum_w_pd:.0f}} | {{model.ss.optimum_vref:.0f}}, {{model.ss.optimum_w_pu:.0f}}, {{model.ss.optimum_w_pd:.0f}} | {{model.ff.optimum_vref:.0f}}, {{model.ff.optimum_w_pu:.0f}}, {{model.ff.optimum_w_pd:.0f}} |
| trained VREF, W_PU, W_PD (codes, PRBS15) | {{blocks.tt.vref_trained:.0f}}, {{blocks.tt.w_pu_trained:.0f}}, {{blocks.tt.w_pd_trained:.0f}} | {{blocks.ss.vref_trained:.0f}}, {{blocks.ss.w_pu_trained:.0f}}, {{blocks.ss.w_pd_trained:.0f}} | {{blocks.ff.vref_trained:.0f}}, {{blocks.ff.w_pu_trained:.0f}}, {{blocks.ff.w_pd_trained:.0f}} |
| first post-cursor p_PU[1], p_PD[1] at D_RX | {{model.tt.p_pu1_mv:.1f}}, {{model.tt.p_pd1_mv:.1f}} mV | {{model.ss.p_pu1_mv:.1f}}, {{model.ss.p_pd1_mv:.1f}} mV | {{model.ff.p_pu1_mv:.1f}}, {{model.ff.p_pd1_mv:.1f}} mV |
| worst DFE eye at D_RX after a 1, after a 0 | {{model.tt.pad_eye_after1_mv:.0f}}, {{model.tt.pad_eye_after0_mv:.0f}} mV | {{model.ss.pad_eye_after1_mv:.0f}}, {{model.ss.pad_eye_after0_mv:.0f}} mV | {{model.ff.pad_eye_after1_mv:.0f}}, {{model.ff.pad_eye_after0_mv:.0f}} mV |
| worst DFE eye at the sampler after a 1, after a 0, input-referred | {{model.tt.sampler_eye_after1_mv:.0f}}, {{model.tt.sampler_eye_after0_mv:.0f}} mV | {{model.ss.sampler_eye_after1_mv:.0f}}, {{model.ss.sampler_eye_after0_mv:.0f}} mV | {{model.ff.sampler_eye_after1_mv:.0f}}, {{model.ff.sampler_eye_after0_mv:.0f}} mV |
| voltage margin at the sampler, weight pair and best single weight | {{model.tt.margin_asym_mv:.0f}}, {{model.tt.margin_single_mv:.0f}} mV | {{model.ss.margin_asym_mv:.0f}}, {{model.ss.margin_single_mv:.0f}} mV | {{model.ff.margin_asym_mv:.0f}}, {{model.ff.margin_single_mv:.0f}} mV |
| timing margin at 1e-12, optimum codes | {{model.tt.timing_margin_optimum_ps:.0f}} ps | {{model.ss.timing_margin_optimum_ps:.0f}} ps | {{model.ff.timing_margin_optimum_ps:.0f}} ps |
| timing margin at 1e-12, widest pair and best single weight | {{model.tt.timing_margin_asym_ps:.0f}}, {{model.tt.timing_margin_single_ps:.0f}} ps | {{model.ss.timing_margin_asym_ps:.0f}}, {{model.ss.timing_margin_single_ps:.0f}} ps | {{model.ff.timing_margin_asym_ps:.0f}}, {{model.ff.timing_margin_single_ps:.0f}} ps |
| the same with VREF free for each | {{model.tt.free_timing_margin_asym_ps:.0f}}, {{model.tt.free_timing_margin_single_ps:.0f}} ps | {{model.ss.free_timing_margin_asym_ps:.0f}}, {{model.ss.free_timing_margin_single_ps:.0f}} ps | {{model.ff.free_timing_margin_asym_ps:.0f}}, {{model.ff.free_timing_margin_single_ps:.0f}} ps |
| pair over single weight, trained VREF and VREF free | {{model.tt.asym_margin_gain_pct:.1f}}, {{model.tt.asym_margin_gain_free_pct:.1f}} % | {{model.ss.asym_margin_gain_pct:.1f}}, {{model.ss.asym_margin_gain_free_pct:.1f}} % | {{model.ff.asym_margin_gain_pct:.1f}}, {{model.ff.asym_margin_gain_free_pct:.1f}} % |
| log10 BER estimate at the sampling phase | {{model.tt.ber_log10:.0f}} | {{model.ss.ber_log10:.0f}} | {{model.ff.ber_log10:.0f}} |
| noise assumed (rms, input-referred) | {{model.tt.sigma_noise_mv:.2f}} mV | {{model.ss.sigma_noise_mv:.2f}} mV | {{model.ff.sigma_noise_mv:.2f}} mV |
| jitter assumed (rms) | {{model.tt.sigma_jitter_ps:.2f}} ps | {{model.ss.sigma_jitter_ps:.2f}} ps | {{model.ff.sigma_jitter_ps:.2f}} ps |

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

{{table.trims}}

Weights in mV against the code (the ladder from its schematic, the weight mux
in the extracted unit, read at the summer's input):

{{table.weights}}

### Training

The sequencer trains on PRBS15 in {{blocks.tt.train_cycles:,.0f}} cycles of the 100 MHz clock at
tt ({{blocks.ss.train_cycles:,.0f}} at ss and {{blocks.ff.train_cycles:,.0f}} at ff), trained on the
model of each corner (model). Its steps are the trim search, the PRBS lock, the long-run anchors
for VREF, W_PU and W_PD on their own classes of bits, and a final VREF scan whose open range is
the self-test (codes {{blocks.tt.self_test_low_code:.0f}} to {{blocks.tt.self_test_high_code:.0f}}
at tt).

### Area

The DFE unit is drawn in {{unit.area_um2:.0f}} um2 with {{unit.wiring_fF:.0f}} fF of wiring on
its nets (extracted), so the four units take {{unit.four_units_um2:,.0f}} um2. The logic,
placed and routed by the stock OpenROAD flow on sky130hd, has {{flow.cells:,.0f}} cells in a core of
{{flow.core_area_um2:,.0f}} um2, with {{flow.setup_slack_ns:.3f}} ns of setup slack at the slow corner,
{{flow.hold_slack_ns:.3f}} ns of hold slack at the fast corner (both with a 5 % derate) and
{{flow.violations:.0f}} routing, antenna and unrouted-net violations. The flow's own LVS (`make lvs`) fails as
installed and was not run on the logic. The other analog blocks are not drawn, so the slice's
total area is not given.

### 2.0 Gb/s (stretch)

At 2.0 Gb/s and tt, with a 1 GHz forwarded clock, the same slice and the same training on the
model of that rate, the lane (two decks side by side over one PRBS7 sequence) compared {{lane2g.tt.prbs7_bits:.0f}} PRBS7 bits with
{{lane2g.tt.prbs7_errors:.0f}} errors (extracted), a worst eye of {{lane2g.tt.eye_mv:.0f}} mV and
{{lane2g.tt.energy_pj_per_bit:.2f}} pJ/bit.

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
{{offset.max_mv:.2f}} mV against 10 mV. The termination moves outside 60 ohm +-15 % at ss and ff,
the pad's ESD capacitance outside 200 fF +-10 %, and the threshold lines' disturbance is above
the 2 mV budget of the plan at every corner. The crossed corners (slow and cold, fast and hot at
low supply, passives against devices) were run outside CI and are recorded in
`doc/crossed-corners.md`, with their misses. No block other than the DFE unit is drawn, so
their figures are schematic. Every item still open is listed in `signoff/pending` with its
figure.

This file is generated by `doc/datasheet.py` from `doc/datasheet.in.md` and the folders of one
sign-off run.
