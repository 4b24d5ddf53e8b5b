==============================================
Benches: CAL search run by the trim logic
==============================================

1. Design
=========

The cal_logic bench (benches/cal_logic.sp) lets waktrim_ctrl search trip
point 1 on transistors. The circuit is that of the CAL bench: the trip_point
cell with both twins (extracted front end), the ladder and bias cell of the
bias fixture, and the root clock buffer, with the inputs held at the common
mode through 50 ohm per side. The controller is compiled by Icarus
(``make cosim`` writes build/tb/cal_cosim.vvp) and runs inside ngspice as a
d_cosim instance with one input vector and one output vector. Its wrapper,
tb/cal_cosim.sv, holds the controller and a host that resets it, pulses
START, waits for DONE and then shifts the trim register. DOUT of trip 1
drives the controller's dout[0], and dout[14:1] are held high, so that
those trip points fail high on the first step and do not hold the search
for 16 steps.

The digital signals cross into the circuit as listed below.

==================  =========================================================
Signal              Path
==================  =========================================================
CTRL_CLK            500 MHz pulse with 50 ps edges, one threshold at half
                    DVDD
D1 (DOUT)           10 fF wire, one threshold at half DVDD, 50 ps
CAL, SEL1, A1C0 to  0.3 ns clock to output, 100 ps edges from 0 to DVDD,
A1C3, B1C0 to       1 kohm driver, 10 fF wire (20 fF on CAL and PD)
B1C3, PD
Pin readback        thresholds at 30% and 70% of DVDD at each trip point
                    pin, unknown in between
Sampling clock      500 MHz, 30 ps edges, 50 ohm, root buffer, stopped by
                    the host after DONE
==================  =========================================================

The clock and DOUT have one threshold because a clock that passes through
the unknown level gives Verilog two rising edges. The controller's edges lie
0.1 ns after a falling edge of the sampling clock, so the host's clock gate
switches while the sampling clock is low.

The parameters are cut as follows for a short transient.

==========  =========  ======================================================
Parameter   Bench      Reason
==========  =========  ======================================================
CTRL_CLK    500 MHz    Four times the system's 125 MHz, which shortens
                       the transient. The search counts cycles, so only its
                       timing against the macro's latency changes.
SETTLE      10         DOUT followed a code step 8 to 12 ns later at every
                       corner and CAL rising by the same at tt. The first
                       vote samples DOUT 18 ns after the step.
VOTES       3          Smallest count with a majority
WAKE        16         A woken twin gets 25 cycles (50 ns) before its first
                       vote, against the 4 to 8 ns that a woken twin decided
                       low in the CAL bench.
==========  =========  ======================================================

Twin A is seeded -45 mV (high at code 0) and twin B -20 mV (inside the
range), as a threshold shift of the VIP device of pair A in each core, set
as in the CAL bench. A twin that never flips would walk all 16 codes at
about 1.5 CPU minutes a step, so the out-of-range twin is the one that fails
high. After DONE the host raises PD, stops the sampling clock and shifts
270 bits of a 16-bit pseudo-random sequence (x^16 + x^14 + x^13 + x^11 + 1,
seed ACE1) into SDI. The first 135 bits read the search result out on SDO,
and the next 135 read the pattern back. Because the pattern does not repeat
within 270 bits, every register position gives each pin its own sequence.

2. Checks
=========

The host writes one line at every rising edge of CTRL_CLK
(cal_logic_ctrl.dat): what the controller samples at that edge, the
135-bit register and the flags as they stood up to it, and the levels read
back from the trip point's pins. The post script (benches/cal_logic_post.py,
waktrim/cal_logic.py) prints the figures below. A record that does not end
with the host's last line, an unknown register bit or a shift count other
than 270 stops it with an error.

======================  =====================================================
Figure                  Meaning
======================  =====================================================
code_a, code_b, sel     Trip 1's fields of the register at the first edge
                        with DONE high
flag_a, high_a,         Trip 1's flags at that edge
flag_b, high_b, fail
tied_high_errors        Trips 2 to 15 not left with both twins failed high,
                        A kept at code 0
shift_errors            SDO bits that differ from a register shifted as the
                        ports define it, from the search result on
pin_errors              CAL, SEL1 and code pin levels that differ from the
                        register at any edge after reset, unknown levels
                        included
======================  =====================================================

3. Results
==========

The figures of one ``signoff sim`` run at each corner are given below
(extracted front end, the other cells of the trip point schematic). The run
time is ngspice's rusage figure, an elapsed time, taken while about eight
simulations shared the eight cores. The ff_hot run's process used 92% of
its elapsed time as CPU time.

====================  ==========  ==========  ==========
Figure                tt          ss_cold     ff_hot
====================  ==========  ==========  ==========
code_a                0           0           0
flag_a, high_a        1, 1        1, 1        1, 1
sel                   1           1           1
code_b                3           3           4
flag_b, high_b, fail  0, 0, 0     0, 0, 0     0, 0, 0
tied_high_errors      0           0           0
shift_errors          0           0           0
pin_errors            0           0           0
Run time              19.0 min    17.3 min    20.7 min
====================  ==========  ==========  ==========

