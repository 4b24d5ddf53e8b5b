=========================================
waktrim design review: findings and cover
=========================================

1. Scope
========

The architecture was reviewed before design work by readers who had no part
in the plan and worked concrete cases step by step (R1 to R11). A second review of
the plan added cases S1 to S3. A review of the first circuit, its benches and
its run times added R12 to R23, R28 and R29, and a review of the plan of work
after it added R24 to R27, which belong to the layout, the model and the
calibration logic. A review of the built macro added R30 to R38, and a
review of the plan of work after it R39 to R44. Rows R31 to R35, R37, R38
and R41 belong to later work and are added when it is built. Each finding
below names its failing case, its severity,
the fix taken into the circuit or the benches, and the bench or run that
covers it. The results are schematic figures from the sign-off run of
revision 925a75b, before the front end was drawn, unless a row names another
run; the README gives the figures on the extracted front end. "Not run yet"
marks a test that belongs to a part of the macro that is not built.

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
     - missed, now judged at the sampling instant (R15).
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
     - worst series switch 507 ohm at ss_cold, 262 at tt, 181 at ff_hot; the kick is missed (R18).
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
     - superseded by R12: the second-decision bench read 4.7, 3.4 and 9.8 mV; the first decision now reads 2.6, 2.5 and 3.1 mV.
   * - R7
     - ENOB at exactly fs/5 is degenerate.
     - moderate
     - Coherent tones of 821 and 83 cycles in 4,096 samples (100.2 and
       10.1 MHz) with a random phase per model instance; DNL and ENOB before
       trim are printed beside the figures after trim.
     - pytest (tests/test_linearity.py): an ideal quantiser reads 3.96 +-
       0.02 bits on both tones, a half-amplitude sine about one bit less,
       exactly fs/5 and a repeating record are refused; model bench.
     - pytest passes. Model, sign-off run of revision 7b77f88: ENOB at
       100.2 MHz at least 3.94 bits after trim and 3.90 before in 1,500
       instances, DNL at most 0.11 LSB after trim and 0.32 before.
   * - R8
     - A moving input during CAL leaves the shunt path lagging.
     - moderate
     - Inputs are held at their common mode during CAL.
     - CAL sine bench (make cal-sine, outside CI): one slice with static
       inputs beside one under a full-scale 100.2 MHz sine, searched and
       then held at the static flip code for 40 edges, tt and ss_cold,
       extracted front end. The model variant was not built, because the
       model never reads the inputs in CAL.
     - static inputs found code 8, the sine code 1 at both corners. Gate lag at the sampling instants 67.3 mV at tt and 116.1 mV at ss_cold (core input error 125 and 211 mV), and 20 and 16 of 40 decisions at code 8 differ from the static case (design note on the CAL search under a moving input).
   * - R9
     - A double failure kept twin A at code 15 even when it failed high.
     - moderate
     - Each flag records the side on which its twin failed.
     - sequencer bench (logic bench, Icarus) with trips seeded high-high,
       low-low, high-low and low-high, then the transition of each kept
       twin with CAL low against the seeded offsets.
     - A kept at code 0 after failing high and at code 15 after never
       flipping, 11.95 to 13.55 mV from the trip against 74 to 76 mV at
       the other end code (logic bench, ``signoff sim``).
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
     - decided steps 4.15 to 4.38 mV at tt, inside 3.6 to 4.2 mV only at the lower codes; 3.80 to 4.74 mV over the corners (R20). The slow-hot and fast-cold runs are not made yet.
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
     - trim bench; cal bench (R19), and the reversed polarity run once on a
       copy at tt.
     - decided trim steps positive at every corner; with the polarity
       reversed the twins seeded in range were high at code 0.
   * - S3
     - The resolve bench never preceded a 5 mV input with an opposite
       decision, so a slow tracking time constant would pass.
     - serious
     - Each +-5 mV sample follows the opposite full scale.
     - resolve bench, both signs, trips 1, 8 and 15.
     - every small sample decided correctly, worst resolve 1.09 ns at ff_hot to 1.21 ns at ss_cold.
   * - R12
     - The offset bench read the second decision, which carries the memory
       of the first, and gave 13.2 mV sigma at ff_hot once the first decision
       was judged.
     - serious
     - The first decision is read while the first latch holds it, and the
       run stops just after. The front end was resized from an offset split
       by device group (cross-coupled pair 9.6 um2, loads four times the
       area).
     - offset bench, 30 samples at every corner (offset_sigma). The
       300-sample make target at ff_hot is not run yet.
     - sigma 2.58 mV tt, 2.55 mV ss_cold, 3.06 mV ff_hot at trip 8 (13.2 mV at ff_hot before); the 300-sample run not made.
   * - R13
     - The offset was measured at trip 8 only.
     - serious
     - Trips 1 and 15 are bisected in the same deck at their worst common
       mode (0.675 V and 0.725 V).
     - own rows offset_sigma_t1 and offset_sigma_t15, 30 samples at every
       corner.
     - trip 1: 2.09, 2.12, 2.55 mV; trip 15: 2.46, 2.42, 2.85 mV (tt, ss_cold, ff_hot).
   * - R14
     - The pair-drain short conducted through regeneration and carried the
       previous decision into the threshold, up to 4 mV at ff_hot.
     - serious
     - The short is gated by the output equaliser pulse, so it conducts only
       at the start of tracking.
     - memory bench at trips 1, 8 and 15, nominal, every corner (own row
       decision_memory, 1 mV); margin bench (own row regen_cascode_draw).
     - missed: 2.50 mV tt, 4.06 mV ss_cold, 2.19 mV ff_hot at the worst trip; the equaliser leaves about 5 mV on the output at ss_cold and the reference gates carry the regeneration kick; three trials in the design notes on decision memory; pending. The cascode draw in regeneration fell from 40 to 69 uA to 6.3, 5.7 and 7.8 uA.
   * - R15
     - The headroom row judged the cascodes at the end of regeneration and
       left the tails out; the replica gate at 3/4 of AVDD left the cascodes
       16 to 21 mV at ff_hot.
     - serious
     - Every signal-path device is judged at the sampling instant with
       full-scale inputs both ways; tails of L 1 um from the bias diode's
       unit; the replica gate at VREFP plus 25 mV.
     - margin bench at every corner (own rows headroom, regen_cascode_draw,
       ref_switch).
     - missed: least margin -64.4 mV tt, -85.9 mV ss_cold, -58.6 mV ff_hot, all at full-scale inputs; with the input at the trip the top pair keeps -30 mV at ss_cold, because VBC is capped at AVDD - 47 mV; tails keep 19.5 mV or more; pending with two recorded attempts. Series switch 262, 507 and 181 ohm.
   * - R16
     - Tail starvation at the end trips leaves a threshold error that a CAL
       search cannot see.
     - moderate
     - Tails of L 1 um (R15).
     - cal bench at trips 1 and 15, every corner (own row cal_residual).
     - missed: the offset left after the search is 5.08 mV tt, 6.64 mV ss_cold and 6.64 mV ff_hot at the worst of trips 1 and 15 against 4 mV; the pair transconductances still differ between CAL and normal mode at the end trips; pending.
   * - R17
     - resolve_ns mostly measured the clock, at a fixed 5 mV from the ideal
       level, and a missing sample printed nothing.
     - moderate
     - The small inputs sit 5 mV beyond the slice's own bisected threshold,
       the core swing at CK falling is printed, and an undecided sample
       prints the full window.
     - resolve bench at every corner (rows resolve, late_step, core_swing);
       make resolve-seeds over five mismatch seeds at ff_hot, outside CI.
     - resolve 1.12 ns tt, 1.21 ns ss_cold, 1.08 ns ff_hot; core swing 457, 439 and 441 mV or more; no wrong decision. The five-seed run was made on the earlier front end only (design note on the threshold moved by the last decision).
   * - R18
     - Input load, kick and wire resistance were not measured.
     - moderate
     - Input, tap, spine and bias wires as pi segments per trip point with
       the Metal3 sheet resistance.
     - kick bench, whole ADC with 15 active and 15 disabled slices (own row
       kick, 1 mV).
     - missed: kick 1.29 mV tt, 1.69 mV ss_cold, 1.23 mV ff_hot, mostly from the reference gates; pending.
   * - R19
     - CAL mode was never run on transistors.
     - moderate
     - None needed in the circuit.
     - cal bench, trips 1 and 15, seeded offsets in and out of range, every
       corner (own rows cal_code_t1a to cal_code_t15b and cal_residual). A
       reversed DAC polarity was run once on a copy at tt.
     - codes 16, 12, 5 and -1 at every corner as seeded; residual as in R16.
   * - R20
     - The trim threshold was a two-probe extrapolation never checked
       against decisions.
     - moderate
     - The trim bench bisects the first decision at all 16 codes of trips
       1, 8 and 15; the decided step read up to 5.1 mV at tt with a 3 uA
       unit, so the unit is now 2.55 uA.
     - trim bench at every corner (trim_step); the planted fault of traded
       DAC weights.
     - decided steps 4.15 to 4.38 mV tt, 3.80 to 4.15 mV ss_cold, 4.50 to 4.74 mV ff_hot, monotonic, 0.12 mV bracket; the two-probe figures had read about 12% low.
   * - R21
     - The model bench's own transistor ramp was under-budgeted.
     - moderate
     - The agreement row takes the transistors' transitions from a 32-cycle
       whole-ADC ramp inside the model bench's nominal run, each interpolated
       from its running core's output just before the core clock rises.
     - model bench, nominal run at tt (agreement); the short ramp against
       the 128-cycle ramp once outside CI (benches document).
     - agreement 0.032 LSB in the sign-off run of revision 7b77f88. Its
       short ramp against the 128-cycle ramp of the same run (outside the
       check): transitions 2.2 mV lower on average and within 5.2 mV
       (0.10 LSB), while the long ramp's own reading is quantised to its
       6.6 mV sample spacing.
   * - R22
     - CI time.
     - serious
     - DAC sinks as four instances with m = 1, 2, 4 and 8 (152 to 141 PSP
       devices a slice), slice benches stopped after the first decision.
       The 30-minute aim is missed: each 128-cycle ramp takes about an hour
       of CPU.
     - CPU time of every bench in the benches document.
     - 4,525 PSP devices; ramps 52.6, 47.4 and 54.7 CPU minutes (target 40 missed), the whole run about 85 minutes on 8 cores and about 500 CPU minutes (bench record).
   * - R23
     - Latency a constant in the deck; codes_present and resolve called met
       though not extracted; the worst switch resistance started at 0; the
       slice benches lacked the other slices' gate load and the root clock.
     - low
     - The ramp finds its latency from a full-scale marker (own row
       ramp_latency); the README says schematic; the worst switch
       resistance starts at -1e12 ohm. The slice benches' clock still does
       not come through the root buffer and spine.
     - ramp bench; margin bench.
     - latency 1.68, 1.77 and 1.61 periods (1.86 at 1 GS/s); switch resistance as in R15.
   * - R24
     - Listed with its layout, front_end would lose preamp_latch and
       trim_dac if they left the cell list, because its schematic
       instantiates them and the margin bench reads their devices by name.
     - serious
     - Both children stay listed in both configurations. The margin bench
       stays a schematic bench and says so in its figures.
     - lvs and pex of front_end in both configurations; margin bench.
     - LVS matches 69 devices and 20 ports in the sign-off run of revision
       ed9d4b3, and every slice bench runs the extracted netlist; margin
       figures are schematic.
   * - R25
     - The trim-DAC fault patched the schematic of trim_dac, which no bench
       simulates once the front end comes from its layout, so trim_step
       would pass and the fault would not be caught.
     - serious
     - The slip was first drawn by a patch to the layout script (code bits
       of DAC bits 2 and 3 crossed on the steering gates), but a front end
       that no longer matches its schematic is never simulated from the
       project's extraction, so trim_step gave no value. It was replaced by a
       slip in the bias cell, which stays schematic: the DAC reference diode
       with three of its four unit fingers, so every DAC unit carries a third
       more. A layout slip (reference gates crossed) is caught by LVS.
     - fault dac_reference_short_finger in signoff/waktrim.toml; fault
       reference_gates_crossed in signoff/front_end.toml.
     - reference_gates_crossed caught by LVS in the sign-off run of
       revision ed9d4b3. dac_reference_short_finger on revision 912a298:
       trim steps of 5.32 to 5.79 mV at tt, 4.97 to 5.44 mV at ss_cold and
       5.91 to 6.26 mV at ff_hot, beyond 5 mV; the fault check's verdict
       was not completed. Caught in the sign-off run of revision 46f8752
       (six-deck trim bench): steps of 5.32 to 5.67, 4.97 to 5.32 and 5.91
       to 6.14 mV.
   * - R26
     - A DAC mirror at twice its ratio moved no model figure, because the
       model takes the doubled step from the same block runs.
     - serious
     - The model fault is a ladder segment drawn at the wrong length
       (2.65 um where the others are 1.65 um). CAL trims each comparator
       against its own tap, so the tap error stays in the DNL. The model
       takes its ladder from the same DC run as its offsets.
     - fault ladder_segment_long in signoff/waktrim.toml, fails dnl_yield.
     - caught in the sign-off run of revision 7b77f88: the three samples kept
       70.6, 69.2 and 73.8% of the instances within 0.25 LSB, against 95%.
   * - R27
     - waktrim_ctrl ran only against a model, and the CAL bench steps its
       own codes, so a slip in code bit order or SEL polarity between the
       logic and the macro's pins would pass every bench.
     - serious
     - The cal_logic bench lets waktrim_ctrl, co-simulated in Icarus through
       d_cosim, search trip 1 on transistors with twin A seeded out of range,
       then shifts the trim register through SDI and SDO and compares every
       pin level with the register.
     - cal_logic rows in signoff/waktrim.toml at tt, ss_cold and ff_hot.
     - every cal_logic row met at tt, ss_cold and ff_hot in the sign-off
       run of revision 7b77f88 (extracted front end): twin A high at code 0
       and flagged, twin B kept at code 3, 3 and 4, no SDO or pin error.
       The bench also found SDO undriven in waktrim_ctrl, now driven from
       code_a[0].
   * - R28
     - New sample rows would run at tt alone.
     - moderate
     - Every sample row lists all three corners.
     - offset_sigma_t1, offset_sigma_t15 and mismatch_held at every corner.
     - all three corners run.
   * - R29
     - The ramp's time-out left 12% of margin.
     - serious
     - Every time-out is at least 1.5 times the bench's recorded time (ramp
       100 minutes).
     - bench record in the benches document.
     - ramp runs 47.4 to 54.7 CPU minutes at 500 MS/s and 34.7 at 1 GS/s, time-out 100 minutes.
   * - R30
     - The trim step left its window inside the operating range (trip 15
       5.55 to 6.38 mV at 1.08 V and 85 C, trip 8 3.21 to 3.68 mV at
       ff, 1.32 V, -20 C), because the DAC unit was a fixed copy of IBIAS
       while the pairs' gm falls with temperature; and the end trips lost
       headroom at the trip point at low supply and hot.
     - serious
     - The DAC reference is 4/31 of the split current of a replica of one
       core pair whose gates sit 1/8 of VREFP - VREFN apart, so the unit
       follows gm (design note on the bias cell). The step still grows
       about 18% from 1.32 to 1.08 V at 85 C, from the share of the step
       gained after sampling in the core. The headroom row was split into
       trip-point and full-scale cases; a clocked capacitor level shifter
       for VBC was built and settled below the present VBC, and the stack
       budget shows that no VBC closes the trip point at 1.08 V and 85 C
       with the present front end (design note on the stack budget at the
       trip point).
     - trim_step in signoff/waktrim.toml and trim_step_t1, trim_step_t8,
       trim_step_t15 in signoff/crossings.toml (ss_hot, ff_hot_low,
       ff_cold); headroom and headroom_trip in both.
     - continuous-integration run of revision 08b05d5 (extracted front
       end): trim steps of 3.45 to 3.68 mV at tt and ss_cold and 3.21 to
       3.80 mV at ff_hot, and 3.80 to 4.27, 4.03 to 4.73 and 3.21 to
       3.45 mV at ss_hot, ff_hot_low and ff_cold, all monotonic (3.21 to
       6.38 mV before); the aim of 3.5 to 4.5 mV is missed at ff_hot,
       ff_hot_low and ff_cold. headroom_trip 7.5, -28.1 and 20.9 mV at the
       sign-off corners and -83.8 and -96.3 mV at the crossings (schematic),
       open with three recorded attempts.
   * - R36
     - Two stacked diodes held the IBIAS pin at 0.955 V at ss_cold, leaving
       a host's source 125 mV, and power-down grounded the pin.
     - moderate
     - One diode at the pin behind a series switch that opens in
       power-down, and the mirror cascode biased from a branch of its own.
       Every bench feeds IBIAS from a host-side PMOS mirror.
     - bias bench, rows ibias_pin (0.65 V) and ibias_pd_current (100 nA).
     - IBIAS pin at 0.387, 0.526 and 0.310 V at tt, ss_cold and
       ff_hot, and 0.4, 0.004 and 18 nA in power-down (schematic,
       continuous-integration run of revision 08b05d5).
   * - R39
     - The CI budget contradicted itself, and the planned additions would
       have taken the run past 118 minutes with the configurations run one
       after another.
     - serious
     - One budget (100 minutes on 8 cores on the slower machine, no run over
       65). The trim bench bisects each code in a narrow window about the
       line through codes 0 and 15, and the configurations run side by side
       (design note on the continuous-integration time).
     - the whole .ci/run, timed.
     - continuous-integration run of revision 08b05d5: 59 minutes and
       394 CPU minutes on 8 cores, the trim bench 10.7 to 12.3 CPU minutes
       a corner (22.6 to 24.7 before, on another machine; 15.8 against 10.0
       minutes at tt on one machine, design note on the
       continuous-integration time).
   * - R40
     - A capacitor level shifter would start unshifted in every bisection
       that starts from a fresh operating point.
     - serious
     - The shifter was not adopted (R30), so no node without a DC path was
       added. Its preset by an initial condition is described in the design
       note on the stack budget at the trip point, and the comparison of a
       preset first decision with one after a full start-up was not run.
     - not run, because nothing uses the shifter.
     - not run.
   * - R42
     - The planted trim-DAC fault enlarged the unit by a third and would not
       be caught once the step sat under 3.75 mV.
     - serious
     - The slip is restated against the gm-replica reference: the DAC
       reference diode with two of its four unit fingers, which doubles
       every unit.
     - fault dac_reference_short_finger in signoff/waktrim.toml, fails
       trim_step.
     - caught in the continuous-integration run of revision 08b05d5:
       steps of 6.61 to 7.20 mV at tt and ss_cold and 6.61 to 7.08 mV at
       ff_hot, against 5 mV.
   * - R43
     - Kick and the trim step at trip 8 were asked for at every crossing but
       had no row there.
     - serious
     - signoff/crossings.toml judges kick, CAL residual, resolve, late step,
       core swing, decision memory, both headroom rows and cascode draw at
       ss_hot and ff_hot_low, and the trim step at trips 1, 8 and 15 there
       and at ff_cold.
     - signoff/crossings.toml in CI.
     - continuous-integration run of revision 08b05d5: the trim step met
       at every crossing, resolve met, the kick bench stopped at its input
       check at both corners, and the other rows are open in
       signoff/pending.
   * - R44
     - Splitting the headroom row was counted as an attempt on its
       full-scale cases.
     - moderate
     - The split is not counted. The level shifter was tried on both sets
       of cases and made the full-scale cases worse (-104.7 to -232.6 mV at
       the level it was meant to give). It is recorded as the third attempt
       on the full-scale cases, beside the analysis in the design note on
       the stack budget at the trip point, and the row stays pending.
     - headroom row, pending.
     - see R30.
   * - R45
     - Latency and ramp-error rows read as CLK pin to D and as trimmed parts.
     - moderate
     - Rows name the core clock edge and nominal devices at code 8; a
       sentence gives the clock delay.
     - datasheet 4.1, 4.2, README.
     - documents only.
