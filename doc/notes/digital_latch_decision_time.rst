Regenerative latch decision time at ss_cold
===========================================

1. Failure
----------

The first regen_latch (StrongARM with a NAND set-reset latch) took 230 ps at
ss_cold from the CK edge to QP and QM at 90 % of swing with a 0.4 V input,
against a target of about 100 ps.

2. Cause
--------

At ss_cold the fan-out-of-4 inverter delay of sg13_lv is about 70 ps, so
100 ps is less than two gate delays. The StrongARM stack (tail, input device,
cross-coupled NMOS) runs close to threshold at 1.08 V, and the losing latch
node dips to about 0.7 V before the PMOS pair restores it. The NAND latch
added two more gate delays on the falling output.

3. Fix
------

The NAND latch was replaced by output drivers that pull each output up from
its own latch node and down from the other node through a skewed detector,
with weak long-channel keepers. Both outputs now switch together. Resizing
the StrongARM itself gave less than 10 %.

The reset switches on the pair drains were later removed. The drains now
charge to about DVDD - Vth through the cross-coupled NMOS while CK is low,
which shortened the decision at ss_cold from 215 ps to 193 ps. The cell has
21 devices. A 17-device version with a NAND set-reset latch was tried again
and took 245 ps at best at ss_cold, because its falling output is always
two gate delays behind the latch node. A 19-device version that raises the
outputs only through the keepers took 290 ps at best. Neither was kept.

The table gives the decision time from CK rising to the later of QP and QM at
90 % of swing, loaded by a second regen_latch and 2 fF.

========  ==============  ==============
Corner    0.4 V input     5 mV input
========  ==============  ==============
tt        129 ps          261 ps
ss_cold   193 ps          554 ps
ff_hot    98 ps           187 ps
========  ==============  ==============

The 100 ps target is not met at ss_cold. The CKD delay (128 ps at ss_cold)
is shorter than the 90 % time, so it relies on the latch nodes having split
far enough by then that a moving core output cannot overturn the decision.
With a 0.4 V input the latch node crosses half the supply 67 ps after CK at
ss_cold. The margin against a moving core output has not been simulated.

The figures in this note come from schematic simulations of the cell in its
own testbench, with kit models at the named corners, run while the cell was
designed and not part of the sign-off configuration.
