======================================
Benches: misses at the range crossings
======================================

1. Runs
=======

``make crossings`` ran the margin, resolve and memory benches once at the
five crossing corners of benches/crossings.toml (ss_hot, ff_hot_low,
ff_cold, ss_cold_bcs and ff_hot_wcs), resolve and memory at tt with the input
common mode at 0.675 and 0.725 V, and the trim bench at trip 15 at the three
hot crossings, all with the circuits and decks of revision 885d31a. The
margin bench simulates the schematic preamp_latch and trim_dac, the other
benches the extracted front end. Every figure is listed in the bench record (waktrim benches and CPU use,
section 3). The reference switch and the resolve time held at every
crossing, and the trim step at ff_hot_wcs. The misses follow. None of them
stops a block from working, so no circuit was changed, and each stands in
signoff/pending under its own key (section 9 gives the keys of today).

2. Headroom
===========

The least Vds - Vdsat over all cases was -162.1 mV at ss_hot, -180.2 mV at
ff_hot_low, 2.3 mV at ff_cold, -83.2 mV at ss_cold_bcs and -161.6 mV at
ff_hot_wcs, against 30 mV (margin bench, schematic). The full-scale cases
miss at the sign-off corners too, for the reason given in the design note on
headroom at the sampling instant. With the input at the trip point the least
margin was -86.5 mV at ss_hot and -98.7 mV at ff_hot_low, in both cases trip
15 at 0.725 V, against about -30 mV at ss_cold (design note on headroom at
the sampling instant). There the pair
with its gate near 0.90 V has its source at 0.50 V. VBC sits at 1.026 V
(AVDD - 54 mV), and the cascode takes 0.45 V of Vgs at ss and 85 C, so the
pair drain sits at 0.58 V. The pair keeps 75 mV of Vds, while its Vdsat is
about 160 mV at 85 C (ss_hot run of a copy of the margin bench that also
printed node voltages and the weakest device of each case). The row is
listed as crossings:spec:headroom_trip and headroom_full_scale. The clocked level shifter of the waktrim
architecture, section 4.1, is the fix that this case also waits for.

3. Cascode draw in regeneration
===============================

The cascode on the high output drew 11.5 uA at ss_hot and 14.7 uA at
ff_hot_low beyond its DAC share, against 10 uA (margin bench, schematic). At
the other crossings it drew 4.5 to 8.4 uA. The same copy of the margin bench
printed the device currents 20 ps before CK falls. The steering switches
then carry under 0.01 uA, but the pairs still carry 3 to 18 uA at ss_hot,
because the pair with the higher gate keeps charging its floating source
node (SA or SB) as a source follower. The cascode on the high output
supplies that current, and the draw was largest where one pair carried most
(trip 1 with the input at the trip point or at -FS, trip 15 at the trip
point or at +FS). At ff_hot_low the pairs carried up to 28 uA in the same
cases. The row is listed as crossings:spec:regen_cascode_draw.

4. Late full-scale step
=======================

The full-scale step 0.1 ns after the sampling edge overturned 4 of the 18
step decisions at ss_hot, 2 at ff_hot_low and 3 at ss_cold_bcs (resolve
bench, extracted front end). No other sample decided wrong, and ff_cold and
ff_hot_wcs had none. After the opposite full scale the core held 0.0 to
3.6 mV of the right sign at the sampling edge in the wrong samples, read from
the runs' core outputs, against 3.3 to 8.1 mV at ff_cold and ff_hot_wcs,
where it also regenerates faster. This is the cause recorded for the
late_step row in the design note on the front-end layout, and it is listed
as crossings:spec:late_step.

5. Core swing at ss_hot
=======================

At ss_hot the -5 mV sample of trip 1, which follows +FS, decided right in
1.29 ns but left 46.4 mV of core swing at CK falling, against 80 mV (resolve
bench, extracted front end). Every other small sample kept 89 mV or more
there, and 115 mV or more at the other crossings. The memory bench at ss_hot
put trip 1's threshold after a positive full scale at -5.16 mV, 1.78 mV below
the first-decision threshold (-3.38 mV) from which the resolve bench places
its small inputs, so that sample had only about 3 mV of overdrive. The
row is listed as crossings:spec:core_swing, and it shares its cause with the
decision memory below.

6. Decision memory
==================

