===========================
waktrim benches and CPU use
===========================

1. Benches
==========

Every bench is a plain ngspice deck in benches/ whose post script, where it
has one, calls the measurement package in waktrim/. The sign-off tool supplies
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
       first bottom sample's edge until the last DOUT bit falls, and every
       word is read half a period after that.
     - codes_seen, latency_cycles, transition_error_lsb of each trip point,
       bubbles, power_mw and the power of AVDD, DVDD, the reference pins and
       IBIAS
   * - offset
     - Three slices at trips 1, 8 and 15 with their twin muxes as load,
       references from the ladder, the bias cell with the bias wire load,
       code 8. Each slice has its own input sources and bisection. Trip 1
       runs at 0.675 V common mode and trip 15 at 0.725 V, where their
       headroom is least, and trip 8 at 0.70 V. Every point is a fresh
       transient after alterparam and reset that stops before the second
       sampling edge. The first decision is read from the first latch at 1.25
       periods. Six points over +-64 mV give a 2 mV bracket. The first point
       is then repeated as an operating point.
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
     - 48 slices, one for each code at trips 1, 8 and 15, on one ladder and
       bias, no mismatch. Each slice holds its code from the operating point
       and has its own input sources and bisection, as in the offset bench.
       Nine points over +-30 mV give a 0.12 mV bracket, centred on the
       threshold that a 4.5 mV step from the middle code gives, so steps of
       3 to 6 mV are bracketed at every code. The first decision is read from
       the first latch at 1.45 periods, and the run stops before the second
       sampling edge.
     - step_mv for the 15 steps of each trip (positive when a higher code
       lowers the threshold), range_mv, threshold_mv of every code against
       the trip's own ladder taps, bracket_mv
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
     - Trim DAC and core with the bias cell, trips 1, 8 and 15, common mode
       0.675, 0.70 and 0.725 V, both clock phases, code 8.
     - least_margin_mv and Vds - Vdsat by device group and case,
       switch_ron_ohm (worst series reference switch)

2. Run time
===========

Every ngspice run uses one thread. The whole ADC was timed first over a
4-cycle ramp (11 clock cycles with settling and tail, 22 ns), with the first
version of the digital cells (about 5,500 PSP devices), KLU and reltol 1e-3,
while four such runs shared the machine. The table lists those times.

=====================================  ===========
Run                                    CPU time
=====================================  ===========
4-cycle ramp, tt, 500 MS/s             7.0 min
4-cycle ramp, ss_cold, 500 MS/s        6.8 min
4-cycle ramp, tt, 1 GS/s (11 ns)       4.5 min
=====================================  ===========

Device evaluation takes about 90% of the time of a whole-ADC run, so the time
follows the device count. A 3 ns whole-ADC transient took 173 s with the
default solver at reltol 1e-4, 105 s with KLU and 59 s with KLU at reltol
1e-3, which is why the ramp deck runs at 1e-3 with KLU. The slice benches keep
1e-4. Device bypass and looser absolute tolerances gained nothing. The digital
cells were then cut from 103 to 72 devices (design notes on the digital
cells).

The sign-off run of revision 27f7b00 on 8 cores gave the times below, each
the wall time of one single-threaded run while the machine was fully loaded.

======================================  ========  ==================
Bench                                   Runs      CPU time per run
======================================  ========  ==================
ramp, tt, 500 MS/s                      1         50.4 min
ramp, ss_cold, 500 MS/s                 1         43.4 min
ramp, ff_hot, 500 MS/s                  1         53.2 min
ramp, tt, 1 GS/s                        1         32.1 min
offset (30 samples at each corner)      90        32 to 59 s (65 min in all)
trim                                    3         4.8 to 5.2 min
resolve                                 3         1.4 min
margin                                  3         0.6 min
planted fault (trim at every corner)    3         5.5 min
======================================  ========  ==================

The whole run took 61 minutes on 8 cores, which misses the aim of 30
minutes. It is bounded by the slowest 500 MS/s ramp. Its CPU time adds up to
about 280 minutes, so on 2 cores it would take about 140 minutes and exceed the
120-minute limit of continuous integration. Fewer devices in the slice are
the next step.

The slice benches were then changed to judge the first decision, to cover
trips 1 and 15 and to bisect every threshold that a figure depends on. Their
CPU times below are ngspice's own totals (rusage totalcputime at the end of
each deck), taken while the machine ran five to seven other simulations.

=========================================  ========  ==================
Bench                                      Runs      CPU time per run
=========================================  ========  ==================
offset, tt (3 samples)                     3         64 to 81 s
offset, ff_hot (30 samples)                30        55 to 76 s (30.5 min in all)
memory, tt                                 1         3.1 min
memory, ff_hot                             1         3.0 min
resolve, tt, six bisection points         1         2.3 min
resolve, tt, seven bisection points       1         2.8 min
trim, tt, two probes                       1         6.7 min
trim, tt, 48 slices by decision            1         21.2 min
ramp, tt, 500 MS/s, 8 cycles               1         8.0 min
ramp, tt, 500 MS/s, 4 cycles               1         5.8 min
ramp, tt, 1 GS/s, 4 cycles                 1         3.8 min
=========================================  ========  ==================

The 128-cycle ramp at tt was started with the marker and stopped by its
60-minute time-out after 59 minutes of CPU. The short ramps served to check
the latency, which came out at 1.68 periods at 500 MS/s and 1.86 periods at
1 GS/s, about 0.36 ns after the flip-flop's capture edge in both.

The offset bench holds its aim of 60 s a sample at ff_hot only on average
(61 s). Memory, resolve and margin together take about 6.5 minutes a corner,
against an aim of 5, and the decided trim bench about 21 minutes a corner,
against an aim of 4. Each of its eight points takes about 2.7 minutes, of which
about a third is the operating point of the 48 slices. The trim time is the
user time of the whole process, because rusage totalcputime in this ngspice
build prints elapsed time (1286 s against 1270 s of CPU at tt). Most of a slice-bench run is the operating point, which
needs gmin stepping every time (about 3.5 s of 9 s for three slices), and the
regeneration after the first sampling edge.

3. Runs outside CI
==================

Two make targets run benches with mismatch that CI does not run.
``make offset-300`` runs the offset bench with 300 samples at ff_hot and
copies its table to build/offset_300_ff_hot.md. It was not run for this
revision. ``make resolve-seeds`` runs the resolve bench at ff_hot with five
mismatch samples beside its nominal run. The resolve rows have no samples, so
``--samples`` gives the bench mismatch models without a row of its own.

The resolve bench was run this way at ff_hot (schematic, seven bisection
points over +-48 mV). The table lists each run's worst figures over its six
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
