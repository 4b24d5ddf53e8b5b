===========================
waktrim benches and CPU use
===========================

1. Benches
==========

Every bench but logic is a plain ngspice deck in benches/ whose post
script, where it has one, calls the measurement package in waktrim/. The
logic bench is a command bench (tb/run_logic.sh) that runs two Icarus
testbenches once, with no corner. The sign-off tool supplies
the corner, the kit models and the leaf cells, and runs each deck once per
corner (and once per mismatch sample for the offset bench). The table lists
the benches.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Bench
     - Circuit and stimulus
     - Figures
   * - ramp
     - Whole ADC (30 slices, ladder, bias, clock root). SEL low and PD low, so
       the 15 A twins run and the 15 B twins are powered down. The first
       sampling edge at the cores sees the top of full scale and the next two
       the bottom, then a 128-cycle ramp of VINP - VINM runs over full scale plus one LSB,
       50 ohm per side, clock through 50 ohm with 30 ps edges, 10 fF on every
       output bit, code 8 on every A twin. The latency is the time from the
       first bottom sample's edge on the core clock of trip 8, twin A, until
       the last DOUT bit falls, and every word is read half a period after
       that.
     - codes_seen, latency_cycles, transition_error_lsb of each trip point,
       bubbles, power_mw and the power of AVDD, DVDD, the reference pins and
       IBIAS
   * - offset
     - Three slices at trips 1, 8 and 15 with their twin muxes as load,
       references from the ladder, the bias cell with the bias wire load,
       code 8. Each slice has its own input sources and bisection. Trip 1
       runs at 0.675 V common mode and trip 15 at 0.725 V, where their
       headroom is least, and trip 8 at 0.70 V. Every point is a fresh
       transient after alterparam and reset that stops just after the first
       decision is read from the first latch at 1.75 periods, while the latch
       still holds it (at ss_cold the core clock falls 0.33 ns late, and at
       1.25 periods the latch was still moving). Five points over +-32 mV
       give a 2 mV bracket, and a threshold outside it fails the run. The
       first point is then repeated as an operating point.
     - offset_t1_mv, offset_mv (trip 8), offset_t15_mv (one each a sample,
       against the slice's own ladder taps), bracket_mv, repeat_uv (largest
       change of a tracking core output when the first point is repeated)
   * - memory
     - The three slices of the offset bench at 0.70 V, no mismatch, because
       memory is the same in every slice. Each run samples +FS, a test input,
       -FS and a second test input, and each test input has its own bisection
       (seven points over +-20 mV, a 0.31 mV bracket). The full-scale
       decisions are checked as well.
     - memory_mv (difference of the thresholds after the two polarities, one
       a trip point), after_positive_mv, after_negative_mv, bracket_mv
   * - trim
     - Command bench (benches/trim.py). A first deck bisects codes 0 and 15
       of every trip over +-64 mV about the threshold that a 4.5 mV step
       from the middle code gives (seven points, a 1 mV bracket), which
       holds steps of about -3.5 to 12.5 mV. Two decks a trip then run side
       by side, each with 8 slices, one for each of codes 0 to 7 or 8 to 15,
       on its own ladder and bias fixture, no mismatch. Each code is
       bisected over +-1.875 mV about the line through codes 0 and 15 (five
       points), on the grid of a nine-point bisection over +-30 mV about
       its 4.5 mV threshold, so it ends in the same 0.12 mV bracket. A half
       with a code that is not bracketed is bisected again with nine points
       over +-30 mV about the line, and a code outside that fails the run,
       as does an end outside its window. Each slice holds its code from the
       operating point and has its own input sources, and every point
       starts after a reset, as in the offset bench. The first decision is
       read from the first latch at 1.75 periods, while its output stage
       holds it, and the run stops before the third sampling edge.
       TRIM_DECKS, where it is set, limits the decks that run at once.
     - step_mv for the 15 steps of each trip (positive when a higher code
       lowers the threshold), range_mv, threshold_mv of every code against
       the trip's own ladder taps, bracket_mv, wide_halves (halves bisected
       again over +-30 mV), cpu_min
   * - resolve
     - Three slices at trips 1, 8 and 15, code 8. Each slice's threshold is
       first bisected by its first decision (seven points over +-48 mV, a
       0.75 mV bracket). The +5 mV sample is then placed 5 mV above the
       highest input that decided 0, and the -5 mV sample 5 mV below the
       lowest input that decided 1, so the overdrive is 5 mV or a little
       less. Each small sample follows the opposite full scale. Six more
       samples alternate small inputs with a full-scale step to the other side
       0.1, 0.5 and 0.9 ns after the sampling edge at the core. The first
       bisection run measures the clock insertion delay that the schedule is
       shifted by.
     - resolve_ns (sampling edge to the first latch output at 90% of its
       swing, or the whole two-period window when a small sample decides
       wrong or not at all), core_swing_mv (core differential output at CK
       falling, signed toward the expected decision), threshold_mv,
       wrong_decisions
   * - margin
     - Trim DAC and core with their first latch, the bias cell with the gate
       load of the other slices, no mismatch. Trips 1, 8 and 15, common mode
       0.675, 0.70 and 0.725 V, each with the input 10 mV above the trip and
       at full scale both ways, code 8. Every signal-path device (pairs,
       cascodes, tails, DAC sinks and DAC cascodes) is judged 20 ps before CK
       rises at the core, the cross-coupled pair once it carries half the
       tail current.
     - trip_margin_mv (least Vds - Vdsat with the input at the trip point,
       30 mV or more asked) and least_margin_mv (the same with full-scale
       inputs), each with its trip, common mode, case and device, the same
       by device group and case, cascode_draw_ua (what the cascode on the
       high output draws beyond its DAC share while the core regenerates),
       switch_ron_ohm (worst series reference switch, 200 ps before the edge)
   * - bias
     - The bias cell alone, fed from the host-side PMOS mirror at AVDD, its
       references at 0.90 and 0.50 V, and the wire and gate load of 30
       slices on each line. One operating point with PD low, then one with
       PD high and the host's source still on.
     - pin_v (IBIAS pin with 50 uA flowing), pd_pin_na (pin current in
       power-down), dac_reference_ua, the current of every branch and the
       level of every bias line
   * - kick
     - Whole ADC as in the ramp bench, 16 sampling edges of full-scale steps
       and a short staircase up and down (kick and CAL benches document).
     - kick_mv (decision-dependent change of input minus reference at the
       sampling instant), wrong_decisions
   * - cal
     - Trips 1 and 15 as trip_point cells with their ladder taps, the bias
       cell and the root clock buffer, offsets seeded in and out of the trim
       range, CAL search from code 0 upward, then the threshold with CAL low
       at the code found (kick and CAL benches document).
     - code of each twin, residual_mv of the kept twins
   * - model
     - Command bench (benches/model.py) at tt, with no mismatch and in three
       mismatch samples. It runs two decks with the sign-off header and
       cells: a DC balance of 30 front ends on the ladder and bias cell, and
       the memory deck with static balances, noise, timing, an AC run and a
       clocked bisection at code 0 first. The nominal run adds a 32-cycle
       whole-ADC ramp. 500 model instances a sample (one in the nominal run)
       then run waktrim_ctrl's search and 4,096-sample sine records in
       Verilator (design note on the real-number model).
     - dnl_yield_pct, enob_yield_pct, enob10_yield_pct, offset_after_mv and
       the same before trim, agreement_lsb (nominal run), the model's
       parameters (step_mv, noise_uv, tau_ps, memory_mv, kappa and others)
       and cpu_min
   * - logic
     - Icarus, no corner. The sequencer testbench runs waktrim_ctrl (default
       SETTLE, VOTES and WAKE) around the macro model on a seeded instance of
       15 trips, CTRL_CLK at 125 MHz less 250 ppm against a 500 MHz sampling
       clock, DOUT through the model's 3.5 ns latency and the controller's
       synchronisers. The reset test drives the controller alone with unknown
       and random inputs (design note on the calibration logic benches).
     - failures (every check of the sequencer testbench that failed),
       reset_unknowns (output bits found unknown after reset)
   * - cal_logic
     - Trip 1 as in the CAL bench, its CAL, SEL and code pins driven by
       waktrim_ctrl, which runs in Icarus inside ngspice (d_cosim). Twin A
       is seeded -45 mV and twin B -20 mV, the control clock runs at
       500 MHz with SETTLE 10, VOTES 3 and WAKE 16, and DOUT of trips 2 to 15
       is held high. After DONE, PD is high, the sampling clock stops and
       270 bits of a pseudo-random pattern are shifted through SDI (design
       note on the CAL search run by the trim logic).
     - code_a, code_b, sel, flag_a, high_a, flag_b, high_b and fail of
       trip 1, tied_high_errors, shift_errors (SDO against the register as
       the ports define it), pin_errors (pin levels against the register at
       every edge)

