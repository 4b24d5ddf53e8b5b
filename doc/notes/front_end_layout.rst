=====================================
Front end: layout and its extraction
=====================================

1. Layout
=========

The front end (preamp_latch, trim_dac and the reference switches) is drawn by
``layout/front_end.tcl`` in Magic from the kit's layers, and ``make layout``
writes it to ``build/layout``. The block is 66.4 um wide (with the two MIM
capacitors) and 224 um tall (14,889 um2), in seven guard rings stacked from the
bottom:

#. the tails, the tail steering switches and the track logic (P-tap ring),
#. the PMOS of the track logic (N-well with its N-tap ring),
#. the input pairs, and the cascode row with the DAC's output cascodes at its
   ends (P-tap ring), with the reference gate MIM capacitors to the left and
   right of the pairs,
#. the output and pair-drain equalisers (N-well),
#. the cross-coupled pair and the loads (P-tap ring),
#. the PMOS reference and shunt switches and the code inverters (N-well),
#. the NMOS reference and shunt switches, the DAC steering switches and the
   DAC sinks (P-tap ring).

Matched devices are drawn as follows.

* Input pairs: one row of 20 fingers, 10 x 0.5 um, in five units of AI AR BI
  BR with every second unit mirrored. For a linear gradient the currents
  into DACP and DACM keep the same centroid, so the gradient cancels in the
  decision. Dummy gates on VSS at both ends.
* Cascodes: four two-finger islands in the order M P P M, with dummy gates.
* Cross-coupled pair: 16 fingers, 4 x 0.3 um, in four units P M M P around the
  shared source SX, with dummy gates.
* Tails: two rows of 24 fingers, 4 x 1 um, in pairs around each drain, AA BB
  BB AA in one row and the complement in the other.
* Loads: the two rppd resistors side by side between two dummies on AVDD.
* DAC sinks: 2 x 2 um units in a 4 x 4 common-centroid array (bit 3 on the
  corners and the centre, bits 2 and 1 on the diagonals, bit 0 and one dummy
  left over) inside a ring of 20 dummy units, every unit with its drain on
  the left.

Every row has its own Metal2 channel above it for diffusion nets and one below
it for gate nets, one track a net, reached on Metal1. Nets that leave a row
run on Metal3 columns, one a net, and the differential pairs of nets (VIP and
VIM, VRP and VRM, OUTP and OUTM, DACP and DACM and the internal pairs) sit on
columns mirrored about the centre line. The capacitors' top plates reach
their gate columns on Metal4. Every port is labelled on Metal3 in the
schematic's order, and every internal net is labelled with its schematic
name.

2. Extraction
=============

Magic extracts every finger as a device of its own, 212 devices for the
drawn block, which would have nearly doubled the device count of the macro.
``layout/extract.tcl`` runs Magic's capacitance-only extraction, and
``layout/finish_netlist.py`` merges the parallel fingers of each device into
one instance with ``m``, summing their drain and source areas and
perimeters, names it after the schematic device it matches, and drops the
dummies whose terminals are all on VSS or AVDD. The result has the
schematic's 65 MOS devices, so the whole ADC keeps 4,525 PSP devices (counted
in the assembled ramp deck). signoff's LVS matches this netlist against the
schematic, and its DRC runs the kit's deck on the GDS, where
``layout/finish_gds.py`` adds the EXTBlock layer that Magic leaves out of the
rppd resistors.

Three faults of the first extraction were found and fixed:

* Magic keeps each rppd body as a node that only capacitors touch, which made
  the operating point singular. Each such capacitance is split between the
  resistor's two ends, as in a pi model of the line.
* Magic's own merge of parallel devices kept the area and perimeter of one
  finger and multiplied them by ``m``, which doubled the junction
  capacitance of the end-contacted fingers. The merge is now done in
  ``finish_netlist.py`` with the sums.
* The kit's MOS models add an allowance for overlap and fringe capacitance
  unless ``pre_layout=0``, which a schematic needs and an extraction must
  not count twice. The merged devices carry ``pre_layout=0``. With both
  fixes the least core swing of the resolve bench at ss_cold rose from 213 to
  365 mV (schematic 439 mV).

