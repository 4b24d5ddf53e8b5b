=====================================
Front end: layout and its extraction
=====================================

1. Layout
=========

The front end (preamp_latch, trim_dac and the reference switches) is drawn by
``layout/front_end.tcl`` in Magic from the kit's layers, and ``make layout``
writes it to ``build/layout``. The block is 66.4 um wide (with the two MIM
capacitors) and 220 um tall, 14,620 um2, in five guard rings stacked from the
bottom:

#. the tails, the tail steering switches and the track logic (P-tap ring),
#. the PMOS of the track logic (N-well with its N-tap ring),
#. the input pairs, cascodes, cross-coupled pair and loads (P-tap ring), with
   the reference gate MIM capacitors to the left and right of the pairs,
#. the equalisers, the PMOS reference and shunt switches and the code
   inverters (N-well),
#. the NMOS reference and shunt switches, the DAC steering switches and
   cascodes, and the DAC sinks (P-tap ring).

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

Magic extracts every finger as a device of its own: 212 devices for the
drawn block, which would have nearly doubled the device count of the
macro. ``layout/extract.tcl`` runs Magic's own capacitance-only extraction
with parallel devices merged into one instance with ``m``, and
``layout/finish_netlist.py`` names each merged device after the schematic
device it matches and drops the dummies whose terminals are all on VSS or
AVDD. The result has 65 MOS devices, the same as the schematic, so the whole
ADC keeps 4,525 PSP devices. signoff's LVS matches this netlist against the
schematic (69 devices and 20 ports), and its DRC runs the kit's deck on the
GDS, where ``layout/finish_gds.py`` adds the EXTBlock layer that Magic leaves
out of the rppd resistors.

Magic keeps each rppd body as a node that only capacitors touch, which made
the operating point singular in the first run. Each such capacitance is split
between the resistor's two ends, as in a pi model of the line.

3. Failure: late full-scale step at the extracted front end
===========================================================

The first floorplan put the track logic below the tails and its PMOS in the
N-well above the loads, so TRACK, CK and CKD ran the height of the signal
path. TRACK carried 36 fF of wiring and CK 30 fF. A full-scale step 0.1 ns
after the sampling edge overturned four decisions at tt (resolve bench,
extracted, trips 1, 8 and 15), because TRACK fell late and the pairs still
steered the tails.

The logic was moved beside the steering switches and its PMOS into an
N-well of its own directly above them (TRACK 21.5 fF, CK 13.6 fF). Two
decisions still turned at tt, so XMTN1, the pull-down of TRACK from CK, was
widened from 4 um (two fingers) to 8 um (four fingers). The resolve bench
then had no wrong decision at tt.