2. Run time
===========

Every ngspice run uses one thread, so the time of a run on a core of its own
is its CPU time. Device evaluation takes about 90% of a whole-ADC transient
(an 8 ns profile of the ramp deck at tt spent 100 s of its 110 s of transient
analysis loading devices, with 4.0 Newton iterations per time point and 25% of
the time points rejected), so the time follows the device count. The slice
was cut from 152 to 141 PSP devices (the DAC sinks as four instances with m =
1, 2, 4 and 8), and the whole ADC holds 4,525. The wire pi segments changed
the time of that profile by less than 4%. The ramp deck keeps KLU and reltol
1e-3, the slice benches reltol 1e-4, and every deck keeps gear and the
default trtol, because trap and a looser trtol changed decisions.

The table lists the time of each run in the continuous-integration run of
revision 08b05d5 on 8 cores, with the run of revision 46f8752 in brackets.
The two runs were made on different machines, and the same revision has
taken 1.7 times as long on the slower one (design note on the
continuous-integration time), so the brackets compare machines as well as
decks, except for the trim bench, whose change is measured on one machine
below. For a deck it is ngspice's own figure at the end of the run
(rusage, which in this build prints the elapsed time of the run, or the sum
of the analysis times where the deck prints only those), taken while 8 or
more runs shared the 8 cores. For the trim and model command benches it is
the CPU time of their ngspice and Verilator children, which they print as
cpu_min, since their decks run side by side. The time-out of each bench in
its configuration is given beside it.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Bench (46f8752 in brackets)
     - Runs
     - tt
     - ss_cold
     - ff_hot
     - Time-out
   * - ramp, 128 cycles, 500 MS/s
     - 1 a corner
     - 37.5 min (61.7)
     - 34.2 min (57.0)
     - 37.4 min (61.5)
     - 110 min
   * - ramp, 128 cycles, 1 GS/s (stretch)
     - 1 at tt
     - 23.0 min (34.0)
     -
     -
     - 110 min
   * - kick
     - 1 a corner
     - 4.7 min (5.9)
     - 4.0 min (5.0)
     - 4.4 min (5.8)
     - 20 min
   * - cal
     - 1 a corner
     - 3.6 min (6.5)
     - 3.5 min (6.2)
     - 4.1 min (6.7)
     - 30 min
   * - cal_logic
     - 1 a corner
     - 7.3 min (13.1)
     - 7.2 min (12.4)
     - 7.2 min (13.4)
     - 35 min
   * - offset, 30 samples a corner
     - 90
     - 0.50 to 0.77 min a sample, 18.1 in all (34.6)
     - 0.49 to 0.73 min, 17.7 in all (30.7)
     - 0.44 to 0.69 min, 16.8 in all (32.6)
     - 30 min a run
   * - trim, six decks side by side, CPU time
     - 1 a corner
     - 12.3 min (24.7)
     - 10.7 min (23.8)
     - 10.7 min (22.6)
     - 45 min
   * - resolve
     - 1 a corner
     - 3.1 min (8.0)
     - 3.5 min (8.1)
     - 4.5 min (5.6)
     - 30 min
   * - memory
     - 1 a corner
     - 2.0 min (2.3)
     - 1.6 min (2.1)
     - 1.6 min (2.1)
     - 30 min
   * - margin (sum of analysis times)
     - 1 a corner
     - 1.0 min
     - 1.0 min
     - 1.0 min
     - 30 min
   * - bias
     - 1 a corner
     - 0.6 s
     - 0.3 s
     - 0.3 s
     - 30 min
   * - front end, core_resolve (signoff/front_end.toml)
     - 1 a corner
     - 0.3 min (0.6)
     - 0.4 min (0.5)
     - 0.4 min (0.6)
     - 30 min
   * - model, nominal run with the 32-cycle ramp, CPU time
     - 1 at tt
     - 14.8 min (23.1)
     -
     -
     - 45 min
   * - model, mismatch samples, CPU time
     - 3 at tt
     - 5.3 to 6.0 min (8.8 to 9.5)
     -
     -
     - 45 min
   * - logic, Icarus (user time of iverilog and vvp, see below)
     - 1
     - 4 s
     -
     -
     - 5 min

