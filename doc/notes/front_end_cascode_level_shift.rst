===============================================================
Front end: stack budget at the trip point and a shifted VBC
===============================================================

1. Failure
==========

With the input at the trip point, the margin bench reads a least Vds - Vdsat
(trip_margin_mv) of 4.7 mV at tt, -29.0 mV at ss_cold and 13.6 mV at ff_hot,
and -86.5 mV at ss_hot and -98.7 mV at ff_hot_low, against 30 mV. In every
case the weakest device is XMAI at trip 15 and common mode 0.725 V, the input
device of the pair whose gates sit near 0.90 V. The full-scale cases
(least_margin_mv) read -64.9, -86.0 and -59.5 mV at the sign-off corners and
-162.1 and -180.2 mV at the two crossings, each at trip 1, 0.725 V and
+0.4 V.

2. Budget at 1.08 V and 85 C
============================

The stack at the sampling instant was read from a copy of the margin bench
that prints node voltages and the operating point of every signal-path
device (schematic, input 10 mV above the trip point, common mode 0.725 V,
code 8, VBC from the bias cell of revision 9bdbeeb, before the gm-replica
DAC reference). The node voltages are listed below
in volts. The high-gate pair is pair B at trip 1 and pair A at trips 8 and
15, and its source and tail are the ones listed.

==========  ====  =====  ======  ========  ========  ======  =========
Corner      Trip  VBC    Output  Cascode   Pair      Tail    Low-gate
                         (low)   source    source    node    tail node
==========  ====  =====  ======  ========  ========  ======  =========
ss_hot      1     1.026  0.834   0.578     0.501     0.443   0.222
ss_hot      8     1.026  0.829   0.576     0.372     0.352   0.348
ss_hot      15    1.026  0.835   0.579     0.504     0.445   0.217
ff_hot_low  1     1.019  0.859   0.649     0.580     0.521   0.300
ff_hot_low  8     1.019  0.855   0.647     0.452     0.431   0.427
ff_hot_low  15    1.019  0.862   0.650     0.583     0.523   0.296
==========  ====  =====  ======  ========  ========  ======  =========

The devices of the high-gate path and the DAC are listed below in volts,
with the margin Vds - Vdsat in mV. The cascode is the one on the lower
output, and the DAC sink is bit 3, the weakest of the four.

==========  ====  =============================  =============================  =============================  ======================
Corner      Trip  Pair Vds, Vdsat, Vgs, margin   Cascode Vds, Vdsat, Vgs, m.    Tail Vds, Vdsat, Vgs, m.       DAC sink Vds, Vdsat, m.
==========  ====  =============================  =============================  =============================  ======================
ss_hot      1     0.077, 0.152, 0.375, -74       0.256, 0.178, 0.448, 78        0.443, 0.165, 0.338, 278       0.267, 0.182, 85
ss_hot      8     0.204, 0.151, 0.359, 53        0.253, 0.179, 0.450, 73        0.352, 0.165, 0.338, 187       0.267, 0.182, 85
ss_hot      15    0.075, 0.161, 0.401, -87       0.257, 0.178, 0.448, 79        0.445, 0.165, 0.338, 280       0.267, 0.182, 85
ff_hot_low  1     0.069, 0.156, 0.296, -87       0.210, 0.184, 0.370, 26        0.521, 0.166, 0.251, 356       0.204, 0.183, 21
ff_hot_low  8     0.195, 0.155, 0.280, 41        0.208, 0.185, 0.372, 23        0.431, 0.166, 0.251, 265       0.204, 0.183, 21
ff_hot_low  15    0.067, 0.166, 0.323, -99       0.212, 0.183, 0.369, 28        0.523, 0.166, 0.251, 357       0.204, 0.183, 21
==========  ====  =============================  =============================  =============================  ======================

