Real-number model and its bench
===============================

1. Model
--------

model/waktrim_model.sv describes the macro at the level of its decisions. The
ladder is 16 segment resistances between VREFN and VREFP, and trip point k
compares VINP - VINM with tap k less tap 16 - k. Slice j (trip k, twin A or B)
decides at each rising clock edge on

  overdrive = x(t + delay) - trip(k) - threshold(j, code) - memory(j) / 2 x (+1 after a high decision, -1 after a low one) + noise(j) x N(0, 1)

with threshold(j, code) = offset(j) + the sum of weight(j, b) over the set
code bits. A slice acts on the input its delay after the clock edge, less
input_tau, the group delay of the input network and of the core while it
tracks (a single pole far above any signal frequency). The delay that every
slice shares only moves a record in time, so the model moves each slice's
input by its slope times the slice's difference from the mean. In CAL the
shunt switches tie
each reference gate to its own input, so the slice sees

  overdrive = -(threshold(j, code) + cal_error(j)) + noise.

A decision whose overdrive is below 5 mV x exp(-(avail - resolve5) / tau) has
not regenerated when the first latch takes it and is a coin toss. SEL picks
the twin that decides and drives DOUT, PD forces every bit low, and DOUT
follows the sampling edge after the latency, on a rising clock edge.

2. Parameters from block runs
-----------------------------

The model bench (benches/model.py, a command bench) runs its decks at the
corner with the sign-off header and cells, and takes every parameter from
them. The DC balance, the clocked slices and the memory bisection are three
decks that run side by side, with the 32-cycle whole-ADC ramp as a fourth in
the nominal run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
   * - segments, offset at code 0, bit weights, CAL-mode error
     - DC balance of 30 front ends on the ladder and the bias cell
       (model_balance): each core tracking, the input swept around the
       threshold at code 0 and with each code bit alone, and the core
       output in CAL at the same five codes
   * - dynamic part of the offset (clocked less static), memory
     - the memory deck (trips 1, 8 and 15, thresholds by bisection after a
       positive and after a negative full-scale decision), with static
       balances of the same three slices first
   * - kappa, the DAC's effect on a clocked decision against the static one
     - a clocked bisection of the same three slices at code 0
   * - noise (an estimate)
     - .noise of the trip-8 core output while tracking, integrated to
       100 GHz and divided by the DC gain; ngspice has no periodic noise
       analysis, so this is an estimate
   * - delay, resolve5, tau, avail
     - two transients of the trip-8 slice at 20 and 60 mV beyond its static
       threshold: clock pin to core clock, core swing reaching 200 mV, and
       the core clock's high time
   * - input_tau
     - input capacitance of one tracking slice at 100 MHz, times 30 slices
       plus 6 fF of line a trip pitch, behind the 50 ohm source, plus the
       delay of the trip-8 core output behind its input at 100 MHz (AC run)
   * - latency
     - the design value, 1.75 periods (the ramp bench reads 1.61 to 1.79)

The clocked step is larger than the static one (kappa 1.23 at tt), because
the DAC current also acts on the regeneration. The model therefore scales the
static weights and CAL-mode errors by kappa about code 8, where the clocked
offset is measured.

3. Instances
------------

The nominal run (no mismatch) models one instance with the measured values,
and also runs a 32-cycle whole-ADC ramp for the agreement row. In each
mismatch sample the 30 static offsets at code 8 and CAL-mode errors are split
into a parabola over the trips and a residual sigma, and the bit weights into
a mean and a sigma. Each of 500 instances then draws every slice's offset,
CAL-mode error and weights from those, with a seed fixed by the sample. The
dynamic part adds a draw of the sigma of its three slices about their mean.
Kappa, the ladder, noise and timing are shared. Each instance
runs waktrim_ctrl's search (CTRL_CLK 125 MHz, 16 settling cycles, 15 votes,
64 wake cycles) with the inputs at the common mode, then records 4,096
samples of a full-scale sine of 83 cycles (10.1 MHz) and of 821 cycles
(100.2 MHz) with a random phase, after trim and again with every A code at 8
and SEL low (before trim).