The trim bench now bisects every code with five points in place of nine
(section 1). It was run at tt with ``signoff sim``, before the change one
trip at a time (two decks side by side) and after it both one trip at a
time and all three in one run with one deck at a time (TRIM_DECKS=1),
because at most three ngspice runs could share the machine, which carried
other work (load average 5 to 6 on 8 cores). The CPU time is the bench's
cpu_min.

==========================  ============  ============  ==================
Run at tt                   Before        After         After, one run
==========================  ============  ============  ==================
Trip 1                      5.80 min      3.32 min
Trip 8                      4.69 min      3.40 min
Trip 15                     5.28 min      3.25 min
Trips 1, 8 and 15           15.77 min     9.97 min      9.50 min
==========================  ============  ============  ==================

The steps below were the same before and after, each known to one bracket
(0.117 mV), but the last step of trip 15, which reads 4.149 mV after the
change against 4.266 mV before. There the threshold of code 15 moved up by
one bracket, because its first decision at 318.711 mV came out 0 after the
change and 1 before it, with the other slices of the deck at other inputs.
The other 47 thresholds were the same.

=====  ======================================================================
Trip   Steps at tt from code 0 to 1 onward (mV)
=====  ======================================================================
1      4.266 4.148 4.149 4.149 4.031 4.149 4.031 4.148 4.032 4.149 4.148
       4.032 4.148 4.266 4.265
