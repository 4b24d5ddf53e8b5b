Continuous-integration time over its limit
==========================================

Observation
-----------

The continuous-integration run of revision 7b77f88 took 144 minutes on
8 cores (787 CPU minutes), past the two hours that continuous integration
allows, and the landing's own run was stopped at two hours. Its spec check
took 99 minutes and its fault check 42 minutes more.

The start and end of every run, read from the file times of its run folder,
show how the time was spent.

- signoff starts the runs in the order of the rows that need them, locked
  rows first, eight at a time. The three 128-cycle ramps started at once,
  then the 90 offset samples in the five slots left (31 minutes), the trim
  bench, resolve and the model's mismatch samples. The 1 GS/s ramp, whose
  row comes after those, started only at 52 minutes and ended at 96.
- The CAL and cal_logic benches belong to the last own rows, so they
  started at 75 minutes and ended at 90 to 99.
- Beside the ramps, a three-slice offset sample took 100 to 120 s, where
  it takes 55 s alone. Eight offset samples at once take 60 to 67 s each,
  so the slowdown comes from the whole-ADC runs beside them.
- In the fault check every fault runs two runs at a time. The trim fault ran
  tt and ss_cold (27 and 23 minutes), then ff_hot (19 minutes), and the
  ladder fault its three model samples in two rounds (19 minutes).
- A run of the 48-slice trim deck spent, at each of its nine bisection
  points, 42 s parsing the netlist again after the reset, 49 s in the
  gmin-stepped operating point and 91 s in the transient.

Cause
-----

The CPU time grew with every bench added, and the longest benches ran one
deck a run, so neither the queue before the 1 GS/s ramp nor the fault check
could use more than one core for each of them.

Fix
---

- The trim bench is a command bench (benches/trim.py) that writes two decks
  a trip, 8 slices each, and runs the six side by side. Each trip's taps and
  the bench clock are now loaded by 8 slices rather than 48. With three
  16-slice decks at tt every one of the 48 thresholds moved by one final
  bracket (0.12 mV) at most, and the steps stayed 4.03 to 4.38 mV.
- The model bench runs its balance, slice and memory decks side by side, and
  the nominal run its 32-cycle ramp beside them. Its figures are unchanged.
- The offset bench bisects five points over +-32 mV instead of six over
  +-64 mV, which gives the same 2 mV bracket on the same grid. A threshold
  outside +-32 mV leaves every decision alike and fails the run.
- The CAL bench switches SEL between its two searches by alter instead of a
  reset, and runs the searches at reltol 1e-3. Every code, decision and
  residual stayed the same at all three corners.
- The CAL and cal_logic rows lead the own rows of the configuration, so
  their runs start before the kick, memory and margin runs.

Moving the bisection inputs by alter, without a reset, was tried and
dropped. It saves the parse (13% of a 16-slice trim deck, 18% of an offset
sample), but the operating point then starts from the end of the previous
transient. In the continuous-integration run of revision 7fa1eef three of
the 270 offset bisections at ff_hot ended one bracket (2 mV) away from those
of fresh operating points, because a point within about 1 mV of the
threshold decided the other way (samples 9 and 22 at trip 1, sample 13 at
trip 8), and the offset sigma read 2.58 mV at trip 8 where it reads 2.67 mV.
A first decision must not depend on the points before it, so every
bisection point of the offset, trim and CAL benches starts after a reset
again. At tt the alter decks had matched every decision.

Result
------

The continuous-integration run of revision 46f8752 took 79 minutes (589 CPU
minutes): 66 minutes for the spec check and 12 minutes for the fault check.
The 1 GS/s ramp started at 32 minutes, the 128-cycle ramps took 57 to 62
minutes (64 to 72 beside the heavier mix of the earlier run), and in the
fault check the first two runs of the trim and ladder faults took 8 to 8.5
minutes. The
trim bench took 23 to 25 CPU minutes a corner and 11 to 12 minutes of wall
time, the CAL bench 6.2 to 6.7 minutes, and the 90 offset samples 98 minutes
in all. Every figure equalled that of the run of revision 7b77f88, but the
trim steps at tt and ff_hot (4.03 to 4.27 and 4.50 to 4.62 mV, against 4.03
to 4.38 and 4.50 to 4.73 mV), which moved with the trim bench's loading. The
earlier run of revision 7fa1eef, with the bisections by alter, took 68
minutes.

Range crossings and a cheaper trim bench
----------------------------------------

