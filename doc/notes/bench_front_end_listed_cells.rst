=====================================================
Benches: support cells listed in the front end's file
=====================================================

1. Failure
==========

The first ``signoff run signoff/front_end.toml -j 2`` listed the clock
buffer, regen_latch, ladder and bias beside front_end, preamp_latch and
trim_dac, each with an empty layout. The core_resolve row was met on the
schematic at every corner (1.210 ns at worst, ss_cold), and its item failed
with "clock_buffer, front_end, regen_latch, ladder, bias has no layout yet".

2. Cause
========

In a configuration of kind analog a row is met only on the layouts of every
listed cell that its bench uses. preamp_latch and trim_dac were not named,
because front_end is listed above them. The clock buffer, latches, ladder
and bias are never drawn, so the row could not have been met after front_end
is drawn either.

3. Fix
======

signoff/front_end.toml lists only front_end, preamp_latch and trim_dac, and
the deck includes the other schematics from spice/. The next run gave the
same figures at all three corners, the item named front_end alone, and the
spec check noted 95 kit devices in the deck that are in no layout.