8      4.266 4.266 4.149 4.031 4.148 4.148 4.031 4.148 4.031 4.148 4.031
       4.149 4.148 4.148 4.266
15     4.265 4.149 4.148 4.149 4.148 4.032 4.149 4.031 4.149 4.032 4.148
       4.032 4.149 4.266 4.266 (4.149 after the change)
=====  ======================================================================

The figures of one deck differ by up to 25% with the load of the machine
(the resolve bench ran beside the six-deck trim runs here), so the time point
and iteration counts in the kick and CAL benches document and in the design
note on the CAL search run by the trim logic are the better measure for a
single deck. The CAL bench switches SEL between its two searches by alter
instead of a reset, and runs the searches (about three quarters of its time)
at reltol 1e-3. Every code, decision and
residual was the same as before that change at all three corners
(``signoff sim`` runs of revision fec559a). Its bisection runs, and those of
the offset and trim benches, still start after a reset (design note on the
continuous-integration time).

The extracted front end carries 433 capacitors a slice and the same 65 MOS
devices as the schematic, and the bias cell added 20 devices with its gm
replica and the new IBIAS pin, so the whole ADC holds 4,545 PSP devices. The extracted runs take
10 to 35% longer than the schematic's. On this machine the 128-cycle ramp
meets the longest run's 45 minutes (34 to 38) but not its target of 40 CPU
minutes at every corner, and the four ramps (132 minutes) meet their budget
of 150. The trim bench (11 to 12 minutes a corner) and the CAL bench (3.5 to
4.1) remain over their budgets of 4 and 3 minutes, because every bisection
point of their many slices starts from a gmin-stepped operating point. The
model bench meets 15 minutes nominal (14.8) and 8 minutes a sample (5.3 to
6.0).