Decision memory was 6.87 mV at ss_hot (trip 15, 3.44 mV at trip 8), 1.88 mV
at ff_hot_low, 1.25 mV at ff_cold, 1.56 mV at ss_cold_bcs and 2.19 mV at
ff_hot_wcs, and 3.13 and 2.19 mV at tt with the common mode at 0.675 and
0.725 V, against 1 mV (memory bench, extracted front end). The sign-off row
is missed at every corner for the cause given in the design notes on
decision memory. At ss_hot the threshold of trip 15 after a positive full
scale moved to +2.66 mV against -4.22 mV after a negative one. The row is
listed as crossings:spec:decision_memory.

7. Trim step at low supply and 85 C
===================================

At trip 15 the trim steps were 5.55 to 6.14 mV at ss_hot and 5.67 to 6.38 mV
at ff_hot_low, against 3 to 5 mV, and 4.50 to 4.74 mV at ff_hot_wcs (trim
bench at trip 15, extracted front end). The steps stayed positive, so the
DAC is still monotonic, and its range grew to 86.4 and 88.5 mV. The sign-off
run recorded 4.50 to 4.73 mV over trips 1, 8 and 15 at ff_hot, which differs
from ff_hot_low only in the supply. At 1.08 V and 85 C the pair of trip 15 works below its Vdsat at
the trip point (section 2), so its transconductance falls and each DAC code
moves the threshold further. The trim step was not run at ff_cold or
ss_cold_bcs, where the sign-off's lowest step (3.80 mV at ss_cold) suggests
no miss, nor at trips 1 and 8. The row is listed as crossings:spec:trim_step,
and the trim bench at trip 15 should be run again once the headroom at the
trip point is mended.

8. Run record
=============

The runs were ``make crossings`` (build/signoff/crossings and
crossings_cm) and its trim command line (build/signoff/crossings_trim). The
node voltages and device currents of sections 2 and 3 came from a copy of
the margin bench with extra probes (schematic), run at ss_hot and
ff_hot_low and not kept. The common mode runs at tt show no miss beyond
the decision memory.

Since then ``make crossings`` writes its first sims to
build/signoff/crossings_sweep, because build/signoff/crossings now holds
the runs of signoff/crossings.toml.

9. Crossings in continuous integration
======================================

The rows that move at the crossings are judged in continuous integration
by signoff/crossings.toml, a configuration of its own with the same figures
and limits as the sign-off rows and no locked file. Every row runs at the
two low-supply hot corners, ss_hot and ff_hot_low, where the weak-inversion
pairs and the cascode biased under AVDD are worst, and trim_step also runs
at ff_cold, where the step is smallest. No row runs at ss_cold_bcs or
ff_hot_wcs, because none of the figures recorded in sections 2 to 7 and in
the design review's runs of the trim step at trip 8 was worst there. The
kick and the CAL residual had not been run at the crossings, so they take
the two hot corners alone. The rows are listed below.

========================  ==========================  ==========================
Row                       Figure                      Corners
========================  ==========================  ==========================
kick                      kick.kick_mv                ss_hot, ff_hot_low
cal_residual              cal.residual_mv             ss_hot, ff_hot_low
resolve                   resolve.resolve_ns          ss_hot, ff_hot_low
late_step                 resolve.wrong_decisions     ss_hot, ff_hot_low
core_swing                resolve.core_swing_mv       ss_hot, ff_hot_low
decision_memory           memory.memory_mv            ss_hot, ff_hot_low
headroom_trip             margin.trip_margin_mv       ss_hot, ff_hot_low
headroom_full_scale       margin.least_margin_mv      ss_hot, ff_hot_low
regen_cascode_draw        margin.cascode_draw_ua      ss_hot, ff_hot_low
trim_step                 trim.step_mv, trips 1, 8    ss_hot, ff_hot_low,
                          and 15                      ff_cold
========================  ==========================  ==========================

headroom_trip reads the trip-point figure of the margin bench and
headroom_full_scale its full-scale figure. In the first run below the bench
did not print the trip-point figure yet, and least_margin_mv still covered
every case.

10. First run in continuous integration form
============================================

``signoff run signoff/crossings.toml`` was run once with ``-j 2`` and
TRIM_DECKS=1, on the circuits, layout and decks of revision ed60355 and a
machine that carried other work. The table gives the worst figure of each
row at each corner.

========================  ========  ====================  ====================  ====================
Row, unit                 Limit     ss_hot                ff_hot_low            ff_cold
========================  ========  ====================  ====================  ====================
kick, mV                  1 max     not measured          not measured
cal_residual, mV          4 max     1.95                  5.08
resolve, ns               2 max     1.294                 1.145
late_step, wrong of 24    0 max     4                     2
core_swing, mV            80 min    46.4                  115.3
decision_memory, mV       1 max     6.87                  1.88
headroom_trip, mV         30 min    not printed           not printed
headroom_full_scale, mV   30 min    -162.1                -180.2
regen_cascode_draw, uA    10 max    11.5                  14.7
trim_step, mV             3 to 5    5.32 to 6.14          5.32 to 6.26          3.21 to 3.80
========================  ========  ====================  ====================  ====================

