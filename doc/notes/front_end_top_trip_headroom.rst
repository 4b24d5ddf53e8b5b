========================================================
Front end: pair headroom at the end trip points, ss_cold
========================================================

1. Failure
==========

At ss_cold the reference or input pair with its gates at 0.90 V (trip point 15
for pair A, trip point 1 for pair B, common mode 0.725 V) has Vds - Vdsat of
-25 mV in the track phase. At common mode 0.70 V it is -3 mV and at 0.675 V it
is +20 mV. The target is 30 mV.

2. Cause
========

VBC is held near AVDD - 40 mV (1.04 V) at ss_cold. PSP reports a saturation
voltage of about 110 mV for the pair at 75 uA and -20 C, where the budget in
the waktrim architecture, section 4.1, assumed 90 mV. The 40 um cascode also
has about 15 mV more Vgs than a 60 um one at the pair's current density.

3. Fix
======

None in this revision. Wider pairs and cascodes lower both Vgs values at the
cost of output capacitance (see the note on output time constants), and a
cascode gate above AVDD - 40 mV needs the clocked level-shifter fallback of
section 4.1.

The figures in this note come from schematic simulations of the cell in its
own testbench, with kit models at the named corners, run while the cell was
designed and not part of the sign-off configuration.
