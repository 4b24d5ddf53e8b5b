==========================================
waktrim_ctrl: place and route with ORFS
==========================================

1. Design
=========

waktrim_ctrl (rtl/waktrim_ctrl.sv) is taken from SystemVerilog to a routed
layout by the stock OpenROAD flow scripts on the ihp-sg13g2 platform with the
sg13g2_stdcell library. ``flow/run_flow.sh`` (``make flow``) empties
build/flow/, runs the flow's Makefile there with flow/config.mk, times the
routed database at the slow and the fast Liberty corner one at a time with
``flow/sta.tcl``, and prints the figures through ``waktrim.flow_report``.
Nothing is written under the flow's own installation, and the RTL was taken
as it is.

Synthesis reads the RTL through read_slang (SYNTH_HDL_FRONTEND = slang). The
block holds 334 flip-flops (sg13g2_dfrbpq_1, every one with asynchronous
reset) and 2,385 cells after routing (fill cells aside), 423 of them buffers
that the repair steps added to hold the Liberty fanout limit of 8 on wide
nets such as the state bits and the internal reset.

2. Settings
===========

The settings that differ from the platform's defaults are listed below.

=========================  ======================  ==============================
Variable                   Value                   Reason
=========================  ======================  ==============================
CORE_UTILIZATION           40 %                    core of 285 um, above the
                                                   100 um that the power ring
                                                   needs
PLACE_DENSITY              0.60
CELL_PAD_IN_SITES_*        1 site                  room for pin access, see 6.1
CORNERS                    slow fast               repair at both corners
SLOW_LIB_FILES             slow_1p08V_125C
FAST_LIB_FILES             fast_1p32V_m40C
MAKE_TRACKS                flow/make_tracks.tcl    Metal1 to Metal5 at 0.48 um
                                                   in x and 0.42 um in y, the
                                                   cells' own grid
FASTROUTE_TCL              flow/fastroute.tcl      layer adjustment 0.3
FILL_CELLS                 fill_1, fill_2          decap cells break rule M1.b
CTS_CLUSTER_SIZE           8                       fanout limit of 8
CTS_CLUSTER_DIAMETER       50 um
CTS_BUF_DISTANCE           100 um
HOLD_SLACK_MARGIN          0.10 ns
SETUP_SLACK_MARGIN         0.10 ns
=========================  ======================  ==============================

The die is 323 um square with 236 pins on Metal2 and Metal3.

3. Constraints
==============

flow/waktrim_ctrl.sdc holds CTRL_CLK at 8 ns (125 MHz) with 0.20 ns setup
and 0.05 ns hold uncertainty, derates of 0.95 early and 1.05 late on cells
and nets, a sg13g2_buf_4 driving every input and 10 fF on every output. The
port budgets are given in the table below, against the clock edge at the
clk pin.

=========================  ===========  ===========  ============================
Ports                      Max (ns)     Min (ns)     Hold check
=========================  ===========  ===========  ============================
shift, sdi                 2.0          0.1          kept
rst_n, start, dout         2.0          0.1          none, asynchronous inputs
                                                     into two-flop synchronisers
every output               2.0          0.0          kept
=========================  ===========  ===========  ============================

rst_n reaches only the two reset synchroniser flip-flops, and the internal
reset is released from the second one on the clock, so the recovery and
removal checks of the other 332 flip-flops are timed from that register.

4. Timing and violations
========================

The timing script reads 6_final.odb, one corner's Liberty, the SDC, derates of
0.95 and 1.05 and the flow's routed parasitics (6_final.spef from OpenRCX) in
its own openroad process, with propagated clocks and recovery and removal
checks on. It fails when a driver of a connected net has no parasitics (the
clock tree's dummy loads, which drive no net, are left out). The worst slack
counts setup, recovery and output paths for setup, and hold and removal
paths for hold.

The violation count is the sum of the detailed router's DRC markers
(5_route_drc.rpt), the antenna net violations of the check after detailed
routing (5_2_route.log, with drt_antennas.log that must agree), and the
slew, capacitance and fanout violations, each taken as the largest of the
flow's final metrics (6_report.json) and the two timing runs. A missing
report, an unparsed line or a failed step fails the bench.

The table gives the figures of the sign-off bench (``signoff sim
signoff/waktrim.toml flow --corner tt``).

=========================  ===========  ===========  ============================
Figure                     slow         fast         Limit
=========================  ===========  ===========  ============================
Setup slack                2.158 ns     4.624 ns     0 ns min
Hold slack                 0.371 ns     0.127 ns     0 ns min
Violations                 0                         0 max
=========================  ===========  ===========  ============================

The worst setup path at the slow corner runs from the state register
through the step logic into the fail flags, and the worst hold paths at the
fast corner are the flags' own hold loops. Routing ended with 0 DRC markers
after six optimization iterations, and no antenna violation was found, so
no diode was inserted.

That run took the RTL before SDO was driven from the trim register. In the
sign-off run of revision 7b77f88, with SDO driven, the flow bench printed
2.465 ns of setup and 0.126 ns of hold slack (worst of the two corners) and
no violation, in 950 s of CPU.

5. Run time
===========

In the bench run the whole flow took 814 s (13.6 minutes) of CPU time (user
and system, /usr/bin/time over the Makefile run) and 8.8 minutes of wall
time on 2 cores, while the machine's load average was 7 to 10 on 8 cores.
The two timing runs took 3.8 s together. The budget of 10 CPU minutes is
missed. Detailed routing takes 618 s of it and global routing 58 s. Pin
access runs once in each router (34 s of CPU time each), and the detailed
router's first three iterations take about 2 CPU minutes each against 507
markers after iteration 0, most of them shorts and spacing on Metal2. The
same settings took 742 s in an earlier run.

6. Failures met
===============

6.1 CPU time over budget
------------------------

Observation: the first run at 40 % utilization with no cell padding took
878 s of CPU time, 611 s of it in detailed routing and 134 s in global
routing, and its bench run 970 s.

Cause: the router's pin access and its first iterations, which clean up
about 700 Metal2 markers between neighbouring cells, do not shrink with the
die. At 55 % utilization (PLACE_DENSITY 0.72) iteration 0 left 861 markers
and took 233 s against 178 s, and at 30 % (PLACE_DENSITY 0.45) the flow took
887 s. With the platform's own tracks pin access had to work through 4,452
pins and more than 200 unique instance patterns against 396 and 72 on the
cells' grid, and had not finished after 2.5 minutes, so that run was
stopped.

Fix: one site of padding on each side of every cell in global and detailed
placement (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and
CELL_PAD_IN_SITES_DETAIL_PLACEMENT). Pin access fell to about 35 s of CPU
time in each router, iteration 0 left 507 markers, and the flow took 742 s.
Two sites gave no further gain (505 markers after iteration 0, and one
marker still open after five iterations, when that run was stopped).
The budget is still missed (section 5).

6.2 Slack printed as zero
-------------------------

Observation: the first timing run printed a setup and hold slack of 0.0000 ns
at the slow corner, where the path report showed 2.515 ns.

Cause: sta::worst_slack_cmd returns seconds, which the four-decimal format
rounds to zero.

Fix: the script prints ``worst_slack -max`` and ``worst_slack -min``, which
return the library's time unit (ns).

6.3 Unannotated drivers
-----------------------

Observation: report_parasitic_annotation found 43 unannotated drivers on the
routed database.

Cause: all 43 are outputs of the clock tree's dummy loads (clkload0 to
clkload42), which drive no net.

Fix: the timing script counts only drivers whose net has a load, and fails
on any such driver.
