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
12.72 mV at ff_hot on the same circuit (run offset_ff, schematic), and its
first 10 samples gave 16.4 mV. The table lists the sigma of each group.

=========  =============  =============
Group      ff_hot (mV)    ss_cold (mV)
=========  =============  =============
pairs      1.91           2.00
loads      5.00           1.32
cross      8.34           1.67
cascodes   1.40           0.30
tails      below 0.63     below 0.63
dac        0.36           0.26
latch      0.51           below 0.63
rest       0.26           below 0.63
=========  =============  =============

Each group run of 10 samples took 280 to 440 s of ngspice analysis time.

Where every sample of a group gave the same threshold, its share is below the
bisection bracket. At ss_cold the groups add up to 3.0 mV, against 3.40 mV for
30 samples of the second decision on the first circuit. The groups add up to
10.0 mV at ff_hot in quadrature, against 12.7 mV for the full run. The
difference comes from the sampling error of 10 samples (about 25%) and from
groups acting together, which the split cannot show. At ss_cold the pairs
group was run first, and the other groups after the corner runs of the resized
front end.

3. Sizing drawn from it
=======================

The cross-coupled pair and the loads hold nearly all of the offset at ff_hot,
where the preamp gain is lowest, and are still the largest terms after the
pairs at ss_cold. A 10 mV threshold step in series with the gate of XMXP moved
the slice threshold by 9.4 mV at ff_hot (schematic, resized cell), so the
cross pair is hardly divided by the preamp gain at the instant it takes over.
The cross pair went from 16 um by 0.2 um (3.2 um2) to 32 um by 0.3 um (9.6
um2), and each load from 1 um by 5.18 um to 2 um by 10.36 um, the same
resistance at four times the area. Pairs, cascodes, tails and DAC were left at
their area. The resized front end gave 2.40 mV at ff_hot, 2.09 mV at tt and
1.82 mV at ss_cold (note on the corner figures). That is less than the split
predicts for the resizing alone (about 6 mV at ff_hot). The other change of
that revision, XMDQ held off from the sampling edge on, probably accounts for
the rest, because on revision befc36c XMDQ turned on at the sampling edge and
shorted the pair drains while the cross pair took over. That share was not
measured on its own.