In the run of revision 08b05d5 the spec check of signoff/waktrim.toml took
40 minutes (2,406 s) and its fault check 7 minutes (400 s). The crossings
configuration started when waktrim.toml ended, 12 minutes for its rows
(693 s, 49 CPU minutes: trim 8.7 to 9.8 minutes a corner, kick 3.5 to 4.0,
CAL 3.2 to 3.6, memory 1.3 to 1.5, resolve 1.1 to 1.2, margin 1.0), beside
the front end's configuration. The whole .ci/run took 59 minutes of wall
time and 394 CPU minutes (user and system time of /usr/bin/time). The run
of revision 46f8752 took 66, 12 and 79 minutes and 589 CPU minutes on
another machine, where an earlier revision ran 1.7 times as long as on a
faster one, so the slower machine may need about 100 minutes for this
revision. The whole run meets the budget of 100 minutes on this machine and
misses the aim of 30. A second run on revision 6fd02ad gave every figure
the same in 63 minutes and 419 CPU minutes.

The logic bench has no ngspice run. Its time is the user time of its
iverilog and vvp children as bash's ``times`` prints it at the end of
tb/run_logic.sh (in command.log of the run). Runs of the testbenches on
the shared machine took 11.2 to 23.7 s, the last one 23.7 s. The transition
sweeps of the sequencer testbench take about half of it (a copy without them
ran in 5.8 s where the whole testbench took 11.2 s), and the reset test
about 0.1 s. These figures come from ``signoff
sim signoff/waktrim.toml logic --corner tt`` and ``make logic``. In the
continuous-integration run of revision 46f8752 the children took 4.2 s.

3. Runs outside CI
==================

Two make targets run benches with mismatch that CI does not run.
``make offset-300`` runs the offset bench with 300 samples at ff_hot and
copies its table to build/offset_300_ff_hot.md. It has not been run. ``make resolve-seeds`` runs the resolve bench at ff_hot with five
mismatch samples beside its nominal run. The resolve rows have no samples, so
``--samples`` gives the bench mismatch models without a row of its own.

The resolve bench was run this way at ff_hot (schematic, seven bisection
points over +-48 mV), on the front end before its rework (before the
offset split and the pair-drain short in the equaliser window), and it has
not been run again on the current front end. The table lists each run's worst figures over its six
small samples and its wrong decisions over the 24 judged samples (eight at
each trip point, the late-step samples included).

==========  ==================  ====================  =================  ===========
Run         Thresholds (mV)     Longest resolve_ns    Least swing (mV)   Wrong
==========  ==================  ====================  =================  ===========
nominal     -2.6, -1.9, -1.9    1.087                 271                0
seed 1      16.3, -12.4, 0.2    4 (window)            -27                7
seed 2      -5.0, -13.9, -21.3  4 (window)            -66                7
seed 3      11.0, 7.9, -28.2    4 (window)            -250               4
seed 4      -8.7, 8.6, -5.5     4 (window)            -45                4
seed 5      4.4, -1.9, -2.2     1.088                 234                0
==========  ==================  ====================  =================  ===========

The thresholds are those of trips 1, 8 and 15 against their ladder taps. In
four of the five mismatch samples one small input decided wrong, so the
resolve and core_swing rows would fail at ff_hot with mismatch (design note on
the threshold moved by the last decision). Each run took 149 to 171 s of CPU,
the nominal one 120 s.

``make crossings`` runs the shortest bench of each block at the five
crossing corners of benches/crossings.toml (ss_hot: ss, 1.08 V, 85 C,
passives wcs; ff_hot_low: ff, 1.08 V, 85 C, bcs; ff_cold: ff, 1.32 V,
-20 C, bcs; ss_cold_bcs: ss, 1.08 V, -20 C, bcs; ff_hot_wcs: ff, 1.32 V,
85 C, wcs). The margin, resolve and memory benches run there, then resolve
and memory at tt with the input common mode at 0.675 and 0.725 V, then the
trim bench at trip 15 alone (then a deck of its own, now ``benches/trim.py 15``) at the three hot
crossings. The margin bench sweeps the common mode itself, so it is not run
again with another one. The configuration copies the sign-off rows and
limits of these benches, and none of them is locked. The runs were made once
with the circuits, layout and decks of revision 885d31a, the first two sims
by the make target (build/signoff/crossings and crossings_cm) and the trim
sim by its command line (build/signoff/crossings_trim). The front end is extracted in
the resolve, memory and trim benches and schematic in the margin bench. The
table gives the worst figure of each row at each crossing.

