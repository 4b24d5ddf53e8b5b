=====================================================
Bias: trim DAC reference from a gm replica, IBIAS pin
=====================================================

1. Failures
===========

The trim DAC unit was a fixed 2.55 uA copy of IBIAS. The pairs run in weak
to moderate inversion, so their gm falls with temperature, and the decided
trim step of trip 8 read 3.21 to 3.68 mV at ff, 1.32 V, -20 C and 5.32 to
5.67 mV at ss, 1.08 V, 85 C, against the specification's 3 to 5 mV. The
step also grew by about 18% from 1.32 V to 1.08 V at 85 C.

IBIAS flowed through two stacked diodes (XMNC0 over XMN0), so the pin sat at
0.955 V at ss_cold and a host's source from AVDD kept only 125 mV. In
power-down XMCI grounded the pin.

2. Cause of the supply dependence
=================================

The supply term is not in the track-phase balance. A DC testbench of one
schematic core with its DAC at trip 8 (CK low, thresholds at codes 4 and 8)
gave the figures below for the old bias cell (revision 9bdbeeb).

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair gm (XMAI)
     - DAC unit
     - Static step
     - Decided step (trim bench)
   * - ff, 1.32 V, 85 C
     - 1.331 mS
     - 2.551 uA
     - 3.78 mV
     - 4.50 to 4.62 mV
   * - ff, 1.08 V, 85 C
     - 1.322 mS
     - 2.497 uA
     - 3.73 mV
     - 5.32 to 5.55 mV

The static step even falls by 1.3% at the lower supply, while the decided
step grows by 18%. At ff, 1.08 V, 85 C the trim bench at trip 8 read 5.32 to
5.55 mV with DVDD raised to 1.32 V, and 5.32 to 5.55 mV with VBC held at
1.07 V instead of 1.019 V (both on a copy of the old bias cell). Neither the
clock and latch supply nor the cascode headroom moves it, so the growth
comes from AVDD at the core itself. The most likely path, not isolated
further, is the following. The loads set the output common mode at
AVDD minus 0.2 V, and the cross-coupled pair then starts regeneration with
less overdrive. The DAC current keeps flowing through the cascodes after the
pairs turn off, so the part of the step that is gained after sampling rises
from about 20% of the static step at 1.32 V to about 45% at 1.08 V. This
share is not set by the bias cell, and a gm-tracking unit leaves it in
place.

3. Changes
==========

3.1 DAC reference
-----------------

The reference current of the DAC diode (XMDC over XMDD, four units) is now
4/31 of the split current of a replica of one core pair. The replica (XMQA,
XMQB) has the core pair's W, L and fingers, and its tail (XMQT) is 24 tail
units from NB, so it runs at the core pair's current density. Its gates sit
50 mV apart about the ladder midpoint, on an rppd divider from VREFP to
VREFN (1/8 of VREFP - VREFN, two tap spacings). Its drain currents go into
PMOS diodes, and 4/31 copies of them are subtracted at VBDC through a
cascoded NMOS mirror that repeats the DAC reference stack. The unit then
follows gm x 50 mV, and the static step is a fixed fraction of the LSB.

The devices are listed below.

=======  ==================  ============================================
Device   Size                Role
=======  ==================  ============================================
XRQT     rppd 2 x 262.5 um   divider, VREFP to QP
XRQM     rppd 2 x 75 um      divider, 50 mV between QP and QM
XRQB     rppd 2 x 262.5 um   divider, QM to VREFN
XMQT     96 um / 1 um, 24    replica tail, 150 uA
XMQA/B   50 um / 0.5 um, 5   replica pair
XMLA/B   310 um / 1 um, 31   PMOS diodes
XMKA/B   40 um / 1 um, 4     4/31 copies
XMKC/D   20 um / 0.5 um, 2   sink cascode, diode and copy
XMKN/M   8 um / 2 um, 4      sink, diode and copy
=======  ==================  ============================================

The split of 50 mV is a compromise. With 25 mV the copies carried 2.7 and
1.7 times the difference, so their few-percent Vds errors became a 20%
error at ss_cold. With 50 mV these factors are 1.7 and 0.7, while the
tanh compression of the split, about 7% at 27 C by the weak-inversion law,
moves by about 2% over temperature. The replica has no cascodes, because its PMOS diodes leave no
room for them at 1.08 V. At a fixed current density the pair gm changes
little with Vds in saturation.

The divider draws 5 uA from VREFP into VREFN. The cell takes 289 uA from
AVDD at tt, most of it in the replica.

3.2 IBIAS pin
-------------

IBIAS now enters one diode (XMN0) through a series switch of two NMOS
(XMSW1, XMSW2, 4 um by 0.5 um each, gate PDB). The pin sits at Vgs(XMN0)
plus the switch drop. In power-down the switch opens, NB is clamped to VSS
(XMCNB), and the pin is left open. Two devices in series leak 18 nA at
ff_hot, against 59 nA for one device of twice the length.

The gate of the mirror cascode XMN1C (VCAS) comes from a branch of its own.
XMN5 copies a quarter of the pin current into a PMOS mirror (XMP5, XMP6),
which feeds two diodes at the densities of the old stack (XMNC0 1 um by
0.5 um over XMNC1 8 um by 1 um). A branch fed from PG would hold itself off
with PG at AVDD. XMN5 has no cascode, so VCAS reads about 50 mV above the
old pin level at tt and 70 mV above it at ff_hot. The mirror copies 51.1 uA
at tt, and VBC moves by less than 8 mV.

3.3 Testbenches
---------------

Every testbench now feeds IBIAS from a host-side mirror (benches/host_ibias.sp):
an ideal 50 uA into a PMOS diode of 16 um by 2 um, copied by a matched
PMOS to the pin from a supply at AVDD. The bias bench reads the pin level
with 50 uA flowing, the pin current in power-down with the host's source
still on, and the current of each branch.