Every cal_logic row is met at every corner. Twin B's code agrees with its
seed and the trim step (8 - 20 mV / 4.2 mV gives 3.2 at tt), but the
trip's own offset has not been split out, so the rows hold code_b only
inside the range. A first version of the bench (control clock at 250 MHz,
SETTLE 6, WAKE 8, 100 ps step limit) found the same figures with code_b 3,
3 and 4, in 24.9, 23.2 and 26.2 minutes.

The bench misses its budget of about 10 CPU minutes a corner. One trip
point costs about 3.5 s of CPU a simulated nanosecond while the sampling
clock runs, and the shortest search with a woken twin (one step of A, the
wake, four or five steps of B, each 26 ns) runs about 200 ns. The 270 shifts
with the clock stopped take about a fifth of the time. The time-out is 35
minutes.

The bench's checks were tried on slips planted in a copy of the wrapper
outside the project, run in Icarus alone with DOUT modelled as high above
code 3 after 9 ns. Two code pins of twin A swapped gave 146 pin errors, SEL
inverted on its way to the pin gave 362, and the unmodified copy gave no
error and code_b 3. The tests of the post
script plant the same slips in synthetic records (code bits reversed or
swapped at the pins, SEL inverted, SDO taken from the wrong end) and in
the recorded tt run (one pin stuck low).

4. Failures met
===============

4.1 SDO never driven
--------------------

In the first run (tt, 200 ns, extracted front end) SDO read unknown at every
edge. waktrim_ctrl declared the port but never assigned it. The port list
defines SDO as code_a[0], and the controller now assigns it so. The fault
was not seen before because no bench read SDO.

4.2 Two clock edges per cycle
-----------------------------

In the same run CTRL_CLK entered through the 30% and 70% thresholds, and the
record showed two rising edges 20 ps apart in every cycle. The controller
counted each cycle twice, so SETTLE lasted half its time. Twin A, then
seeded +45 mV, ended its search high at code 0, because its DOUT was still
high from before CAL rose. The clock and DOUT now enter through one
threshold.

4.3 CPU time
------------

The same run took 638 s for 200 ns (3.2 s a nanosecond, 30% of the time
points rejected, 87% of the time in device evaluation). A 40 ns run with PD
held high ran at about the same rate, because the sampling clock's edges set
the time step whether the twins run or not. With that rate, a twin that
never flips (16 steps) and 270 shifts under the running clock would take
about 90 minutes. The host therefore stops the sampling clock while the
register shifts, the step limit is 200 ps, and the out-of-range twin fails
high at code 0. Setting xtrtol to 7 (ngspice lowers trtol to 1 when XSPICE
devices are present) made a 60 ns run slower, not faster, and is not used.

A copy of the continuous-integration tt deck, paused when PD rose, placed
46,417 time points (33,003 accepted) and 145,562 iterations in the search up
to DONE (177 ns, 88 control cycles, about 527 time points a cycle), in 560
s. The whole run took 74,793 time points and 222,908 iterations. While the
register shifts, the twins are powered down and the sampling clock stands,
but the trip point's pins follow the register: 796 pin edges in the 270
shift cycles, about three of the ten pins in each cycle, each a 100 ps ramp
into its wire and the trim DAC's switch gates. The shifts took 24,396 time
points and 68,348 iterations, and the idle tail from the last record line
(726 ns) to 0.9 us another 3,980 and 8,998.

Ending the transient at the record's last line, through an extra wrapper
output and ngspice's stop command, kept the tt record byte for byte with
213,910 iterations, 4% fewer. It is not used, because ngspice then reports
a transient that stopped without convergence, which would read as a fault
in the log. Reltol 1e-3 for the whole run cut the iterations to 124,307, but
DOUT as the controller sampled it at cycles 21 and 22, while twin B woke and
outside any vote, came out 1, 0 instead of 0, 1. The figures stayed the
same, the record did not, so reltol stays at 1e-4. An option set while the
run was paused at DONE did not reach the running transient, which kept its
time points.

4.4 Step limit and the clock gate
---------------------------------

Observation: the bench's step limit of 200 ps is ten times the 20 ps that the
CAL bench gets from its print step, so a run at 20 ps was made at tt as a
check. It stopped at 205 ns, during the first shifts after DONE, with a time
step too small at the bench's clock gate, which switched through a hard
step. With the gate made a smooth step 20 mV wide it stopped at the same
instant at the DVDD source.

Result: the 20 ps run's search ended as the 200 ps run's did (twin A at code
0 and flagged high, SEL at B, twin B at code 3), read from the register at
DONE. The shift and pin checks were not reached at 20 ps. The 200 ps bench,
with the smooth gate, met every cal_logic row at tt, ss_cold and ff_hot
(``signoff sim``), and keeps the smooth gate.