========================================  ========  =========  ==========  =======  ===========  ==========  ======
Row (bench), unit                         Limit     ss_hot     ff_hot_low  ff_cold  ss_cold_bcs  ff_hot_wcs  Status
========================================  ========  =========  ==========  =======  ===========  ==========  ======
headroom, all cases (margin), mV          30 min    -162.1     -180.2      2.3      -83.2        -161.6      missed
headroom, trip-point inputs (margin), mV  30 min    -86.5      -98.7       62.0     -32.2        29.2        missed
regen_cascode_draw (margin), uA           10 max    11.5       14.7        4.5      5.5          8.4         missed
ref_switch (margin), ohm                  1000 max  463        259         162      507          181         met
resolve (resolve), ns                     2 max     1.294      1.145       1.078    1.202        1.083       met
late_step, wrong of 24 (resolve)          0 max     4          2           0        3            0           missed
core_swing (resolve), mV                  80 min    46.4       115.3       491.4    348.9        359.4       missed
decision_memory (memory), mV              1 max     6.87       1.88        1.25     1.56         2.19        missed
trim_step, trip 15 (trim), mV             3 to 5    5.55-6.14  5.67-6.38                         4.50-4.74   missed
========================================  ========  =========  ==========  =======  ===========  ==========  ======

The trim bench ran at the three hot crossings only, and its steps stayed
positive (monotonic) at all three. The wrong decisions are all at the
full-scale step 0.1 ns after the sampling edge. The first-decision
thresholds of trips 1, 8 and 15 lay between -3.38 and -1.88 mV at every
crossing. The memory of trips 1, 8 and 15 was 1.25, 3.44 and 6.87 mV at
ss_hot. The common mode runs at tt gave the figures
below (thresholds of trips 1, 8 and 15 by the first decision).

==========================================  ======  ==================  ==================
Figure (bench), unit                        Limit   vcm 0.675 V         vcm 0.725 V
==========================================  ======  ==================  ==================
resolve (resolve), ns                       2 max   1.120               1.120
late_step, wrong of 24 (resolve)            0 max   0                   0
core_swing (resolve), mV                    80 min  407.7               415.3
thresholds of trips 1, 8, 15 (resolve), mV          -6.38, -2.63, 1.13  1.13, -2.63, -5.63
decision_memory (memory), mV                1 max   3.13                2.19
==========================================  ======  ==================  ==================

Both runs keep every row met at tt but decision memory, which the sign-off
run records as missed at 2.50 mV. The thresholds of trips 1 and 15 move by
about 3.75 mV for 25 mV of common mode, which no row bounds. Misses, causes and what was done with them are in the
design note on the range crossings. The rows that move at the crossings are
now judged in continuous integration (section 6), and their open items
stand in signoff/pending under crossings:spec.

The run times below are ngspice's own figures. The margin deck prints the
analysis time of each of its 27 transients, which are summed here, and the
other decks print rusage at the end, which in this build gives the elapsed
time of the run. Two runs went at a time on a machine that carried other
work (load average 7 to 12 on 8 cores), so the elapsed figures may read
above the CPU time. By these figures the whole target took 76 minutes of
one core.

================  ======  ==========  =======  ===========  ==========  ===============  ===============
Bench             ss_hot  ff_hot_low  ff_cold  ss_cold_bcs  ff_hot_wcs  tt, vcm 0.675 V  tt, vcm 0.725 V
================  ======  ==========  =======  ===========  ==========  ===============  ===============
margin, s         118     119         117      118          118
resolve, s        148     151         157      138          153         155              162
memory, s         191     189         213      185          177         214              223
trim, trip 15, s  467     513                               511
================  ======  ==========  =======  ===========  ==========  ===============  ===============

``make cal-sine`` runs benches/cal_sine.toml, a configuration that judges no
row, at tt and ss_cold. Its deck (benches/cal_sine.sp) holds two slices in
CAL at trip 8 with their twin muxes as load, one with both inputs at the
0.70 V common mode and one under a full-scale 100.2 MHz sine (0.8 Vppd), each
input through 50 ohm. Both are searched from code 0 upward as in the CAL
bench, then both hold the static slice's flip code for 40 sampling edges, at
each of which the reference gates are read against their own inputs (CK
rising at the core) and the decision is read from DOUT. The run was made once
with the circuits and layout of revision 7486f3c, extracted front end, no
mismatch. The table gives its figures.

