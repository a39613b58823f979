Design review
=============

The plan of the slice was reviewed before any circuit existed, and a second set of cases was
read against the plan later. Every finding below was fixed in the plan or in the design, or
stands open in ``signoff/pending`` where its test or run says so. The
table gives, for each, the failing case, its severity, the fix, and the test or run that covers
it with its latest result. "Not yet" means that the part the run needs is not built; such a
finding also stands in ``signoff/pending``.

All results are from the schematic unless the row says model or extracted. Lane figures come from
``signoff sim signoff/dq.toml lane --corner tt`` and ``python3 benches/rx.py lane --corner ss``,
block figures from ``python3 benches/blocks.py --corner C`` at each corner (the bench that
``signoff run`` calls as ``benches/rx.py blocks``), logic figures from ``python3
tb/run_cases.py``, and the offset figures from ``signoff sim signoff/dq.toml offset --corner
tt``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - #
     - failing case
     - severity
     - fix
     - test or run, latest result
   * - R1
     - A self-synchronising PRBS checker counts one wrong bit three times and classes later
       flags by wrong neighbours, so the trained split comes out swapped.
     - high
     - Reference LFSR seeded from received bits, then free-running; each error counted once
       and classed by the reference's previous bit.
     - cocotb ``r1_one_error_counted_once``, ``r1_lost_lock_and_reseed`` and
       ``r1_prbs7_sent_as_prbs15`` (``python3 tb/run_cases.py``): pass. The planted fault
       ``logic_classes`` (run classes from the received bits) fails the bench.
   * - R2
     - Any VREF range counted on all bits depends on W_PU + W_PD only, so sequential
       maximisation gives W_PU near the sum and W_PD near 0.
     - high
     - VREF anchored first; each weight maximises the VREF range on its own class of bits.
     - cocotb ``r2_r15_asymmetry_both_orders`` on hand-made slices with the post-cursors in
       both orders: trained 1/13 against the optimum 1/14, then 9/5 against 9/6 (pass). Model
       tests with swapped edge responses (``tests/test_model_train.py``,
       ``tests/test_measure.py``): pass.
   * - R3
     - At W = 0 the 10 dB channel closes the transition eye, so the checker cannot lock.
     - high
     - Lock at W_PU = W_PD = 8 and the reset VREF; the anchor uses only zeros after five zeros.
     - cocotb ``r3_closed_eye_trains``, a slice whose W = 0 eye is -109 mV: trains to 7/12
       against 7/13, no time-out (pass).
   * - R4
     - The eye's top edge lies above the last VREF code, so a scan of repeated bits clips.
     - medium
     - Superseded by R15 (anchor at V_mid from VOL alone); a clipped range is flagged.
     - cocotb ``r4_train_ss`` and ``r4_train_ff`` on the blocks bench's ss and ff slices,
       trained on PRBS15: no clipped flag, anchor within one code (pass). On PRBS7 ff clips
       (``r4_train_ff_prbs7``, a listed miss, design note ff-anchor-clip).
   * - R5
     - The optimum p[1]/2 assumes VREF at V_mid while training anchored elsewhere.
     - high
     - Training and optimum share the V_mid anchor; the optimum is the worst-case sub-eye
       centre relative to V_mid, with p[1]/2 printed beside it.
     - Model test ``test_optimum_beside_half_cursor`` on a slow-tailed case: optimum and p[1]/2
       within a code (pass). On the first lane's tt edges with PRBS7 they are two codes apart,
       a listed miss in ``tests/test_model_lane.py``; with PRBS15 they agree. Blocks bench,
       PRBS15: optimum 7/7 against p[1]/2 63.3/60.0 mV (codes 7/7) at tt.
   * - R6
     - A loop deck at VREF with W = 15 locks into 1010 and hides 50 to 70 ps of regeneration
       behind a large overdrive.
     - high
     - Two-unit deck, summer k driven alone to +-40 mV toggling, W = 15, settle to 5 %, worst
       of both directions and trim codes 0, 32 and 63.
     - ``benches/loop.py`` (blocks bench at every corner): summer k driven to +-(40 mV less
       gain times 10 mV), toggling every cycle, W = 15; loop_ps 367, 474 and 271 ps at tt, ss
       and ff, worst of trim codes 0, 32 and 63. The deck raises unless mux k+1 switches every
       cycle.
   * - R7
     - 127 bits over four units show each unit only about 32 histories.
     - medium
     - Four PRBS7 periods (508 bits); each unit's eye over all 127 histories.
     - Lane at tt and ss: 508 bits compared, every unit saw all 127 histories; per-unit eyes
       504, 489, 502 and 506 mV at tt.
   * - R8
     - During hold vth floats and, in the StrongARM's common-mode dip, both weight switches
       half-conduct and short V_HI to V_LO.
     - high
     - The mux resets to V_REF with its unit; selects driven through low-threshold gates.
     - ``benches/loop.py``: select_overlap_ps = 0 at tt, ss and ff; the reference switch is
       still on 47 to 51 ps after a weight switch. Lane: threshold-line disturbance at the
       sampling instants 1.98 mV (tt) and 1.99 mV (ss), from the first compared bit.
   * - R9
     - Timing overdrawn: 629 ps of loop, aperture and jitter in a 625 ps UI; duty error of the
       800 MHz clock becomes phase-hop error.
     - high
     - ckbuf duty-corrected to +-1 %, ckdiv +-10 ps, 1.4 ps rms each; loop target 520 ps.
     - ``benches/ckpath.py`` at half clock swing: duty 50.08, 50.05 and 50.18 %, worst hop
       error 0.09, 2.34 and 0.01 ps, jitter over every stage 0.58/0.12, 0.77/0.22 and 0.37/0.11
       ps rms (ckbuf/ckdiv) at tt, ss and ff.
   * - R10
     - Offset trimmed at a VREF reset that leaves the summer pair in triode.
     - medium
     - VREF resets to code 38; residual measured at 0.70 VDDQ and +-W(15).
     - ``benches/offset.py``, 30 samples at tt (``signoff sim signoff/dq.toml offset``):
       residual at 0.70 VDDQ and +-W(15) 4.5 to 8.0 mV on the schematic, after the cal tie was
       made as strong as the data path needs (it was 4.8 to 13.8 mV, design note
       offset-cal-tie). On the extracted unit 6.3 to 15.3 mV with the tie on vth (CI run of
       commit 50fe1e1); with the tie on the V_REF line 3.10 to 9.90 mV, none over the row (CI run
       of commit f776148, extracted; design note offset-extracted).
   * - R11
     - Counting right after a code write books the old code's errors on the new one.
     - medium
     - Settle time plus pipeline depth before counting; addresses change on one edge;
       break-before-make tap decoders.
     - cocotb ``r11_writes_during_traffic`` and ``r11_latency_and_settling`` (same codes
       42/3/10 with latency and line settling modelled and without): pass.
       ``benches/tb_ladder.py``: one tap on at a time, 0 ps of overlap at tt, ss and ff.
   * - R12
     - Four muxes' kicks stack on the threshold lines, 2 to 4 times the 2 mV budget.
     - medium
     - R_out at most 500 ohm and at least 10 pF on each line.
     - ``benches/tb_ladder.py`` with four real mux and summer loads: R_out 450, 494 and 469
       ohm, 17.0, 18.8 and 15.3 pF a line; kick 2.46, 2.85 and 2.49 mV on the all-ones and all-
       zeros pattern, over the 2 mV budget (pending ladder-kick, attempts in design note
       ladder-kick). Lane on PRBS7 with the extracted unit: 3.75, 3.66 and 4.33 mV at tt, ss and
       ff (CI run of commit f776148).
   * - R13
     - The voltage budget lacked training tolerance and corners; the offset bench was too
       costly; the trim LSB left no room for gain spread.
     - medium
     - Per-corner budget, costed compute table, trim LSB at most 4 mV, constant-gm bias.
     - ``python3 -m model.budget`` per corner (at tt: voltage total 39.0 mV, the worst model
       eye 1.73 times twice that; timing 578 ps). ``.ci/run`` prints each bench's and fault's
       CPU time. Trim step 2.13, 2.37 and 1.90 mV at tt, ss and ff (CI run of commit f776148).
   * - R14
     - With ideal 60/40 ohm driver resistors the pull-up and pull-down first post-cursors
       differ by only about 1 mV.
     - high
     - The bench TX is a POD driver of kit transistors.
     - Blocks bench: p_PU[1] - p_PD[1] = -9.8, -47.3 and -10.4 mV at tt, ss and ff. The tt
       difference stays small on this 1 ns channel (design note tx-pull-down-leg).
   * - R15
     - Anchored at the centre of the repeated-bit eye, the weights come out nearly equal.
     - high
     - Anchor at V_mid = (VDDQ + VOL)/2; the model compares margins at V_mid.
     - cocotb and model: the trained weights sit within one code of the optimum at every corner
       on PRBS15 (0, 1 and 1 codes), p[1]/2 printed beside it. The single-weight comparison
       holds VREF at V_mid; its gain is 4.3 % at tt on PRBS15 and 52.9 % on PRBS7 (stretch row,
       see the README).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - #
     - failing case
     - severity
     - fix
     - test or run, latest result
   * - C1
     - The VREF anchor search needs decisions at VOL, below the summer's input range.
     - high
     - Specify the summer and sampler down to the lowest VOL and feed their measured gain to
       the training model.
     - Mended with L1: a native input pair. Gain at d = vth = 0.415 VDDQ is 2.15 (tt), 1.94
       (ss) and 2.58 (ff) (``benches/unit_tb_summer.sp``), and the blocks bench feeds the gain
       at the long-run levels to the model.
   * - C2
     - With a square-law NMOS driver VOL lies below the ladder's lowest tap and the anchor
       search clips.
     - high
     - Simulate VOL with the transistor driver at each corner.
     - ``benches/tb_tx.sp`` and the lane: the driver has a series poly leg, and VOL at the far
       end is 0.40 VDDQ (tt), 0.43 (ss with the termination high) and 0.38 (ff with the
       termination low), above the lowest tap (0.3525 VDDQ). Not reproduced with this driver;
       the anchor search itself is not built.
   * - C3
     - Extracting one unit loses the wires between units, so the extracted loop figure is
       optimistic.
     - medium
     - Keep the inter-unit wire loads in ``dq_rx`` and the loop deck; use the unit 3 to unit 0
       wire for loop_ps.
     - Built that way: every wire between units sits in ``spice/dq_rx.spice`` and the loop
       deck uses the 40 fF unit-3-to-unit-0 wire between two extracted units (``signoff run
       signoff/dfe_unit.toml``): loop_ps 428.9, 542.9 and 318.7 ps at tt, ss and ff (design
       notes dfe-unit-layout-loop and dfe-loop-extracted). The same deck now runs on the unit
       extracted with resistance: 624.0, 736.9 and 513.9 ps (CI run of commit abbdbbb, pending, S1).