3. Failure: late full-scale step on the extracted front end
===========================================================

The resolve bench applies a full-scale step of the opposite sign 0.1, 0.5 and
0.9 ns after the sampling edge (rows late_step and resolve). On the schematic
no decision turns. On the extracted front end the 0.1 ns step turned
decisions, and these attempts were made (resolve bench on the extracted front
end, trips 1, 8 and 15, wrong decisions of 18; each a ``signoff sim`` run of
the working tree between revisions f28b23d and ed9d4b3; the sign-off run of
ed9d4b3 gave the same 0 and 3 as the row on summed finger areas):

.. list-table::
   :header-rows: 1
   :widths: 60 10 20

   * - Change
     - tt
     - ss_cold
   * - first floorplan (TRACK 36 fF, CK 30 fF of wiring)
     - 4
     - 
   * - logic beside the steering switches, its PMOS in an N-well of its own (TRACK 21.5 fF, CK 13.6 fF)
     - 2
     - 
   * - XMTN1, the pull-down of TRACK from CK, from 4 to 8 um
     - 0
     - 4
   * - XMTN1 at 16 um (backed out)
     - 
     - 3
   * - DAC output cascodes moved into the core's cascode row (DACP 40 to 29 fF)
     - 
     - 3
   * - finger areas summed and pre_layout=0 (section 2)
     - 0
     - 3
   * - XMQN at 0.6, 0.7, 0.9 and 1.3 um, a shorter equaliser pulse (backed out)
     - 
     - 3, 3, 4 and 13

The figures before the extraction fixes of section 2 came from the earlier
netlist, so they are comparable only within the first four rows.

To find the cause, groups of extracted capacitors were taken out of the
netlist at ss_cold (XMTN1 8 um, section 2 applied). Without any extracted
capacitor no decision turned, nor did one on the schematic devices with
pre_layout=0, so the devices and their merge are not the cause. Without the
capacitors of OUTP, OUTM, DACP and DACM one decision turned. Without those of
the inputs and reference gates, or of the DAC nodes, three still turned, and
without those of the clock, track and equaliser nets seven turned and small
inputs decided wrong, because the equaliser pulse became short. The failing
samples are the ones that follow the opposite full scale: the core then
holds under 1 mV at the sampling instant (4 mV on the schematic), and with
about 30 fF on each output and pair drain it has not regenerated far enough
when the step arrives. The row stays open at ss_cold. A faster equaliser
that ends well before the sampling edge, with a stronger regeneration
start, is the next step.

4. Extracted against schematic
==============================

The README sets the figures of the sign-off run on revision ed9d4b3
(extracted front end) beside those of revision 925a75b (schematic). The
changes over 10% have these causes, as far as they were analysed:

* Late step at ss_cold: section 3.
* Kick, +36% at tt and +55% at ss_cold: each input is coupled to its own
  reference gate by about 20 fF of drawn wiring and switch diffusion, so a
  change of the input carries into the 216 fF gate capacitor. Not analysed
  further.
* Decision memory at ss_cold, 4.06 to 2.50 mV: the drawn capacitance of
  QDLY and EQB lengthens the equaliser pulse, which clears more of the
  previous decision. The same pulse leaves less time to track (section 3).
* Ramp transition error at tt, 0.111 to 0.091 LSB: the ramp has no
  mismatch, so this is the systematic part of each threshold, which moved
  by under 1 mV.
* Offset sigma at trip 1, 2.09 to 2.61 mV at tt: the merged devices carry
  one mismatch draw for each instance as the schematic's do, but the seeds
  fall on other devices, so the 30 samples differ. With 30 samples the
  sigma itself is uncertain by about 13%, and trips 8 and 15 moved the
  other way.
* CAL residual at ss_cold and ff_hot, 6.64 to 3.52 and 1.95 mV: not
  analysed. The row still misses at tt with 5.08 mV.
* CPU time of the 500 MS/s ramp, +20%: the 433 extracted capacitors a
  slice; the device count is the schematic's.
