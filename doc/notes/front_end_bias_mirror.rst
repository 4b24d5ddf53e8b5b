==========================================
Front end: DAC unit current off at corners
==========================================

1. Failure
==========

The first bias cell gave DAC totals of 51.5 uA at tt, 39.4 uA at ss_cold and
60.5 uA at ff_hot against 45 uA. The trim step at ff_hot came out near 6 mV.

2. Cause
========

The NMOS mirror that feeds the PMOS mirror ran at about 0.7 V drain voltage
against 0.4 V on its diode, and the L = 0.5 um sg13_lv devices change their
current by about 10% per 0.15 V of Vds. The PMOS mirror at L = 0.5 um added a
similar error.

3. Fix
======

IBIAS now flows through a stacked diode whose upper device biases a cascode on
the NMOS mirror, so the mirror copies 50 uA at its diode's own Vds. The PMOS
mirror uses L = 1 um, and a replica of the DAC enable footer sits under the
DAC reference diode. The DAC totals are now 43.6 uA at tt, 40.6 uA at ss_cold
and 45.0 uA at ff_hot, and the trim step at trip point 8 is 4.01, 3.57 and
4.42 mV.

The figures in this note come from schematic simulations of the cell in its
own testbench, with kit models at the named corners, run while the cell was
designed and not part of the sign-off configuration.
