Design review
=============

The plan of the slice was reviewed before any circuit existed, and a second set of cases was
read against the plan later. Every finding below was fixed in the plan or in the design. The
table gives, for each, the failing case, its severity, the fix, and the test or run that covers
it with its latest result. "Not yet" means that the part the run needs is not built; such a
finding also stands in ``signoff/pending``.

All results are from the schematic at tt unless the row says otherwise. Lane figures come from
``signoff sim signoff/dq.toml lane --corner tt`` (the same bench run by ``signoff run signoff/dq.toml`` on a clean clone of commit b729688), loop figures from
``python3 benches/loop.py --corner tt`` and clock figures from
``python3 benches/ckpath.py --corner tt``.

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
     - cocotb checker cases. Not yet: the logic is not built.
   * - R2
     - Any VREF range counted on all bits depends on W_PU + W_PD only, so sequential
       maximisation gives W_PU near the sum and W_PD near 0.
     - high
     - VREF anchored first; each weight maximises the VREF range on its own class of bits.
     - cocotb on the model with post-cursors in both orders. Not yet. The lane's own code
       choice (``benches/measure.py``) is tested with swapped edge responses in
       ``tests/test_measure.py`` (passes).
   * - R3
     - At W = 0 the 10 dB channel closes the transition eye, so the checker cannot lock.
     - high
     - Lock at W_PU = W_PD = 8 and the reset VREF; the anchor uses only zeros after five zeros.
     - cocotb with a closed W = 0 eye. Not yet.
   * - R4
     - The eye's top edge lies above the last VREF code, so a scan of repeated bits clips.
     - medium
     - Superseded by R15 (anchor at V_mid from VOL alone); a clipped range is flagged.
     - cocotb with the ss and ff pulse responses. Not yet.
   * - R5
     - The optimum p[1]/2 assumes VREF at V_mid while training anchored elsewhere.
     - high
     - Training and optimum share the V_mid anchor; the optimum is the worst-case sub-eye
       centre relative to V_mid, with p[1]/2 printed beside it.
     - Model unit test on a slow-tailed channel. Not yet. The lane prints p_PU[1] and p_PD[1]
       beside the codes it uses: 120.5 and 123.9 mV, codes 8 and 6 (tt); 87.8 and 128.9 mV, codes 6 and 9 (ss).
   * - R6
     - A loop deck at VREF with W = 15 locks into 1010 and hides 50 to 70 ps of regeneration
       behind a large overdrive.
     - high
     - Two-unit deck, summer k driven alone to +-40 mV toggling, W = 15, settle to 5 %, worst
       of both directions and trim codes 0, 32 and 63.
     - ``benches/loop.py`` at tt: loop_ps 465 ps (codes 0, 32, 63: 421, 428, 465 ps). Codes 0
       and 63 needed 120 mV of drive (see design note sampler-trim). Other corners not yet.
   * - R7
     - 127 bits over four units show each unit only about 32 histories.
     - medium
     - Four PRBS7 periods (508 bits); each unit's eye over all 127 histories.
     - Lane at tt: 508 bits compared, every unit saw all 127 histories, per-unit eyes 369,
       369, 367 and 319 mV (ss and ff also 127 histories each).
   * - R8
     - During hold vth floats and, in the StrongARM's common-mode dip, both weight switches
       half-conduct and short V_HI to V_LO.
     - high
     - The mux resets to V_REF with its unit; selects driven through low-threshold gates.
     - ``benches/loop.py`` at tt: select_overlap_ps = 0. The reference switch still overlaps a
       weight switch for about 63 ps per edge. Lane at tt: threshold-line disturbance at the
       sampling instants 46.9 mV, mostly the lines' recovery from the operating point.
   * - R9
     - Timing overdrawn: 629 ps of loop, aperture and jitter in a 625 ps UI; duty error of the
       800 MHz clock becomes phase-hop error.
     - high
     - ckbuf duty-corrected to +-1 %, ckdiv +-10 ps, 1.4 ps rms each; loop target 520 ps.
     - ``benches/ckpath.py`` at tt, half swing: duty 50.08 %, worst hop error 0.09 ps;
       first-cut jitter 0.16 ps (ckbuf) and 0.04 ps (ckdiv), first switching node only. Lane
       at tt: the sampling edges lie within 16.9 ps of their targets and duty_ck is 49.3 %,
       measured while the duty loop still settles.
   * - R10
     - Offset trimmed at a VREF reset that leaves the summer pair in triode.
     - medium
     - VREF resets to code 38; residual measured at 0.70 VDDQ and +-W(15).
     - ``offset`` bench. Not yet.
   * - R11
     - Counting right after a code write books the old code's errors on the new one.
     - medium
     - Settle time plus pipeline depth before counting; addresses change on one edge;
       break-before-make tap decoders.
     - cocotb writes during traffic. Not yet. The ladder's break-before-make is checked in
       ``python3 benches/tb_ladder.py`` at tt, ss and ff: no two taps on
       at once, shortest break 730, 815 and 615 ps at the reset codes; 105 ps at ff at the top
       VREF code, a thin margin but no overlap.
   * - R12
     - Four muxes' kicks stack on the threshold lines, 2 to 4 times the 2 mV budget.
     - medium
     - R_out at most 500 ohm and at least 10 pF on each line.
     - ``benches/tb_ladder.py``: R_out 373, 480 and 299 ohm and 16.3, 17.6
       and 15.2 pF per line at tt, ss and ff; four kicks a cycle move a line by 1.03 mV (tt) and
       1.24 mV (ss), 1.74 mV at ss at the top code (ladder alone, within 2 mV). Lane at tt: 46.9 mV (ss 70.9, ff 25.4),
       unmet, because the three lines are still recovering together from the lane's
       metastable operating point (see the design note lane-operating-point).
   * - R13
     - The voltage budget lacked training tolerance and corners; the offset bench was too
       costly; the trim LSB left no room for gain spread.
     - medium
     - Per-corner budget, costed compute table, trim LSB at most 4 mV, constant-gm bias.
     - Lane at tt: trim LSB 2.09 mV and range 63.6 mV (units identical
       without mismatch; ff gives only 20.0 mV); each bench's CPU
       time printed by ``.ci/run`` (lane at tt: 1920 s). ``model/budget.py`` not yet.
   * - R14
     - With ideal 60/40 ohm driver resistors the pull-up and pull-down first post-cursors
       differ by only about 1 mV.
     - high
     - The bench TX is a POD driver of kit transistors.
     - Lane at tt: p_PU[1] 120.5 mV, p_PD[1] 123.9 mV, difference -3.4 mV. At ss the
       difference is -41.2 mV and the codes come out 6 and 9. The driver
       alone into its stand-in load gives -1.35 mV; the finding's premise (the driver's
       non-linearity makes a large difference) does not hold on this 1 ns channel, see the
       design note tx-pull-down-leg.
   * - R15
     - Anchored at the centre of the repeated-bit eye, the weights come out nearly equal.
     - high
     - Anchor at V_mid = (VDDQ + VOL)/2; the model compares margins at V_mid.
     - cocotb and the model. Not yet. The lane sets VREF at V_mid from its pulse run.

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
     - ``benches/unit_tb_summer.sp``: gain with d and vth at 0.47 V is 0.14 (tt), 0.21 (ss),
       0.08 (ff), so the case holds. Open: the sequencer and model are not built, and the
       rule is in ``signoff/pending``.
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
       deck uses the 40 fF unit-3-to-unit-0 wire. The extracted unit is not drawn yet.
