==================================================
Calibration logic: sequencer bench and reset test
==================================================

1. Benches
==========

The logic bench (tb/run_logic.sh, ``make logic``) compiles two testbenches
with ``iverilog -g2012`` into build/logic/ and runs them in vvp. It ends with
an error when a testbench does not compile, when vvp stops with an error (the
model stops on a bad parameter file) or when a figure line is missing or
repeated.

The sequencer testbench (tb/sequencer_tb.sv) runs waktrim_ctrl with its
default SETTLE, VOTES and WAKE (16, 15 and 64) around the macro model. It
writes the model's parameter file at run time, loads it, and computes the
expected result of every trip from the same seeded values. CTRL_CLK runs at
125 MHz less 250 ppm, so its phase against the 500 MHz sampling clock
drifts through the search, and DOUT reaches the controller through the
model's 3.5 ns latency and the controller's own synchronisers. The CAL-mode
error is -1.5, 0 or +1.5 mV by slice, the DAC weights lie within 3% of
binary, and the model's decision window is under 1 uV. Memory is 0 in every
slice. The seeded ends of the searches are listed below, and the testbench
counts a seeding failure if its own rule gives another end.

====  ===========  ===========  =======================================
Trip  Twin A       Twin B       Case
====  ===========  ===========  =======================================
1     code 1       (7)          A trimmed at the lowest code
2     code 15      (9)          A trimmed at the highest code
3     code 8       (6)          A trimmed
4     low          code 3       A never flips, B trimmed
5     high         code 12      A high at code 0, B trimmed
6     high         high         double failure, high-high
7     low          low          double failure, low-low
8     high         low          double failure, high-low
9     low          high         double failure, low-high
10    code 5       (7)          A trimmed
11    code 4       (8)          A trimmed, noise of 0.3 mV on A
12    low          code 15      A never flips, B at the highest code
13    high         code 1       A high at code 0, B at the lowest code
14    code 11      (10)         A trimmed
15    code 2       (5)          A trimmed
====  ===========  ===========  =======================================

A B twin in brackets is never searched, so its code must stay 0. The noisy
twin's CAL level is 1.87 mV or more from zero at every code searched (6.2
sigma), and the testbench counts a failure below 5 sigma.

The testbench checks the items below and prints each failed check on its own
line, then ``failures = N``.

* Every trip's code_a, code_b, sel, flag_a, high_a, flag_b, high_b and fail
  after DONE, in two searches.
* BUSY for exactly the expected number of cycles (31 per step of the longest
  A search, then 64 and 31 per step of the longest B search), CAL equal to
  BUSY at every cycle, DONE low during the search, high at the end and held
  for 50 cycles and through shifting, and no output bit unknown after reset.
* START pulses in the A search, the wake time and the B search, and SHIFT
  with SDI high in the A search, all ignored. In the second search START is
  held high past the end, which must not start a third.
* The 135 bits on SDO against {sel, code_b, code_a} taken LSB first,
  shifted from the first clock edge after DONE rises, a random word shifted
  in at the same time, and the first word shifted back in from SDI, which
  must restore every code and select.
* With CAL low and the restored register, the transition of every trip,
  from the count of high words in a staircase of 101 inputs 0.1 mV apart
  about the expected transition, within 0.1 mV of the trip level plus the
  kept twin's threshold shift at its code (1 mV for the noisy twin).
* For each double failure, that A is kept, at code 0 after failing high and
  code 15 after never flipping, and that its transition lies nearer the
  trip than the other end code would put it.

The reset test (tb/reset_tb.sv) holds every input of waktrim_ctrl unknown
for five cycles with RST_N unknown, asserts reset with inputs that are 0, 1
or X at random each cycle, and checks all 214 output bits as reset is
asserted, at each of 10 cycles in reset and at each of 20 cycles after
release with defined inputs. It then starts a search on random DOUT words,
asserts reset 300 cycles into it with unknown inputs again and repeats the
checks. Each output bit found unknown is printed once, and the count is
printed as ``reset_unknowns = N``.

2. Results
==========

The table lists the figures of ``signoff sim signoff/waktrim.toml logic
--corner tt`` on the logic branch after the fix of section 3.1.

=====================  ======  ==============================================
Figure                 Value   Remark
=====================  ======  ==============================================
failures               0       both searches busy for 1056 cycles
reset_unknowns         0       214 output bits at 62 checks
=====================  ======  ==============================================

The double failures kept A at code 0 (trips 6 and 8) and code 15 (trips 7
and 9), with transitions -11.95, +13.55, -13.55 and +12.05 mV from the trip
against -75.04, +76.50, -75.87 and +74.03 mV at the other end code. The noisy
twin's transition lay 0.05 mV from the expected one.

The planted fault tests/faults/b_failure_side_from_a.patch copies A's
failure side into high_b. Applied to a clone with ``patch -p1``, it gave
``failures = 12`` (high_b wrong at trips 5, 8, 9 and 13, after each search
and after shifting), and the clean RTL gives 0. The faults check of signoff
was not run on it. Other slips tried on a clone in the same way are
listed below.

================================================  ==========
Slip in rtl/waktrim_ctrl.sv                       failures
================================================  ==========
SEL kept at B where both twins failed             20
START taken as a level, not a rising edge         1
wake time one cycle short                         2
synchronised DOUT inverted                        347
never-flipped twin not flagged                    67
FINISH state left to the default branch           72
================================================  ==========

The last slip sends FINISH to IDLE through the default branch, so the
first cycle after DONE rises ignores a shift. The testbench therefore starts
shifting on that cycle. An earlier version started later and gave 0 failures
with this slip.

3. Failures met
===============

3.1 SDO not driven
------------------

On the first run of the sequencer testbench, on waktrim_ctrl of revision
0aae632, every one of the 135 SDO bits was unknown, and the word shifted
back in left the register unknown. The reset test on the same RTL gives
``reset_unknowns = 1`` (SDO unknown as reset is asserted). The port sdo was
declared but never assigned. The fix assigns code_a[0] to it, as the trim
register's serial output, and both testbenches then pass.

3.2 $isunknown of a concatenation
---------------------------------

The testbench's monitor reported an unknown output at a time when every
output bit printed as 0 or 1. In Icarus 13, $isunknown of any concatenation
returns 1 (a three-line test of ``{a, b}`` with a = 1 and b = 0 gives 1, and
each alone gives 0). The monitor now compares the XOR reduction of the
outputs with X, and the reset test checks bit by bit.

4. Limits
=========

With noise off every vote of a step agrees, and the noisy twin has 5 sigma
of margin, so the bench does not exercise a split vote. A majority
threshold of 7 votes in place of 8 would pass it. START held high through
the release of reset starts a search at the fifth clock after release,
because the start synchroniser and its edge detector leave reset low (seen
in a short Icarus run of the RTL on its own). No bench decides whether that
is wanted, and the reset test keeps START low after release.