4. Results
==========

The trim bench first ran with a ratio of 4/29, on revision 39626bf, one
trip at a time (two decks of eight slices each), at the three sign-off
corners and the three range crossings of the crossings configuration. The
step is the least and largest decided step over the 16 codes, in mV, and
every trip is monotonic. The old figures of trip 8 are those of the design
review.

==========================  ===========  ===========  ===========  ===========
Corner                      Trip 1       Trip 8       Trip 15      Trip 8, old
==========================  ===========  ===========  ===========  ===========
tt                          3.68-3.80    3.68-3.91    3.68-3.91    4.03-4.27
ss_cold                     3.68-3.80    3.68-3.91    3.68-3.91    3.80-4.03
ff_hot                      3.56-4.03    3.68-3.91    3.45-4.03    4.50-4.62
ss, 1.08 V, 85 C            4.27-4.62    4.03-4.27    4.27-4.50    5.32-5.67
ff, 1.08 V, 85 C            4.62-5.09    4.38-4.62    4.62-5.09    5.32-5.55
ff, 1.32 V, -20 C           3.45-3.68    3.45-3.56    3.45-3.68    3.21-3.68
==========================  ===========  ===========  ===========  ===========

With 4/29 the step spanned 3.45 to 5.09 mV over the range, against 3.21 to
6.38 mV before, and the end trips at ff, 1.08 V, 85 C still read above the
specification's 5 mV, because the supply share of section 2 remains. The
spread of 1.48 to 1 fits inside 3 to 5 mV (1.67 to 1) but not inside 3.5 to
4.5 mV, so the ratio was set to 4/31, which puts the extremes at the same
distance from both limits on a log scale. The runs with 4/31 (revision
ebe1472, trim bench one or two trips a run) gave the figures below.

==========================  ====================  ===========
Corner                      Trips 1 and 15        Trip 8
==========================  ====================  ===========
ff_hot                      3.45-3.56             not run
ff, 1.08 V, 85 C            4.38-4.73             not run
ff, 1.32 V, -20 C           3.21-3.45             3.21-3.45
==========================  ====================  ===========

The continuous-integration run of revision 08b05d5, with 4/31 and the
trim bench of the three trips in one run, read the steps below (extracted
front end, every trip monotonic).

==========================  ============================
Corner                      Trips 1, 8 and 15
==========================  ============================
tt                          3.45-3.68
ss_cold                     3.45-3.68
ff_hot                      3.21-3.80
ss, 1.08 V, 85 C            3.80-4.27
ff, 1.08 V, 85 C            4.03-4.73
ff, 1.32 V, -20 C           3.21-3.45
==========================  ============================

Over the range the step spans 3.21 to 4.73 mV, inside the specification's
3 to 5 mV with about 0.2 mV to spare at either end.

The bias bench gave the figures below with the ratio of 4/29 (schematic,
host mirror from a supply at AVDD). With 4/31 the continuous-integration
run read a DAC reference of 8.79, 8.81 and 8.36 uA at tt, ss_cold and
ff_hot, and the pin levels and power-down currents below.

==============================  ==========  ==========  ==========
Figure                          tt          ss_cold     ff_hot
==============================  ==========  ==========  ==========
IBIAS pin, 50 uA flowing        0.387 V     0.526 V     0.310 V
IBIAS current, power-down       0.41 nA     0.004 nA    18 nA
VBN                             0.320 V     0.386 V     0.250 V
VBC                             1.108 V     1.033 V     1.159 V
VBD                             0.338 V     0.400 V     0.269 V
VBDC                            0.618 V     0.764 V     0.454 V
Mirror cascode gate VCAS        0.870 V     0.960 V     0.757 V
Pin branch (XMN0)               50.1 uA     49.6 uA     50.4 uA
Cascode gate branch (XMN5)      14.9 uA     13.1 uA     16.3 uA
PMOS mirror branch (XMN1)       51.1 uA     48.9 uA     52.3 uA
Replica tail (XMQT)             155 uA      141 uA      169 uA
Replica split                   67.3 uA     70.4 uA     62.6 uA
DAC reference (XMDD)            9.37 uA     9.39 uA     8.92 uA
Top-gate branch (XMP3)          3.23 uA     2.87 uA     3.42 uA
Cascode replica (XMP2)          9.08 uA     5.70 uA     11.7 uA
Tail replica (XMRS)             28.5 uA     26.3 uA     30.5 uA
AVDD current                    289 uA      262 uA      312 uA
==============================  ==========  ==========  ==========

Over 30 mismatch samples of the bias bench at tt (revision 39626bf), the DAC reference spread
from 8.83 to 9.91 uA with a sigma of 0.29 uA (3.1%). One bias cell sets the
step of every slice, so this is a common error of the whole macro and is
not removed by the trim.

With the planted fault (the reference diode with two of its four fingers),
the trim bench at tt read 7.08 to 7.78 mV at trip 1 and 7.20 to 7.66 mV at
trip 8 with the ratio of 4/29 (revision 39626bf). With 4/31 the fault check
of the continuous-integration run of revision 08b05d5 read 6.61 to 7.20 mV
at tt and ss_cold and 6.61 to 7.08 mV at ff_hot.

5. Remaining errors
===================

The decided step still grows by about 18% from 1.32 V to 1.08 V at 85 C.
The share gained after sampling is set in the core, so it must be fixed
there, for example with a DAC current switched off while the core
regenerates. Scaling the reference alone cannot fit the whole range into
the aim of 3.5 to 4.5 mV, because the measured spread is 1.48 to 1, and the
ff, 1.32 V, -20 C crossing reads 3.21 mV with 4/31.
