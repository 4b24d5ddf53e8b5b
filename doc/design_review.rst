=========================================
waktrim design review: findings and cover
=========================================

1. Scope
========

The architecture was reviewed before design work by readers who had no part
in the plan and worked concrete cases by hand. A second review of the plan
added cases S1 to S3. The results are from the sign-off run of the
schematic on revision 27f7b00 at tt, ss_cold and ff_hot. Each finding below names its failing case, its
severity, the fix taken into the circuit or the benches, and the bench or run
that covers it. "Not run yet" marks a test that belongs to a part of the
macro that is not built.

2. Findings
===========

The table lists every finding in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 24 22 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result (schematic)
   * - R1
     - An always-on pair tail plus a separate latch tail puts 315 uA in each
       load while CK is high, so the outputs collapse at ss_cold and the
       cascodes leave saturation at tt and ff_hot.
     - serious
     - Each pair tail is steered by the clock between its pair and the
       cross-coupled pair, so the load current is the same in both phases.
     - margin bench (both phases, every corner); ramp bench prints the power
       of each supply.
     - margin bench: latch devices 35 mV or more in regeneration at every corner; the cascodes miss (R3 row).
   * - R2
     - A full-scale input that crosses a trip point 0.1 ns after sampling
       overturns the decision, and the core returned to tracking on the edge
       on which L1 captures.
     - serious
     - Pairs are off while CK is high. The core returns to tracking on CKD,
       CK falling delayed by the first latch's decision time.
     - resolve bench: full-scale steps 0.1, 0.5 and 0.9 ns after the
       sampling edge at the core, both directions, trips 1, 8 and 15, every
       corner (own row late_step). The sine run against the model is not run
       yet.
     - late_step met at tt, ss_cold and ff_hot after two bench and circuit fixes (design notes).
   * - R3
     - The headroom stack did not close at trips 1 and 15 at ss_cold.
     - serious
     - Long-channel pairs and cascodes at equal current density, 1.4 kohm
       loads, VBC from a replica of the top-trip pair, 3 uA DAC unit.
     - margin bench at trips 1, 8 and 15, both phases, common mode 0.675,
       0.70 and 0.725 V (own row headroom); trim bench at trips 1 and 15.
       The ramp at 25 mV common-mode offset is not run yet.
     - missed: -115 mV at ss_cold (cascodes in regeneration), pairs -25 mV at trips 1 and 15 with 0.725 V common mode; pending.
   * - R4
     - Kickback from about 13 decided comparators moves trip 15 by up to
       0.65 LSB, and weak series reference switches leave the reference gate
       drifting with recent decisions.
     - serious
     - Series switches sized at ss_cold for 1 kohm or less, a MIM capacitor
       on each core reference gate.
     - margin bench prints the worst series switch resistance (own row
       ref_switch). The kick bench with 15 active and 15 disabled slices and
       the burst test are not run yet.
     - worst series switch 549 ohm at ss_cold, 269 at tt, 186 at ff_hot.
   * - R5
     - The CPU budget was off by a factor of two to three.
     - serious
     - A 4-cycle whole-ADC run timed first, benches budgeted from it,
       transitions interpolated in the measurement code.
     - timing table in the bench notes; pytest for the transition estimator
       with transitions at known sub-step offsets and a record with a
       missing transition.
     - 4-cycle and bench times recorded in the benches document; the estimator test passes.
   * - R6
     - The offset budget used a device coefficient as a pair coefficient.
     - serious
     - Pair devices of 2.5 um2 or more, cross-coupled devices of 0.85 um2
       or more.
     - offset bench at every corner, 30 samples. The 300-sample make target
       split by device group is not run yet.
     - sigma 4.7 mV tt, 3.4 mV ss_cold, 9.8 mV ff_hot (limit 10); ff_hot has a design note.
   * - R7
     - ENOB at exactly fs/5 is degenerate.
     - moderate
     - Coherent tones at 100.2 and 10.1 MHz with a random phase.
     - not run yet (model not built).
     - not run yet.
   * - R8
     - A moving input during CAL leaves the shunt path lagging.
     - moderate
     - Inputs are held at their common mode during CAL.
     - not run yet (model and CAL transistor bench not built).
     - not run yet.
   * - R9
     - A double failure kept twin A at code 15 even when it failed high.
     - moderate
     - Each flag records the side on which its twin failed.
     - not run yet (calibration logic not built).
     - not run yet.
   * - R10
     - A deck with SEL open measures both twins.
     - moderate
     - The ramp deck drives SEL and PD so that exactly 15 slices run.
     - ramp bench.
     - ramp bench with SEL and PD driven.
   * - R11
     - The weak-inversion trim step follows absolute temperature.
     - moderate
     - The 27 C step is held between 3.6 and 4.2 mV.
     - trim bench at every corner. Slow-hot and fast-cold runs are not run
       yet.
     - steps 3.85 to 4.67 mV at tt, so the end codes exceed 4.2 mV; 3.56 to 4.72 mV over the corners.
   * - S1
     - If a reset drew new mismatch, every bisection step would test a
       different comparator and the sigma would read low.
     - serious
     - The offset bench repeats its first point after the search and
       compares the core output.
     - own row mismatch_held on every offset sample.
     - repeat change 0.05 uV or less on all 90 samples, so mismatch is held across reset.
   * - S2
     - A reversed trim polarity passes every transistor row, because no
       bench enters calibration mode.
     - serious
     - The code polarity is part of the trim DAC's port definition, and the
       trim bench prints signed steps, so a reversed DAC fails trim_step.
     - trim bench. A transistor run of one trip point in CAL mode is not run
       yet.
     - trim steps positive at every corner; CAL run not built.
   * - S3
     - The resolve bench never preceded a 5 mV input with an opposite
       decision, so a slow tracking time constant would pass.
     - serious
     - Each +-5 mV sample follows the opposite full scale.
     - resolve bench, both signs, trips 1, 8 and 15.
     - every small sample decided correctly, worst resolve 1.09 ns at ff_hot to 1.21 ns at ss_cold.
