====================================================
Benches: digital supply net renamed to its parameter
====================================================

1. Failure
==========

The first whole-ADC ramp showed every output bit, the spine clock and all
internal digital nodes near 0 V. The expanded netlist held a node named
``{dvdd}`` on every DVDD pin inside the macro, fed by nothing.

2. Cause
========

The deck named its digital supply net ``dvdd``, the same name as the corner
parameter that sets its voltage. On the macro's instance line, which carries
183 nodes, ngspice took that node for a parameter reference and wrapped it in
braces. The slice benches, whose instance lines are short, used the same net
name without harm. The exact condition inside ngspice was not traced.

3. Fix
======

The ramp, offset, trim and resolve decks name the net ``dvdd_pin`` and keep
``{dvdd}`` for the source value only. The margin deck still names its net
``dvdd``. Its instance lines are short, and the log of its tt run in the
sign-off run of revision 27f7b00 shows no ``{dvdd}`` node and DVDD at 1.2 V.