The range crossings now run in continuous integration in a configuration
of their own, signoff/crossings.toml (design note on the range crossings),
with an allowance of 100 CPU minutes. The whole run must stay within 100
minutes on 8 cores of the slower machine, with no single run over 65
minutes. Two changes make room for it.

The trim bench spent nine bisection points on every code over +-30 mV.
It now bisects codes 0 and 15 of every trip first, in one deck of two
slices a trip (seven points over +-64 mV, a 1 mV bracket). The two decks a
trip then bisect every code over +-1.875 mV about the line through those
two thresholds, in five points. Each code's window lies on the grid of the
nine-point search, so each code ends in the bracket that the nine points
would give when its threshold lies within 1.7 mV of the line. A half with
a code outside its window is bisected again over +-30 mV about the line,
so a bent DAC still gets a figure. Every threshold so far has lain within
0.65 mV of its window's centre at tt, also with the DAC reference diode cut
to half its fingers (a copy, steps of 7.90 to 8.60 mV at trip 1, 3.59 CPU
minutes for that trip), and within 1.35 mV at ff_hot_low, where trip 15
bends up to 1.0 mV away from the line through its ends. The window allows
1.7 mV, and a half that misses costs nine more points. Every point still
starts after a reset.

The table lists the CPU time of the trim bench at tt (signoff sim, the
three trips one at a time before the change because at most three ngspice
runs could share the machine, then in one run with one deck at a time
after it), on a machine that carried other work (load average 5 to 6 on 8
cores).

==============================  ==============  ==============
Run at tt                       Before          After
==============================  ==============  ==============
Trip 1, CPU time                5.80 min        3.32 min
Trip 8, CPU time                4.69 min        3.40 min
Trip 15, CPU time               5.28 min        3.25 min
Trips 1, 8 and 15 in one run                    9.50 min
==============================  ==============  ==============

The three trips took 15.8 CPU minutes before and 9.5 to 10.0 after, 37 to
40% less. 47 of the 48 thresholds were the same as before. The threshold of
trip 15, code 15 moved up by one bracket (0.117 mV), because its first
decision at 318.711 mV came out 0 where it had been 1 beside the other
slices' earlier inputs, so the last step of trip 15 reads 4.149 mV where it
read 4.266 mV. The steps at tt are listed in the bench record.

The configurations now run side by side. ``make signoff`` starts
waktrim.toml at once, and every other configuration in signoff/ 50 minutes
later (LATE_DELAY) or when waktrim.toml ends, if that is sooner, each with
``-j 3`` (LATE_JOBS). By 50 minutes on the slower machine the queue of
waktrim.toml should be down to its 128-cycle ramps, which leaves cores
idle. The crossing rows queue the trim runs last, so that their six decks
a run start as late as they can beside the ramps. Each configuration's output is
kept in build/signoff/NAME.out and printed when every run has ended.

By the CPU times of the run of revision 46f8752, the trim change takes
about 25 CPU minutes out of the spec check and as many out of the fault
check, and the crossings add about 90 (48.7 CPU minutes on the faster
machine, design note on the range crossings), so the whole run needs about
640 CPU minutes against 589. No whole ``.ci/run`` has been made with these
changes, so its time, and whether 50 minutes is the right delay, are still
to be measured.

The whole ``.ci/run`` of revision 08b05d5, which also carries the gm-replica
DAC reference and the bias bench, was made once on a clean clone with an
empty HOME on 8 cores. It took 59 minutes of wall time and 394 CPU minutes.
signoff/waktrim.toml took 40 minutes for its rows and 7 for its faults, so
it ended before the 50-minute delay, and the crossings and front-end
configurations started then and ended 12 minutes later. The trim bench took
10.7 to 12.3 CPU minutes a corner there and 8.7 to 9.8 at the crossings.
This machine is of the faster kind (its 128-cycle ramps took 34 to 38
minutes against 57 to 62 in the run of revision 46f8752), so on the slower
kind the same run may take about 100 minutes, at the budget, and there the
50-minute delay will start the crossings beside the last ramps.

After the trim bench's decks were moved onto the shared deck runner,
``.ci/run`` was made again on a clean clone of revision 6fd02ad with an
empty HOME and the shared folder beside it (lock compared): 63 minutes of
wall time and 419 CPU minutes, waktrim.toml 42 minutes for its rows and 7
for its faults, crossings.toml 14 minutes. Every figure of the three
configurations was the same as in the run of revision 08b05d5.
