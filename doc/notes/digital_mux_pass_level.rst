Twin mux pass level at ss_cold
==============================

1. Failure
----------

A 16-device twin_mux that passed DA or DB through an NMOS gated by ENA or
ENB, with a half latch to restore the level, failed its truth table at
ss_cold. A selected high input left DOUT low in 8 of 32 checks. It passed at
tt.

2. Cause
--------

An NMOS passes at most DVDD - Vth, and with body effect at ss_cold that is
0.51 V of 1.08 V. Even with a ten to one NMOS to PMOS width ratio the
restoring inverter did not switch at that level (its output stayed at
0.98 V), so the keeper never took over.

3. Fix
------

The mux is a static AOI22 of DA with ENA and DB with ENB, followed by the
output inverter. ENB is built from three devices instead of a select
inverter and a NOR gate. A PMOS gated by PD passes SEL to ENB, and NMOS
pull-downs from PD and ENA give the low level in full. The cell has 17
devices.

The table gives the result of the 32-step truth table (all 16 input
combinations, DOUT and the enables each loaded with 10 fF).

========  ==========  ==================
Corner    Failures    Worst level error
========  ==========  ==================
tt        0           0.5 mV
ss_cold   0           1.2 mV
ff_hot    0           0.5 mV
========  ==========  ==================

Note that ENB is driven from the SEL pin while PD is low, so SEL must be
driven from a logic output, never left floating.

The figures in this note come from schematic simulations of the cell in its
own testbench, with kit models at the named corners, run while the cell was
designed and not part of the sign-off configuration.