Every figure that the earlier crossings run measured came out the same,
but the largest trim step of trip 15 at ff_hot_low, 6.26 mV as in the
design review's run, where the earlier run's single 16-slice deck read
6.38 mV. The trim steps at trips 1 and 8 miss as trip 15 does: 5.55 to
6.02 and 5.32 to 5.67 mV at ss_hot, 5.67 to 6.26 and 5.32 to 5.55 mV at
ff_hot_low. At ff_cold every trip stays inside the limit, with steps of
3.21 to 3.80 mV. Every row but resolve is missed, and each stands in
signoff/pending under crossings:spec:ROW. The rows that are new at the
crossings are described below.

The kick bench stopped at both corners before printing a figure, because
the input pins must sit within 5 mV of the scheduled level at every
sampling edge, and at edge 6 they read -393.9 mV at ss_hot and -392.1 mV
at ff_hot_low against -400 mV. In the ss_hot run the pins settle from the
full-scale step to -397 mV 1.1 ns after it. The slices then disturb them by
about 30 mV at 13.2 ns, 0.6 ns before the sampling edge, and through the
50 ohm sources they have recovered only to -393.9 mV by the edge. At the
sign-off corners the pins stayed within 5 mV, since the sign-off run
printed the kick there. The cause is the kick of the 30 front ends onto the
input pins, the input side of the kick row (design review R34), and the
fix is the kick fix of R34, after which the bench can print its figure
here.

The CAL search left 5.08 mV at ff_hot_low (trip 1, twin B at code 11),
against 4 mV, and 1.95 mV at ss_hot. The search keeps the first code that
reads high, so it leaves up to one whole step on one side, and the step is
5.3 to 6.3 mV at this corner (design review R31). The fix is the search
that centres what it leaves, and a step back inside 3 to 5 mV. At ss_hot
the twins seeded at +-45 mV were found at codes 15 and 1 where the sign-off
expects 16 and -1, because the trim range there is 88 mV. Those code rows
are not judged at the crossings.

The runs took the times below: for the decks the time from deck to log,
which is ngspice's rusage figure where the deck prints one, and for the
trim bench its cpu_min. The whole run took 29 minutes of wall time and 48.7
CPU minutes (``/usr/bin/time``), 41 of them in the trim, kick and CAL
benches. The slower machine of
the continuous-integration record takes about 1.8 times as long, so the
configuration should stay inside its allowance of 100 CPU minutes. A
second run with ``-j 3`` and the open items listed gave the same figures
and SIGNOFF OPEN, in 16.8 minutes and 47.7 CPU minutes.

================  ==========  ==========  ==========
Bench             ss_hot      ff_hot_low  ff_cold
================  ==========  ==========  ==========
kick, s           238         262
cal, s            193         212
resolve, s        72          83
memory, s         92          100
margin, s         71          58
trim, min         8.64        8.39        9.32
================  ==========  ==========  ==========

11. Run with the gm-replica DAC reference
=========================================

The continuous-integration run of revision 08b05d5 judged the same rows
with the trim DAC reference taken from the gm replica (design note on the
bias cell) and the margin bench split into trip-point and full-scale cases.
The table gives the worst figure of each row at each corner.

========================  ========  ====================  ====================  ====================
Row, unit                 Limit     ss_hot                ff_hot_low            ff_cold
========================  ========  ====================  ====================  ====================
kick, mV                  1 max     not measured          not measured
cal_residual, mV          4 max     1.95                  5.08
resolve, ns               2 max     1.279                 1.143
late_step, wrong of 24    0 max     4                     2
core_swing, mV            80 min    57.2                  120.5
decision_memory, mV       1 max     5.94                  1.88
headroom_trip, mV         30 min    -83.8                 -96.3
headroom_full_scale, mV   30 min    -157.5                -177.6
regen_cascode_draw, uA    10 max    11.2                  14.3
trim_step, mV             3 to 5    3.80 to 4.27          4.03 to 4.73          3.21 to 3.45
========================  ========  ====================  ====================  ====================

The trim step now meets its limit at all three corners. With the new bias
cell the decision memory at ss_hot read 5.94 mV against 6.87 mV before, and
the least core swing there 57.2 mV against 46.4 mV. What moved them was not
isolated. The kick bench still stopped at
its input check at both corners. Every other row stays missed for the causes
given above and in the design note on the stack budget at the trip point.
