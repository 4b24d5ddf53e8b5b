=========================================
Benches: CAL search under a moving input
=========================================

1. Observation
==============

In CAL the series reference switches are open and each reference gate
follows its own input only through its shunt switch onto the 216 fF MIM
capacitor and the pair gate. The CAL sine bench (benches/cal_sine.sp, ``make
cal-sine``) holds two slices side by side in CAL at trip 8, each with its twin
mux as load, on one bias fixture and one clock. The quiet slice has both
inputs at the 0.70 V common mode and the moving slice a full-scale 100.2 MHz
sine (0.8 Vppd), each input through 50 ohm. Both slices are first searched
from code 0 upward as in the CAL bench, and then both hold the quiet slice's
flip code for 40 sampling edges. The runs used the extracted front end with
the circuits and layout of revision 7486f3c, no mismatch. The table lists the
figures at each sampling instant (CK rising at the core).

=========================================  ==========  ==========
Figure                                     tt          ss_cold
=========================================  ==========  ==========
Code found, static inputs                  8           8
Code found under the sine                  1           1
Largest gate lag, static inputs            5.5 mV      9.2 mV
Largest gate lag under the sine            67.3 mV     116.1 mV
Largest core input error, static inputs    0.96 mV     0.72 mV
Largest core input error under the sine    125.2 mV    210.7 mV
Decisions high at code 8, static inputs    40 of 40    40 of 40
Decisions high at code 8 under the sine    20 of 40    24 of 40
Decisions that differ from static inputs   20 of 40    16 of 40
Fitted lag time constant                   450 ps      679 ps
=========================================  ==========  ==========

The gate lag is the difference between a reference gate and its own input
pin. The core input error is the lag of the VRM gate less that of the VRP
gate, which is the differential input that the core sees in CAL. The time
constant is the least-squares fit of both gates' lags to the slopes of their
sine sources at the same instants.

2. Cause
========

The lag follows the input slope through the time constant of the shunt
switch on its gate load, which is about 1.5 times as long at ss_cold as at
tt. The largest lag is 1.2 times (tt) and 1.4 times (ss_cold) what the fitted
time constant gives at the steepest slope, because the shunt switch's
resistance changes over the swing, so a single pole describes the lag only
roughly.
The two gates lag in opposite directions under a differential sine, so the
core sees twice the lag of one gate. At 125 to 211 mV this is 2.5 to 4.2 LSB,
against a trim range of about +-30 mV, and the decision follows the phase of
the sine at each edge rather than the trim code. The search then stops at the
first code whose judged edge lands on a favourable phase (code 1 here, seven
codes or about 30 mV below the flip code).

With static inputs both gates sit 5 to 9 mV below their inputs at the
sampling instant, but together, so the core sees less than 1 mV. The shift
was not traced further. Its timing points to the kick of the core's clock
edge on the pair gates.

3. Fix
======

No circuit change. The trim procedure holds both inputs static at the common
mode during CAL, and these runs confirm that the rule is needed. The model
cannot show the effect, because in CAL its sampling takes the overdrive from
the slice's threshold and its CAL-mode error alone and never reads the
inputs, so a model bench with a sine during CAL gives the same decisions as
the quiet case. A first-order lag of the reference gate with the fitted time
constant would show it, but it needs a parameter per slice, and the model
checks the exact line count of its parameter file. It was not added, and the
DNL spread that a search under a sine would leave over 15 trip points was not
simulated.

The bench judges no row and stays outside continuous integration. The sine
case is expected to fail, so it gives no pass or fail row, and the static
case is covered by the CAL bench's code rows.