=========================================  ============  ============
Figure (cal_sine), unit                    tt            ss_cold
=========================================  ============  ============
quiet_code, sine_code                      8, 1          8, 1
quiet_lag_mv, sine_lag_mv                  5.5, 67.3     9.2, 116.1
quiet_core_error_mv, sine_core_error_mv    0.96, 125.2   0.72, 210.7
quiet_high_share, sine_high_share          1, 0.5        1, 0.6
differing_share                            0.5           0.4
sine_tau_ps                                450           679
ngspice rusage time, s                     299           289
=========================================  ============  ============

A lag figure is the largest difference between a reference gate and its own
input over the 40 edges, and a core error figure the largest difference
between the two pairs' lags, which the core takes as its input. sine_tau_ps
is the least-squares fit of the lags to the slopes of the sine sources.
Causes and the model's part are in the design note on the CAL search under a
moving input. The two corners ran together on two cores of a loaded machine,
and rusage in this build prints the elapsed time of the run, so the figure
may read above the CPU time.

The other runs outside continuous integration stand as follows.

==========================  ====================================================
Target                      State
==========================  ====================================================
make offset-split           run at ff_hot and ss_cold, 10 samples a group, on the
                            front end before its rework (design note on the
                            offset split)
make fault-polarity         the same patch was run once at tt on a copy before
                            the target was written and before the DAC unit was
                            lowered: the twins seeded in range were high at
                            code 0, so
                            cal_code_t1b and cal_code_t15a failed and 78.5 and
                            51.2 mV were left (kick and CAL benches document);
                            the patch now draws the slip into the layout, and
                            that version has not been run
make crossings              run once at the five crossings and at tt with the
                            common mode 25 mV off, results above
make offset-300             not run
make cal-sine               run once at tt and ss_cold, results above
==========================  ====================================================

4. Front end bench
==================

The front end has a sign-off configuration of its own, signoff/front_end.toml,
which includes the locked front_end.limits.toml. It lists front_end,
preamp_latch and trim_dac, and its one bench, resolve
(benches/core_resolve.sp), serves the core_resolve row (2.0 ns at most at
tt, ss_cold and ff_hot). The deck includes the schematics of the clock
buffer, latches, ladder and bias cell itself, because a listed cell without
a layout keeps the row from being met. Until front_end is drawn, the three
listed cells have empty layouts and the bench simulates the schematic.
``make core-resolve`` runs it at one corner.

The deck holds one front end at trip 8 (0.70 V common mode, both reference
inputs on ladder tap 8 with its 200 ohm tap resistance and decoupling), code
8, CAL low and EN high. The inputs are fed through 50 ohm per side, and CK
and CKD come from the slice clock buffer, whose input is driven through 50
ohm with 30 ps edges. The core outputs carry the first latch (clocked by
CKB) and their 2 fF wires, and the first latch drives the second latch. Bias
and references come from the bias fixture. There is no twin mux and no
flip-flop.

The threshold is bisected by the first decision, read from the first latch
at the next CK rising at the core, where the second latch takes it. Eight
points over +-48 mV give a 0.375 mV bracket. The schedule then samples -FS
twice, +5 mV beyond the threshold, +FS and -5 mV beyond the threshold, each
small input placed as in the resolve bench of section 1, so the overdrive is
5 mV or a little less. The first bisection run measures the clock insertion
delay that the schedule is shifted by. Trips 1 and 15 are not run, because
the slice resolve bench found their resolve times within 1 ps of trip 8 and
their core swings within 3 mV of it at tt and ss_cold, and trip 8 has the
largest tap resistance and a full scale 400 mV beyond its threshold on both
sides.

The bench prints the figures in the table below.

=================  ===========================================================
Figure             Meaning
=================  ===========================================================
resolve_ns         The longer of the two small samples' times from CK rising
                   at the core until the first latch output is at 90% of its
                   swing. A small sample that decides wrong or not at all
                   gives the whole two-period window (4 ns).
core_swing_mv      The smaller core differential output at CK falling, signed
                   toward the expected decision. It follows the core when the
                   latch timing alone would not.