The low-gate pair of trips 1 and 15 keeps 200 mV or more, and its tail keeps
52 mV at ss_hot and 130 mV at ff_hot_low, although it carries 143 and 158 uA
where the other tail carries 164 and 178 uA.

3. Analysis
===========

With VBC free, the pair and cascode of the high-gate path share what the low
output leaves above the pair source. Both margins reach 30 mV only if

    output >= pair source + Vdsat(pair) + Vdsat(cascode) + 60 mV.

At ss_hot, trip 15, this asks 0.504 + 0.161 + 0.178 + 0.060 = 0.903 V against
an output of 0.835 V, so the stack is 68 mV short, and the best VBC (1.109 V)
would leave both devices at about -4 mV. At ff_hot_low the pair's Vgs is only
0.323 V, so its source sits at 0.583 V, and the stack asks 0.992 V against
0.862 V, 130 mV short. The same test at trip 8 caps VBC at 1.070 V at ss_hot
(cascode margin 30 mV), below the 1.143 V that trip 15 needs for its pair,
because every trip shares one VBC and one output level.

A cascode gate above AVDD therefore does not close the stack at 1.08 V and
85 C with the present front end. Closing it needs the output in track about
70 mV higher at ss_hot and 130 mV higher at ff_hot_low, that is a load drop
of 0.18 and 0.09 V instead of 0.25 and 0.22 V, which costs about a quarter
and 60% of the preamp gain (or of the track current). A top-gate pair source
as much lower would serve as well, but a narrower or longer pair gives it
only in part, because the low-gate pair's source falls by the same amount
and its tail keeps only 36 mV at ss_hot (trip 1, 0.675 V). A cascode of another size
does not help, because its Vdsat stays near 0.18 V in weak inversion at
85 C. At ff_hot_low the DAC sink of bit 3 also keeps only 21 mV at every trip,
independent of VBC.

At the sign-off corners the same test leaves room. The low output lies
0.143 V above the pair source plus both Vdsat at tt and 0.137 V at ss_cold
(trip 15, 0.725 V), so a VBC of about 1.17 V at tt and 1.13 V at ss_cold
would give both devices 65 to 70 mV.

4. Attempt: clocked capacitor level shifter
===========================================

