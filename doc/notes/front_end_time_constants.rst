=========================================
Front end: output time constants too long
=========================================

1. Failure
==========

With 60 um cascodes the core output node held 81 fF at tt. The tracking time
constant was 113 ps and the regeneration time constant 140 ps, against 100 ps
and 40 ps.

2. Cause
========

Each cascode drain adds about 1 fF per um of width (junction and overlap), and
the weak-inversion sizing asks for about 60 um at 172 uA. The cross-coupled
pair (8 um, L 0.2 um) gave a gm of 1.3 mS at 150 uA, so its gm less the load
conductance (0.72 mS) was only 0.6 mS.

3. Fix
======

The cascodes were narrowed to 40 um, the cross-coupled pair widened to 16 um,
and the bias replica cascode scaled with them. The table lists the result,
with the tracking constant taken from the output impedance in the track
phase and the regeneration constant from the growth of the output difference
between 30 mV and 150 mV.

========  ===============  ==================  ======================
Corner    Output C (fF)    Tracking tau (ps)   Regeneration tau (ps)
========  ===============  ==================  ======================
tt        78               108                 100
ss_cold   75               114                 93
ff_hot    84               107                 140
========  ===============  ==================  ======================

Both remain above target. The next step is a narrower, shorter cascode with
its Vgs recovered by a higher VBC, which the AVDD - 40 mV ceiling at ss_cold
does not allow.

The figures in this note come from schematic simulations of the cell in its
own testbench, with kit models at the named corners, run while the cell was
designed and not part of the sign-off configuration.

The core has since gained the equalizers of the note on the previous decision
left in track, which add to the output load. The table was not measured again.
