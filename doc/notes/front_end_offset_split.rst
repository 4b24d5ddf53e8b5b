=========================================
Front end: offset split by device group
=========================================

1. Method
=========

The offset of one slice was split by device group before the front end was
resized. benches/offset_split.py (make offset-split) copies the project to
build/split/GROUP_CORNER/, adds mm_ok=0 to every kit MOS, rppd and cap_cmim
instance outside the group in the copy, and runs the offset bench there with
mismatch samples. The product cells are not changed. The offset bench reads
the first decision at 1.75 periods, at trip 8 with code 8, and its bisection
ends at a 0.625 mV bracket. The groups are listed below.

=========  ==============================================================
Group      Devices
=========  ==============================================================
pairs      XMAI, XMAR, XMBI, XMBR
loads      XRLP, XRLM
cross      XMXP, XMXM
cascodes   XMCM, XMCP
tails      XMTA, XMTB and the steering switches XMSA, XMSB, XMLA1 to XMLB2
dac        every device of trim_dac, reference switches included
latch      every device of regen_latch (first and second latch)
rest       everything else in the bench (bias, ladder, clock buffer,
           equaliser and track logic of the core, flip-flop, mux)
=========  ==============================================================

The samples of one group do not follow the samples of the same seed in the
full run, because the draws move when other instances have their mismatch
switched off. Only the sigmas can be compared, not the samples one by one.

2. Results
==========

The split was run on revision befc36c, the front end before the changes of
the notes on the pair-drain short and on the bias replica, with 10 samples
(seeds 1 to 10) per group. The full offset bench with 30 samples gave
12.72 mV at ff_hot on the same revision (run offset_ff, schematic), and its
first 10 samples gave 16.4 mV. The table lists the sigma of each group.

=========  =============  =============
Group      ff_hot (mV)    ss_cold (mV)
=========  =============  =============
pairs      1.91           2.00
loads      5.00           not run
cross      8.34           not run
cascodes   1.40           not run
tails      below 0.63     not run
dac        0.36           not run
latch      0.51           not run
rest       0.26           not run
=========  =============  =============

Every sample of the tails group gave the same threshold, so its share is
below the bisection bracket. The groups add up to 10.0 mV at ff_hot in
quadrature, against 12.7 mV for the full run. The rest comes from the
sampling error of 10 samples (about 25%) and from groups acting together,
which the split cannot show. The ss_cold split was stopped after the pairs
group so that the corner runs of the resized front end could be made in the
time available.

3. Sizing drawn from it
=======================

The cross-coupled pair and the loads hold nearly all of the offset at
ff_hot. A 10 mV threshold step in series with the gate of XMXP moved the
slice threshold by 9.4 mV at ff_hot (schematic, resized cell), so the cross
pair is hardly divided by the preamp gain at the instant it takes over. The
cross pair went from 16 um by 0.2 um (3.2 um2) to 32 um by 0.3 um (9.6 um2),
and each load from 1 um by 5.18 um to 2 um by 10.36 um, the same resistance
at four times the area. Pairs, cascodes, tails and DAC were left at their
area. The offset of the resized front end is listed in the note on headroom
at the sampling instant, with the other corner figures.