The cell cascode_shift stacks a sampled voltage on a replica level below
AVDD. While CK is low (P1) a MIM capacitor samples VHI - VLO, and while CK
is high (P2) it is connected from VREP to VBC. In steady state no charge
moves, so the cell draws no DC current and VBC = VREP + VHI - VLO. The
phases come from NOR gates with a two-inverter non-overlap. The switch to
VBC is a PMOS in its own n-well on VBC, so its drain never forward-biases
when VBC is above AVDD. Every terminal stays below 1.35 V, inside the kit's
1.6 V limit on every terminal pair of sg13_lv devices (VGS_MAX, VDS_MAX and
the others in the kit's sg13_lv parameter library).

In a private copy of the bias cell the replica gate moves from VTOP to a
lower node VGR and the replica output becomes VBR. The shifter takes
VHI = VTOP, VLO = VGR and VREP = VBR, so VBC is the replica's answer for a
gate at VTOP whatever the drop VTOP - VGR, and the replica's PMOS source XMP2
keeps 0.16 V or more at 1.08 V. Two versions were tried.

==========  =============================================  ===============================================
Part        First version                                  Second version (last)
==========  =============================================  ===============================================
VGR         3.1 uA sink (2/1 um on NB) from VREFP          NMOS follower from VTOP (20/0.5 um, 20 uA sink)
            through 53 um of rhigh
Flying cap  1 pF, P1 and P2 switches 2 um                  0.5 pF, switches 4 um
PD state    VBC and both plates clamped to VSS             VBC held at AVDD (4 um long PMOS in the VBC
                                                           well), plates clamped to VSS
Decoupling  none                                           1 pF on VTOP, 1.9 pF on VBR
XRRM        37 um (49 um set VBC 26 mV above the           37 um
            balance point at tt and 73 mV at ss_cold)
==========  =============================================  ===============================================

4.1 Margins at the intended level
---------------------------------

The margin bench was run on a private copy with the first version, every
case starting from VBC preset at VBR + VTOP - VGR (section 6). VBC stayed
within 4.4 mV of the preset over each 2.2 ns case, so these figures give the
margins at the level that the shifter is meant to reach, not at a level
that the cell reached by itself. They are listed below with the figures
before the change and the VBC used (schematic, no mismatch).

==========  ======  ==============  ==============================  ================
Corner      VBC     trip_margin_mv  trip_margin_mv with the         least_margin_mv
                    before          shifted VBC, weakest device     with shifted VBC
==========  ======  ==============  ==============================  ================
tt          1.159   4.7             48.2, XMAI, trip 15, 0.725 V    -104.7
ss_cold     1.163   -29.0           31.0, XMTB, trip 15, 0.675 V    -144.5
ff_hot      1.153   13.6            12.6, XMAI, trip 15, 0.725 V    -60.7
ss_hot      1.173   -86.5           -56.5, XMCM, trip 8, 0.725 V    -232.6
ff_hot_low  1.119   -98.7           -65.1, XMCM, trip 8, 0.725 V    -219.9
==========  ======  ==============  ==============================  ================

At that level the trip-point stack closes at tt and ss_cold, where the tail
of the low-gate pair (31.0 mV) is then the weakest device. At ff_hot the
replica gives the same 1.153 V as before, so the top pair keeps 12.6 mV,
and the DAC sinks keep 25.7 mV there whatever VBC is. At ss_hot and
ff_hot_low VBC lies above the trip-8 cap of section 3, so the cascode
becomes the weakest device, as section 3 predicts for any VBC. A higher VBC
takes the cascode on the low output further out of saturation at full
scale, so least_margin_mv falls at every corner but ff_hot.

4.2 Start-up of the cell
------------------------

The start-up bench (section 7) shows that neither version reaches its
intended level. With the first version the flying capacitor's plate
charge pumped VGR up each cycle against its 3.1 uA sink, and VBC reached
only 0.74 V at ss_cold and 0.93 V at tt after 1 us. The second version
gives the figures below.

==========  ======================  ==========  =======================  ===========
Corner      shift_startup_cycles    Final VBC   Error to VBR + VTOP      CPU time
                                                - VGR
==========  ======================  ==========  =======================  ===========
tt          not settled in 500      1.059 V     -37.6 mV                 137 s
ss_cold     223                     0.995 V     -135.4 mV                134 s
ff_hot      347                     1.073 V     -14.3 mV                 129 s
ss_hot      not settled in 500      1.031 V     -86.8 mV                 118 s
==========  ======================  ==========  =======================  ===========

The final VBC lies below what the replica under AVDD gives today (1.106 V
at tt, 1.033 V at ss_cold, 1.152 V at ff_hot and 1.026 V at ss_hot), except
at ss_hot by 5 mV, so the cell as built makes the stack worse.
Waveforms at tt show why. Each P1 phase lasts about 0.9 ns, while the
flying capacitor charges through its two switches with a time constant of
about 1.5 ns, so it never settles to VHI - VLO (0.284 V sampled against
0.305 V). In the non-overlap gap both plates float and the switch gates
lift them by about 0.15 V, and VGR, which carries 20 uA, is kicked by
25 mV each phase (VBR by 25 mV before its 1.9 pF was added, by 3 mV after). The loop then settles where these errors
balance, far from the intended level, and further at ss_cold, where the
switches are weakest.

4.3 What the cell would need
----------------------------

A refresh from a divided clock (for example a fourth or an eighth of CK,
from a divider that PD resets, so that no bench starts with a metastable
phase), or switches strong enough to settle the flying capacitor in a
fraction of a phase, together with VHI and VLO taken from low-impedance
nodes. Even then the stack closes only at the sign-off corners, by section
3, and at ff_hot only together with a higher VBC there and wider margins
for the DAC sinks.

5. Attempt: a higher replica target
===================================

The replica under AVDD was also given a larger pair-Vds term, with XRRM
lengthened from 49 to 76 um, so that VBC rises where XMP2 leaves room. The
margin bench ran on a copy of revision 08b05d5 with that change alone
(schematic, no mismatch). The figures are listed below in mV, with the
weakest device of trip_margin_mv beside it.

==========  ==============  ===============================  ================
Corner      trip_margin_mv  trip_margin_mv with XRRM 76 um   least_margin_mv
            before                                           with XRRM 76 um
==========  ==============  ===============================  ================
tt          7.5             25.6, XMAI, trip 15, 0.725 V     -78.3
ss_cold     -28.1           -19.7, XMAI, trip 15, 0.725 V    -78.4
ff_hot      20.9            25.6, XMU3, trip 15, 0.725 V     -95.8
ss_hot      -83.8           -76.2, XMAI, trip 15, 0.725 V    -153.9
ff_hot_low  -96.3           -88.7, XMAI, trip 15, 0.725 V    -174.5
==========  ==============  ===============================  ================

The trip-point margin improved at every corner but stayed under 30 mV at
each. At tt and ss_cold VBC then sits against the headroom of XMP2 near
AVDD - 40 mV, at ff_hot the DAC sink of bit 3 becomes the weakest device
whatever VBC is, and at 1.08 V and 85 C section 3 applies. The full-scale
margin fell by 16 to 35 mV at the sign-off corners, because the cascode on
the low output leaves saturation further. The change was not taken into
the bias cell. This is the third recorded attempt on the trip-point cases,
after the replica at VREFP + 25 mV (design note on headroom at the sampling
instant) and the level shifter above.

6. Preset in benches that start from an operating point
=======================================================

VBC has no DC path while PD is low, so a deck that starts from an operating
point must preset it. The private copy of the margin bench gives VBC an
initial condition from a parameter (``.ic v(vbc)={vbcpre}``), runs a 2 ps
transient to get the operating point of the bias cell, sets ``vbcpre`` to
VBR + VTOP - VGR with ``alterparam``, and resets before the real run. An
``op`` with VBC floating did not converge at ss_cold and is not used. With
the cell as built the preset would have to be the level that the start-up
bench reports, not VBR + VTOP - VGR. The comparison of a preset first
decision with one after a full start-up was not run, because the cell does
not reach its intended level.

7. Start-up bench
=================

The start-up bench of the attempt holds PD high for 10 ns, so its
operating point is defined, then releases it and reads VBC at every rising
edge of the clock source for 500 cycles. It prints shift_startup_cycles,
the number of edges after PD falls until every later reading stays within
1 mV of the last one, and reads 1,000,000 if the last 50 readings spread
over more than 0.2 mV. It also prints the final VBC, its distance from
VBR + VTOP - VGR (shift_error_mv) and VBR. It instantiated the bias cell
with the ports of the private copy, so it ran only with that copy.

8. Status
=========

The level shifter and the higher replica target are recorded attempts on
the trip-point stack, and both failed: the level shifter as built settles
below the present VBC, the higher target leaves every corner under 30 mV,
and section 3 shows that no VBC closes the stack at 1.08 V and 85 C with the
present front end. With the replica at VREFP + 25 mV these are three
attempts, and the trip-point row stays open with that analysis.
Nothing in the macro uses the shifter, so the cell and its start-up bench
were removed from the tree and this note keeps their description. Every
sign-off figure still comes from the replica under AVDD. The runs of
sections 2 to 4 were made on copies of revision 9bdbeeb with ``signoff sim``
on a private configuration built from the crossings configuration,
schematic front end, no mismatch, and those of section 5 as stated there.
