============================================================
Front end: cascode bias from VREFP, long tails, binary sinks
============================================================

1. Failures
===========

The replica that sets VBC had its gate at 3/4 of AVDD, 0.99 V at ff_hot
against a highest pair gate of 0.90 V, so VBC reached 1.26 V and the core
cascodes kept only 16 to 21 mV in the track phase at ff_hot. The tails had an
L of 0.5 um, and at ss_cold the tail of the pair with its gates near 0.50 V
carried 113 uA against 142 uA in the other one, which shifts the threshold
of the end trips in a way that the trim search in CAL mode cannot see. Every
3 uA DAC unit was its own instance, 15 sinks in all.

2. Changes
==========

The bias cell takes VREFP as a new port (bias IBIAS PD VREFP VBN VBC VBD
VBDC AVDD VSS). A 3 uA PMOS mirror branch (XMP3) feeds XRV into VREFP, so the
replica gate VTOP sits 25 mV above VREFP, the highest pair gate allowed by
the common-mode tolerance. The 3 uA flows into VREFP and reduces the current
that the ladder takes from the external reference by 0.6%. In power-down the
branch is off and VTOP equals VREFP. The rhigh divider and its power-down
switch were removed.

The replica pair (XMRP, 8 um) and the cascode replica (XMRC, 2.7 um) were
sized for the current densities of their core devices at the trip point (1.8
and 4.6 uA/um). At tt they carry 19.5 and 9.0 uA (2.4 and 3.3 uA/um), because
XMP2 is already near triode. The drop across XRRM, which stands for the pair
Vds, is 0.11 V at tt, 0.08 V at ss_cold and 0.13 V at ff_hot. The tails
are 96 um by 1 um in the 4 um by 1 um unit of the bias diode XMN0, whose L
and unit they share, and the tail replica XMRS uses the same unit. The
operating point of the bias cell is listed below (schematic, bias cell
alone, 50 uA into IBIAS, VREFP at 0.90 V).

========  ======  ======  =========
Corner    VTOP    VBC     VREFP in
========  ======  ======  =========
tt        0.925   1.106   3.1 uA
ss_cold   0.925   1.033   2.9 uA
ff_hot    0.924   1.152   3.3 uA
========  ======  ======  =========

VBC at ss_cold is held by XMP2, which runs in triode with 47 mV across it.

The DAC sinks are now one instance a bit with m = 1, 2, 4 and 8 of the same
2 um by 2 um unit. The kit draws one mismatch per instance and scales it by
the square root of m W L, so each bit keeps the current mismatch of its
units added together, and the bits stay independent. The PSP device count
of one slice (clock_buffer, preamp_latch, trim_dac, two regen_latch,
slice_dff) fell from 152 to 141.

3. Remaining error
==================

With L of 1 um the tails still differ at the end trips. In the margin bench
at tt, trip 1 and common mode 0.675 V, XMTA carries 143 uA and XMTB 168 uA.
A single device at a gate of 0.32 V carries 132 uA at Vds 0.15 V and 166 uA
at 0.5 V with L of 1 um, 189 and 225 uA with L of 2 um, and 137 and 191 uA
with L of 0.5 um (tt), so a longer tail alone does not equalise the two
pairs. Equal tail currents would need equal tail Vds, which the 0.14 V tail
budget of the waktrim architecture, section 4.1, leaves no room for.
