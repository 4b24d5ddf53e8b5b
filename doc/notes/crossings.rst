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
signoff/pending under its own key.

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
listed as crossings_headroom. The clocked level shifter of the waktrim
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
cases. The row is listed as crossings_cascode_draw.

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
as crossings_late_step.

5. Core swing at ss_hot
=======================

At ss_hot the -5 mV sample of trip 1, which follows +FS, decided right in
1.29 ns but left 46.4 mV of core swing at CK falling, against 80 mV (resolve
bench, extracted front end). Every other small sample kept 89 mV or more
there, and 115 mV or more at the other crossings. The memory bench at ss_hot
put trip 1's threshold after a positive full scale at -5.16 mV, 1.78 mV below
the first-decision threshold (-3.38 mV) from which the resolve bench places
its small inputs, so that sample had only about 3 mV of overdrive. The
row is listed as crossings_core_swing, and it shares its cause with the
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
listed as crossings_decision_memory.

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
no miss, nor at trips 1 and 8. The row is listed as crossings_trim_step,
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