Review of the first transistor lane
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - #
     - failing case
     - severity
     - fix
     - test or run, latest result
   * - L1
     - The summer's gain at 0.47 V is 0.14 to 0.21, so the anchor search decides where a 10 mV
       offset becomes 50 to 120 mV at D_RX.
     - high
     - Native input pair (nfet_03v3_nvt) on a plain copy of the bias current; gain at least 1.5
       from 30 mV below the long-run low level to 30 mV above the long-run high level.
     - Blocks bench (CI run of commit abbdbbb): gain at the long-run low level, V_mid and the long-run high
       level 2.21/2.11/2.01 (tt), 2.02/1.95/1.72 (ss), 2.54/2.28/2.19 (ff), offsets under
       0.01 mV; train_w_error 0 at every corner with the model fed those figures; with the
       trim at +-40 mV the gain at 0.925 VDDQ is 1.87, 1.51 and 2.10 (``summer`` bench, S3). Crossed corners: 0.94
       fast and hot at low supply and 1.17 with slow devices and low passives at the high level
       (pending crossed-summer-high).
   * - L2
     - Trim from a rail set by a device ratio scales with process: 0.63 mV LSB and 20 mV range
       at ff.
     - high
     - Trim sinks copies of the bias current from one summer load, so its step follows the
       summer gain.
     - Blocks bench (CI run of commit abbdbbb): trim_range 65.9, 73.1 and 57.7 mV, LSB 2.09, 2.34 and 1.85 mV
       at tt, ss and ff (every unit).
   * - L3
     - At trim codes 0 and 63 the toggling trip point lies 80 to 105 mV from the slow-ramp one.
     - high
     - Static trim current on the summer load, nothing in the StrongARM that remembers the last
       decision.
     - Blocks bench (``benches/trim.py``): toggling and slow-ramp trip points agree within 0.35
       mV (the ramp's resolution) at codes 0, 32 and 63 at every corner. The offset bench still
       sees up to 6.9 mV between bits after a 1 and after a 0 (design note offset-cal-tie).
   * - L4
     - loop_ps 465 ps at tt, no figure at ss; about 600 ps expected there.
     - high
     - Faster reference gate and weight switches, sampler outputs pulled high as the clock
       falls, settle step taken from the reset level.
     - Blocks bench: loop_ps 367, 474 and 271 ps at tt, ss and ff (schematic), 26 ps inside the
       500 ps design target at ss. The first drawn units added 147 to 220 ps of wire at ss
       (669.1 ps at ss after four layouts), so the switches, their gates and the sampler core
       were made faster: 428.9, 542.9 and 318.7 ps at tt, ss and ff on the extracted unit
       (``signoff run signoff/dfe_unit.toml``; design notes dfe-unit-layout-loop and
       dfe-loop-extracted), and 419.7, 519.8 and 317.0 ps capacitance-only in the blocks bench
       of the CI run of commit abbdbbb. With resistance the row is not met (S1).
   * - L5
     - The lane starts from the balanced DC state, so its line disturbance (47 mV) is mostly
       start-up.
     - medium
     - ``running_state`` in ``benches/ckpath.py`` gives initial conditions from a short clock-
       path run and the ladder's operating point; the lane starts its data at t = 0.
     - Lane: disturbance 1.98 mV (tt) and 1.99 mV (ss), phase error 6.4 and 4.7 ps, from the
       first compared bit, in the first lane with the running state; 3.44, 3.83 and 4.36 mV and
       11.2, 16.2 and 12.1 ps at tt, ss and ff in the CI run of commit abbdbbb (pending ladder-kick). The divider's own power-up phase is not fixed (pending ckdiv-phase).
   * - L6
     - The lane's pulse run was a quarter of its long deck and the trim run rode along.
     - medium
     - Pulse responses from a short deck, trim in its own deck, the long deck once for the
       PRBS.
     - Lane at tt: 45 CPU-minutes under ``signoff sim`` (long deck 28), 24 at ss; over the 25
       planned (pending lane-cpu). On the extracted unit 27.3, 24.5 and 31.6 CPU-minutes at tt,
       ss and ff, without the model rows and loop decks ahead of the long deck (CI run of commit
       f776148), and 14.5, 12.4 and 16.0 CPU-minutes with the lean deserialiser (CI run of commit abbdbbb).
       ``.ci/run`` prints each bench's CPU time.
   * - L7
     - CI took 88 minutes, 37 of them the fault's rerun of the tt lane.
     - high
     - Faults aimed at the blocks and logic benches; the ladder leaner (716 instances from
       1,065).
     - The circuit faults run on short benches of their own (crossed_selects on the
       ``weights`` bench, summer_load on the ``summer`` bench, each drawn again into the unit
       before the benches run), the logic fault on the logic bench (logic_classes) and the
       layout fault (select_via) on the unit's LVS. Every fault caught in the CI run of commit
       abbdbbb, whose wall time was 24.3 minutes and CPU time 148 CPU-minutes (``.ci/run``
       prints both).
   * - L8
     - The lane chose its codes with its own eye code while the plan puts the model in
       ``model/``.
     - medium
     - One model in ``model/``; the lane, the blocks bench, the cocotb bench and the tests call
       it, and ``benches/measure.py`` keeps only waveform measurements.
     - Lane (CI run of commit abbdbbb): model_eye_error_pct 3.7, 2.6 and 16.3 % at tt, ss and ff. The model tests
       (``tests/test_model_*.py``) run the model's own functions.
   * - L9
     - The skin-effect tail keeps long runs far from the settled levels, so an anchor from VDDQ
       and the highest 0 lands 6 codes high.
     - high
     - Step 3 searches both long-run levels; the model computes V_mid by the same rule;
       training runs on PRBS15, whose runs meet many histories.
     - cocotb ``l9_train_tt`` on the tt slice: both anchors printed, trained 41/7/7 against the
       optimum 41/7/7 (model, PRBS15).
   * - L10
     - With V_LO stepping and W_PD at 15, the sixth 0 of a run is never classed.
     - high
     - Each long-run level is scanned on one selector with the other threshold held.
     - cocotb ``l10_second_zero_above_last`` and ``l10_second_zero_below_last`` on PRBS15:
       pass. On PRBS7 the dip case fails (``l10_second_zero_below_last_prbs7``, a listed miss,
       design note anchor-run-dip).
   * - L11
     - A 10 mV residual offset at gain 3 leaves the sampler 10 mV and adds about 54 ps of
       regeneration at ss.
     - medium
     - The loop deck drives the sampler with 40 mV less the gain times 10 mV at the summer
       output.
     - Blocks bench (CI run of commit abbdbbb): overdrive 18.9, 20.5 and 17.2 mV at tt, ss and ff in the loop_ps
       run;
       ``python3 -m model.budget`` gives 578 ps of timing at tt.
   * - L12
     - A ten-bit enumeration of the double-edge sub-eyes is 5 mV optimistic, and other cuts of
       the history move the optimum by two codes.
     - low
     - Worst cases exact over the whole recorded tail by a dynamic programme over the previous
       bit.
     - ``tests/test_model_lane.py`` on the first lane's tt edges: exact sub-eyes 202.1/201.4 mV
       against 207.0/206.3 mV by the ten-bit enumeration; hand-worked long-tail case in
       ``tests/test_model_pda.py`` (pass).

Review of the signed-off slice
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - #
     - failing case
     - severity
     - fix
     - test or run, latest result
   * - S1
     - The loop row was judged on a capacitance-only extraction, while the loop path had long
       single poly fingers; with resistance the loop deck at ss gave 747 ps against 531 ps.
     - high
     - The mux devices on selp, seln, hi_on and lo_on and the sampler's clocked tail drawn in
       fingers of at most 3 um; the unit's own configuration extracts with resistance
       (``parasitics = "rc"``); the lane keeps capacitance only for its cost, with that reason
       beside the cell. Gates contacted at both ends are not drawn yet.
     - ``signoff run signoff/dfe_unit.toml`` (CI run of commit abbdbbb): loop with resistance 624.0, 736.9 and 513.9 ps
       at tt, ss and ff against 560 ps, open in ``signoff/pending``; capacitance only 419.7,
       519.8 and 317.0 ps (blocks bench, same run). At ss before the redraw 772.9 ps with
       resistance and 537.4 ps without; fifteen attempts in design note dfe-loop-resistance.
   * - S2
     - The bench TX was built of fixed widths under the receiver's corner header, so it left its
       own specification at ss and ff (66.2 / 52.1 ohm and 165 / 92 ps at ss).
     - high
     - Widths of the driver chosen per corner, as ZQ and slew calibration would
       (``benches/txcal.py``); every deck places the driver through ``tx_instance``, which
       refuses a corner without an entry.
     - Blocks bench (CI run of commit abbdbbb): pull-up 60.00, 60.00 and 59.90 ohm, pull-down
       40.00, 40.00 and 40.00 ohm, edges 119.8 / 80.0, 120.0 / 80.0 and 119.7 / 79.9 ps at tt,
       ss and ff, rows ``tx_pu``, ``tx_pd``, ``tx_rise`` and ``tx_fall`` met; every lane and
       model row of that run is on the calibrated driver.
   * - S3
     - The trim's current from one summer load put the vth device in triode at ss at the high
       level, and no bench measured the gain there with the trim at its ends.
     - medium
     - The summer pair widened to 16 um in eight 2 um fingers, which raises both gm and the
       pair's headroom; the loads stay at 4.2 um. A short ``summer`` bench measures the gain and
       the pair's Vds - Vdsat at 0.925 VDDQ with the trim codes that reach +-40 mV.
     - ``summer`` bench (CI run of commit abbdbbb): gain 1.87, 1.51 and 2.10 (row at least
       1.5), Vds - Vdsat 108, 8.4 and 203 mV 30 mV higher (row at least 0), trim codes 52 / 12,
       49 / 16 and 55 / 9, trim step at the high level 2.06, 2.46 and 1.78 mV at tt, ss and ff.
       The ``summer_load`` fault fails its gain row (design note summer-trim-headroom).
   * - S4
     - The stretch row held VREF at a PRBS7 anchor 2 to 5 codes above the trained one, so it
       measured VREF misplacement and was printed as met.
     - high
     - The row takes the code that the sequencer loads (step 3's rule on PRBS15); the figure
       with VREF free is printed beside it; the row stands unmet in ``signoff/pending``
       (``asym-margin-stretch``) with the analysis in design note asym-margin-anchor.
     - Blocks bench (CI run of commit abbdbbb): 4.2, 0.8 and 6.0 % at the trained anchor, 0.0,
       0.8 and 0.0 % with VREF free, stretch row not met and pending. ``tests/test_model_anchor.py``:
       ``test_single_weight_one_code_off_the_anchor_loses``, ``test_free_vref_leaves_only_tap_parity``
       and ``test_optimum_anchor_is_the_trained_one`` pass.
   * - S5
     - The model's V_mid, optima and margins used PRBS7 while training uses PRBS15, and the eye
       labelled at the sampler was taken at the pad.
     - medium
     - One pattern rule: V_mid and every optimum and margin by step 3's rule on the training
       pattern; PRBS7 only for the lane's own eye; every eye names its node.
     - ``tests/test_model_anchor.py`` and ``tests/test_datasheet.py``
       (``test_model_rows_name_their_node_and_pattern``) pass; the datasheet rows are
       regenerated from the CI run (the CI run of commit abbdbbb).
   * - S6
     - Registers reset to PRBS7 and a 64-word window, and the datasheet named the re-seed
       enable as the start bit.
     - high
     - Reset values are the working setup (PRBS15, 2048 words); COMMAND bit 0 starts training;
       the register map and datasheet give every reset value.
     - cocotb ``l9_train_tt``, ``r4_train_ss`` and ``r4_train_ff`` train from the reset
       values with one write, no flag: pass in the logic bench of the CI run of commit abbdbbb (tests/cases slices). The blocks
       bench's own training at ff raises the clipped flag with every code on its optimum
       (``r4_train_ff_calibrated``, a listed miss on ``not_clipped``, pending
       ``ff-anchor-clip``).
   * - S7
     - L10's case as written (a run's bit above the held V_HI) was not in the bench, and on
       PRBS7 the search loaded wrong codes without a flag.
     - medium
     - The case is added on the 450 ps-fall slice (``logic_slow_fall``); a clipped search
       raises its flag and never loads codes silently.
     - cocotb ``s7_zero_above_held_hi`` (PRBS15) and ``s7_zero_above_held_hi_prbs7``: both pass in the CI run of commit abbdbbb, with the mended search.
   * - S8
     - No case checked the self-test range, the empty flags or the time-outs of steps 3 to 6.
     - medium
     - Corner cases assert no empty flag and a self-test range that holds the trained VREF and
       matches the model's open range within one code (``tb/open_range.py``); one case a step
       with a one-cycle budget expects that step's time-out flag.
     - cocotb corner cases as for S6, and ``s8_timeout_offset``, ``s8_timeout_lock``,
       ``s8_timeout_anchor``, ``s8_timeout_w_pu``, ``s8_timeout_w_pd`` and
       ``s8_timeout_selftest``: all pass in the CI run of commit abbdbbb.
   * - S9
     - Listed misses were matched by case name only, so a new failure inside a listed case was
       hidden.
     - low
     - Each listed miss names the checks it is expected to fail (``LISTED_MISSES`` in
       ``tb/run_cases.py``); any other failure counts.
     - ``tests/test_tb_cases.py`` (``test_a_listed_case_failing_another_check_counts``,
       ``test_listed_miss_verdicts``) pass; the two listed misses fail only their named checks
       in the CI run of commit abbdbbb.
   * - S10
     - The ``summer_load`` fault called its slip an earlier sizing that never existed.
     - low
     - The patch's first lines say what the slip is.
     - Read: the patch's first lines say that one load resistor has a mistyped length
       (l = 1.4 um for 4.2 um); it fails ``summer_gain_high_trim`` in the ``summer`` bench (CI
       run of commit abbdbbb).
   * - S11
     - The pulse deck clocked no sampler, and the loop deck gave unit k+1 trim code 1 against
       its comment's 32.
     - low
     - The pulse deck clocks the samplers from the running state, as the lane does (design
       note blocks-pulse-clocked); the loop deck sets unit k+1 to code 32; the unit's loop
       bench prints its CPU time.
     - Blocks bench (CI run of commit abbdbbb): loop_ps 419.7, 519.8 and 317.0 ps with unit
       k+1 at code 32 (530.4 ps against 537.4 ps at ss from the code alone, design note
       dfe-loop-resistance); the unit's loop bench prints ``cpu_s`` and the CI report lists
       its runs.

Interfaces of the slice
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - #
     - failing case
     - severity
     - fix
     - test or run, latest result
   * - I1
     - ``word8``'s minimum counted from the logic's clock tree: 0.22 ns optimistic at ff.
     - medium
     - Counted from the ``clk_word`` port, 0.2 ns.
     - Lane row ``word_hold_margin``: words change 0.279 ns after the port at ff (lane runs of
       commit 0b3d3ce).
   * - I2
     - The documents never said where the forwarded clock must sit against the data.
     - low
     - Datasheet and README: the controller places it; the lanes' phases.
     - Read: 404, 320 and 493 ps after the pad's crossing (CI run of commit 6b1ff68).