For the agreement row the transistors' transitions come from the 32-cycle
ramp. Each running core's output just before its clock rises is paired with
the input at the macro's pins one core delay (from the AC run) earlier, to
which the tracking core answers, and the transition is interpolated where
the output crosses zero. Without that pairing a ramp of 13 mV/ns reads every
transition about 5 mV high.

The DNL comes from the code density of the 83-cycle record against the
known amplitude, and ENOB from a sine fitted at the known frequency. Offsets
before and after trim are the code-density transitions less their tap
levels.

The 500 instances run in Verilator, about 30 times faster than Icarus.
Icarus runs the logic benches on the same sources. One instance, with noise
and with the decision memory on, gave the same search result and the same
four records in both simulators.

4. Limits
---------

The model leaves out what its block runs cannot show:

- The CAL-mode error of a clocked decision. The DC balance gives a CAL-mode
  error of about 0.04 mV, while the transistor cal bench leaves up to 5.08 mV
  after the search at trip 1 at tt (design note on kick and CAL). The model
  therefore understates the residual offset after trim at the end trips.
- The spread of the dynamic offset, which comes from three slices a sample.
- Ladder mismatch differs only from sample to sample, not between the
  instances of one sample.
- The clock skew between slices: every slice has the same delay.

5. Results
----------

The sign-off run of revision 7b77f88 gave the figures below at tt. The
parameters are those of the three mismatch samples (the nominal run's in
brackets).

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Trim step of the model (kappa times the static step)
     - 4.15 to 4.30 mV (4.23 mV), kappa 1.24 to 1.25 (1.23)
   * - Dynamic part of the offset at code 8
     - -1.43 mV nominal
   * - Decision memory
     - -2.08 to -2.19 mV (-1.98 mV), lower after a high decision
   * - Noise, estimate from .noise
     - 244 to 246 uV rms
   * - Regeneration time constant, resolve time at 5 mV
     - 152 to 154 ps (158 ps), 0.60 ns
   * - Input capacitance of one tracking slice, core delay, input_tau
     - 154 fF, 392 ps, 626 ps
   * - DNL within 0.25 LSB after trim (before)
     - 100% of 500 in every sample (99.6 to 100%), worst 0.111 LSB (0.317)
   * - ENOB at 100.2 MHz of 3.7 bits or more after trim (before)
     - 100% (100%), least 3.939 bits (3.903)
   * - ENOB at 10.1 MHz of 3.85 bits or more after trim
     - 100%
   * - Offset sigma after trim (before)
     - 1.22 to 1.26 mV (1.75 to 2.52 mV)
   * - Agreement with the transistors, nominal run
     - 0.032 LSB
   * - CPU time
     - 28.0 min nominal (with the 32-cycle ramp), 11.2 to 11.5 min a sample

The CPU budget of the model bench (15 minutes nominal and 8 a sample) is
missed. The 32-cycle whole-ADC ramp alone takes about 19 minutes, and the
memory deck with its additions about 6 minutes a sample. Since the decks run
side by side (a ``signoff sim`` run of revision 620d71b at tt, nominal and
three samples at once on a loaded machine), a sample takes 8.7 to 9.2 CPU
minutes and 10 minutes of wall time, and the nominal run 22.6 CPU minutes and
21 minutes of wall time. Every figure of that run equals the sign-off run's
above. The memory deck no longer runs after the noise analysis's
``save all``, which is why its CPU time fell.

The ladder fault (one segment 2.65 um long) was run once at tt
before the sign-off run: its three samples kept 69.2 to 73.8% of the
instances within 0.25 LSB (worst 0.30 to 0.31 LSB), against the 95% that
dnl_yield needs.
