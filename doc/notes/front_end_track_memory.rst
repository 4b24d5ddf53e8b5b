==========================================
Front end: previous decision left in track
==========================================

1. Failure
==========

At 500 MS/s the core output still held part of the previous decision at the
next sampling edge. The memory is taken as the core's differential output 20
ps before CK rises, for an input exactly at the trip point, once after a +400
mV decision and once after a -400 mV decision. The difference of the two was
6.3 mV at tt, 10.8 mV at ss_cold and 6.1 mV at ff_hot (3.5, 5.3 and 3.9 mV
input-referred) at trip point 8 with code 8. A +-5 mV input that follows the
opposite full scale was still decided correctly at every corner.

2. Cause
========

Three nodes leave the regeneration phase with a state that depends on the
decision, and each of them decays through the tracking output.

* The outputs start the track phase from the full regenerated swing (about
  0.45 V) and decay with the output time constant of about 120 ps.
* The cascode on the low output side is in triode while the core regenerates
  (see the note on core cascodes leaving saturation), so its pair drain
  follows the low output down, while the pair drain on the high side floats up
  to VBC less a weak-inversion Vgs. The pair drains then differ by about
  0.19 V when tracking resumes. The high-side drain is discharged only by the
  pair current through its weakly biased cascode, which holds that output near
  AVDD for about 250 ps after CKD falls at tt.
* The pair sources float while CK is high and settle at a level set by the
  higher gate of each pair. When the pairs restart, the difference reaches the
  reference gates through the gate-source capacitance and moves them up to
  3 mV apart, which decays with the series switch and the 216 fF capacitor.

An output equalizer alone, driven from an ideal 250 ps pulse in a testbench,
still left 3.1 mV at tt, because the pair drains and the reference gates drive
the output apart again afterwards.

3. Fix
======

The fix as first built cleared all three states with nine transistors added
to the 24 of the core. Eight remain (section 6).

* A PMOS gated by TRACK shorts DACP to DACM while the core regenerates and
  holds, so both pair drains leave the regeneration phase at the same level.
* An NMOS gated by CKD shorted the two pair sources over the same phase. It
  was removed again (section 6).
* A PMOS across OUTP and OUTM is switched on by a pulse (EQB) that starts when
  TRACK rises and ends when a slow inverter from TRACK has fallen, through a
  NAND of TRACK and that delayed complement.

The pulse is measured while EQB is below half the supply. The table lists its
width and the CKD delay of the slice clock buffer at each corner.

========  ==============  ===================
Corner    CKD delay (ps)  EQB pulse (ps)
========  ==============  ===================
tt        100             260
ss_cold   153             320
ff_hot    74              239
========  ==============  ===================

The port list and the clocking are unchanged. A disabled slice holds CK and
CKD low, so TRACK is high, EQB is high and all three switches are off.

4. Results
==========

Every figure comes from the schematic in a one-slice testbench at trip point 8
and code 8, with the trim DAC, L1 as load, the ladder, the bias cell with the
bias wire and gate loads of the other slices, the slice clock buffer driven
from a 30 ps pulse through 50 ohm, and inputs through 50 ohm per side. The
input changes at CK falling and alternates full-scale and zero-input samples.
The trim step is the threshold difference of codes 7 and 8, found from the
zero-input output and the gain measured with +-5 mV. The tracking time
constant comes from the differential output impedance with the clocks held
low. The core current is the average AVDD current of the core over two cycles,
with the DAC current that flows through the loads. The regeneration time is
the time from CK rising until a -5 mV input that follows +400 mV has reached
100 mV at the core output. The table lists each figure before and after the
fix.

=====================================  ==========  ==========  ==========
Figure                                 tt          ss_cold     ff_hot
=====================================  ==========  ==========  ==========
Memory at the output, before (mV)      6.32        10.84       6.06
Memory at the output, after (mV)       0.71        3.81        0.68
Memory input-referred, before (mV)     3.46        5.26        3.90
Memory input-referred, after (mV)      0.38        1.90        0.44
Trim step, before (mV)                 4.22        3.95        4.62
Trim step, after (mV)                  4.10        3.82        4.53
Tracking time constant, before (ps)    119         126         118
Tracking time constant, after (ps)     128         135         125
Core current, before (uA)              380         332         424
Core current, after (uA)               402         351         453
Regeneration to 100 mV, before (ps)    376         406         555
Regeneration to 100 mV, after (ps)     400         405         739
=====================================  ==========  ==========  ==========

Every +-5 mV sample that follows the opposite full scale was decided correctly
by L1 at all three corners, before and after. At tt the memory at trip points
1 and 15 fell from 6.1 and 6.0 mV to 0.92 mV each. Trip points 1 and 15 were
not run at ss_cold and ff_hot, and no mismatch run was made.

5. Open points
==============

The target of 0.3 mV at the output is not met at any corner. At ss_cold EQB
falls about 230 ps after CKD, because TRACK rises slowly with the added gate
load, and it rises again only about 280 ps before the sampling edge, so the
output has too little time to settle afterwards. A sharper end of the pulse,
or a TRACK driver that keeps its rise time with the added gate load, is the
next step.

The pair drain short also conducts between the outputs while the core
regenerates. The regenerated swing at CK falling drops from about 0.44 V to
0.34 V at tt and from 0.41 V to 0.30 V at ff_hot, and a -5 mV input takes
184 ps longer to reach 100 mV at ff_hot. The resolve, trim and offset
benches must be run again on this core. The equalizer adds about 7% to the
tracking time constant.

6. Pair source short removed
============================

With the pair sources tied together, the resolve bench decided one late-step
sample wrongly at ss_cold: a -5 mV sample at trip point 8 followed 0.1 ns
after the sampling edge by a step to +400 mV. The tied sources float while the
core regenerates, so the input device whose gate rises conducts from its pair
drain into them and pulls the opposite output down, about 150 to 250 ps after
the edge, while the regeneration at ss_cold is still below 70 mV. Without the
short the same resolve run at ss_cold decides every sample correctly. The
memory figures of section 4 were measured with the short in place and have not
been measured again without it.
