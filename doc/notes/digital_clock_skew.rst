Clock buffer CK to CKB skew
===========================

1. Failure
----------

The first clock_buffer showed 29 ps between the CK and CKB edges at tt. The
reduced buffer, with one shared predriver and CKB taken from it through a
single inverter, then showed CKB leading CK by 62 ps at tt.

2. Cause
--------

In the first buffer the CKD gate and delay line hung on ck_2, the input of
the CK output stage, so the CK branch carried twice the load of the CKB
branch. In the reduced buffer CK is two inversions after the predriver and
CKB only one. Slowing the CKB inverter alone still left 23 to 45 ps and
stretched the CKB edges to between 75 and 90 ps.

3. Fix
------

CKB now passes through an always-on pass gate ahead of its inverter, which
stands in for the missing inversion. CKD hangs on the predriver through its
own small inverter and loads neither output branch. The buffer has 18
devices.

The table gives the skew (positive when CK is later), the CKD delay after CK
falling and the edges (20 to 80 %) of the root instance. The slice instance
was loaded with 30 fF on CK and 15 fF on CKB and CKD, behind a root instance
(drive=4) that drove 220 fF on the spine and one more slice instance.

========  ============  ============  ============  ==============
Corner    CK rising     CK falling    CKD delay     Root CK edges
========  ============  ============  ============  ==============
tt        -1.7 ps       -2.4 ps       95 ps         56 ps, 49 ps
ss_cold   -8.9 ps       -13.4 ps      128 ps        87 ps, 74 ps
ff_hot    3.4 ps        0.0 ps        76 ps         40 ps, 37 ps
========  ============  ============  ============  ==============

The skew limit of 5 ps applies at tt. With EN low, CK and CKD stay within
40 uV of VSS and CKB at DVDD. The CKIN input capacitance is 2.5 fF at tt, so
the spine load of 220 fF covers 150 fF of wire and the 29 other CKIN pins.

The figures in this note come from schematic simulations of the cell in its
own testbench, with kit models at the named corners, run while the cell was
designed and not part of the sign-off configuration.