threshold_mv       Bisected threshold of VINP - VINM
bracket_mv         Width of the last bisection bracket
wrong_decisions    Small samples that decided wrong or not at all
=================  ===========================================================

The table lists the figures and ngspice's rusage time of each corner in one
``signoff run signoff/front_end.toml -j 2`` (schematic, two runs sharing two
cores). The tt deck run alone under /usr/bin/time took 33.8 s of user time
against 34.0 s of rusage time, so the rusage time is the CPU time here.

====================  ==========  ==========  ==========
Figure                tt          ss_cold     ff_hot
====================  ==========  ==========  ==========
resolve_ns            1.123       1.210       1.084
core_swing_mv         455.4       444.6       437.8
threshold_mv          -1.69       -1.69       -1.69
wrong_decisions       0           0           0
Run time              37.5 s      30.0 s      35.1 s
====================  ==========  ==========  ==========

The bench now runs on the extracted front end (signoff/front_end.toml lists
front_end with its layout and extracted netlist). Its figures in the
continuous-integration run of revision ed9d4b3 are in the README.

5. Logic flow
=============

The flow bench is a command bench, ``flow/run_flow.sh``, that takes
waktrim_ctrl through the stock OpenROAD flow scripts into build/flow/ and
times the routed result at the slow and fast Liberty corners (design note on
the place and route of waktrim_ctrl). It runs once, with no process corner,
and prints setup_slack_ns, hold_slack_ns and violations. The table lists its
CPU time from /usr/bin/time (user and system) in the sign-off bench run on
2 cores, while other runs shared the machine.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Step
     - CPU time
     - Budget
     - Time-out
   * - ORFS, synthesis to final report
     - 13.6 min
     - 10 min
     - 30 min
   * - OpenSTA, slow and fast
     - 3.8 s
     -
     -


In the sign-off run of revision 7b77f88 the flow took 950 s (15.8 min) of
CPU by the same count, over its budget of 10 minutes, and gave 2.465 ns of
setup and 0.126 ns of hold slack with no violation. The bench run above
(2.158 ns of setup slack) took the RTL before SDO was driven from the trim
register, so the two runs place and route different netlists.

6. Range crossings in CI
========================

signoff/crossings.toml judges the rows that move at the crossings of the
ranges in continuous integration, with the benches, figures, limits and
time-outs of the sign-off (design note on the range crossings, section 9).
Every row runs at ss_hot and ff_hot_low, and trim_step also at ff_cold.
``make signoff`` starts it, with the other configurations but waktrim.toml,
50 minutes after waktrim.toml or when that ends (design note on the
continuous-integration time). The configuration was run once in full with
``signoff run signoff/crossings.toml -j 2`` and TRIM_DECKS=1, on revision
ed60355 on a machine that carried other work. It took 29.1 minutes of wall
time and 48.7 CPU minutes (``/usr/bin/time``, user and system), against an
allowance of 100 CPU minutes on the slower machine. The table lists each
run's time: the trim bench's cpu_min, and for the decks the time from deck
to log, which is the rusage figure of the decks that print one.

================  ==========  ==========  ==========
Bench             ss_hot      ff_hot_low  ff_cold
================  ==========  ==========  ==========
trim              8.64 min    8.39 min    9.32 min
kick              238 s       262 s
cal               193 s       212 s
resolve           72 s        83 s
memory            92 s        100 s
margin            71 s        58 s
================  ==========  ==========  ==========

Its figures and misses are in the design note on the range crossings,
section 10. The kick bench printed no figure at either corner, so its time
is that of a run whose post script failed. A second run with ``-j 3``, once
the open items were listed in signoff/pending, gave the same figures and
SIGNOFF OPEN in 16.8 minutes of wall time and 47.7 CPU minutes, the trim
bench 9.13, 8.78 and 9.82 CPU minutes at ss_hot, ff_hot_low and ff_cold.

In the continuous-integration run of revision 08b05d5, with the gm-replica
DAC reference, the configuration started when waktrim.toml ended and took
12 minutes (693 s) for its rows. Its figures are in the README results.
The trim step met 3 to 5 mV at all three corners (3.80 to 4.27, 4.03 to
4.73 and 3.21 to 3.45 mV), and resolve met at both hot corners; every other
row missed and is listed in signoff/pending.
