==================================================
waktrim: 4-bit 500 MS/s flash ADC with offset trim
==================================================

1. Description
==============

waktrim is a 4-bit flash ADC hard macro for the receive path of a wireline
serial link or a disk read channel, on IHP SG13G2 sg13_lv devices at 1.2 V.
It converts a 0.8 V peak-to-peak differential input at 500 MS/s into a 15-bit
thermometer word, so one LSB is 50 mV. A 16-segment rppd ladder sets the 15
trip points 50 mV apart. Each trip point has two comparator slices (twins A
and B) and a select mux. Each slice holds a preamp-latch core with cascoded
input and reference pairs, rppd loads and a clocked cross-coupled pair, a
4-bit binary current-steering trim DAC that injects through the core's
cascodes, two regenerative latches on alternate clock edges and a static
flip-flop. After production trim a fuse pin per trip point keeps the twin
that trimmed into range and powers the other down. The calibration block
waktrim_ctrl (sg13g2_stdcell) runs the trim search and holds the 135-bit trim
register.

.. code-block:: text

                    VREFP ── ladder (16 x rppd, MIM per tap) ── VREFN
                                 │ taps t1..t15
   VINP, VINM ──┬── slice A[k]: ref switches, preamp_latch + trim_dac, L1, L2, DFF ──┐
                │                                                                   ├─ twin_mux ── D[k]
                └── slice B[k]: the same, with its own trim code                    ┘  (SEL[k], PD)
   CLK ── clock_buffer (root) ── spine ── clock_buffer in each slice (gated by EN)
   IBIAS, VREFP, VREFN ── bias (PD) ── VBN, VBC, VBD, VBDC to every slice
   waktrim_ctrl: D ── synchronisers ── search ── CAL, SEL, codes ── trim register ── SDO, SDI

The front end of each slice (core, trim DAC and reference switches) is drawn
in Magic and measures 66.4 by 224.1 um (14,889 um2 with its two MIM
capacitors). Every transistor figure below except the margin bench's is
simulated with its extracted netlist in all 30 slices.

2. Pins
=======

The macro's pins are listed below. Digital pins swing between VSS and DVDD.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Type
     - Function
   * - VINP, VINM
     - in
     - differential input, 0.5 to 0.9 V each, common mode 0.70 V
   * - VREFP, VREFN
     - in
     - ladder ends, 0.90 V and 0.50 V
   * - IBIAS
     - in
     - 50 uA sunk by the macro into one diode, pin at 0.65 V or less, so a
       host's source from AVDD keeps 0.43 V or more at 1.08 V; open in
       power-down
   * - CLK
     - in
     - sampling clock, rising edge samples, 50% duty
   * - PD
     - in
     - high powers the whole macro down and forces D low
   * - CAL
     - in
     - high opens the series reference switches and shunts each pair's
       reference gate to its input
   * - SEL1 to SEL15
     - in
     - low keeps twin A of trip point k running, high twin B
   * - A{k}C0..3, B{k}C0..3
     - in
     - trim code of each twin, C0 the LSB
   * - D1 to D15
     - out
     - thermometer word, D{k} high when VINP - VINM is above (k - 8) x 50 mV
   * - AVDD, DVDD, VSS
     - supply
     - analog and digital supplies, common ground

The ports of waktrim_ctrl are listed below. Its registers reset to zero.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Type
     - Function
   * - clk
     - in
     - CTRL_CLK, 125 MHz
   * - rst_n
     - in
     - asynchronous reset, released through two flip-flops
   * - start
     - in
     - rising edge starts the search, through a two-flop synchroniser; ignored
       while the search runs
   * - dout[14:0]
     - in
     - the macro's D1 to D15, through two-flop synchronisers
   * - shift, sdi
     - in
     - shift enable and serial input of the trim register, while idle
   * - sdo
     - out
     - serial output, least significant bit first
   * - cal, sel[14:0], code_a[59:0], code_b[59:0]
     - out
     - to the macro's CAL, SEL and code pins (trip k in bits 4(k - 1) to
       4(k - 1) + 3)
   * - busy, done
     - out
     - search running, search ended
   * - flag_a, high_a, flag_b, high_b, fail [14:0]
     - out
     - twin failed, failed high at code 0 (else never turned), both failed

3. Operating conditions
=======================

The macro is specified over the conditions below. Every bench applies them.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typical
     - Max
   * - AVDD, DVDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - Sample rate
     -
     - 500 MS/s
     -
   * - Input common mode
     - 0.675 V
     - 0.70 V
     - 0.725 V
   * - Input source impedance
     -
     - 50 ohm per side
     -
   * - Load on each D bit
     -
     - 10 fF
     -

The sign-off corners are tt (1.2 V, 27 C), ss_cold (slow devices, worst-case
passives, 1.08 V, -20 C) and ff_hot (fast devices, best-case passives,
1.32 V, 85 C).

4. Performance
==============

The tables below give the worst figure at each corner. Each table names its
view and the run that made it. "Extracted" means the front end's extracted
netlist (Magic, capacitance only) in every slice, with the ladder, bias,
clock buffers, latches, flip-flops and muxes as schematic cells with
estimated wire loads. The sign-off run is ``.ci/run`` on a clean clone of
revision 08b05d5 with an empty HOME (``signoff run`` on every configuration).

4.1 Transistors, extracted front end
------------------------------------

The figures below come from the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 12 12 10

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - Ramp transition error, 128-cycle ramp, nominal devices, every slice
       at code 8
     - 0.5 LSB
     - 0.076 LSB
     - 0.086 LSB
     - 0.079 LSB
     - met
   * - Codes seen, 128-cycle ramp, 500 MS/s
     - 16
     - 16
     - 16
     - 16
     - met
   * - Codes seen at 1 GS/s (stretch)
     - 16
     - 16
     - 
     - 
     - met
   * - Offset sigma before trim, trip 8, 30 samples
     - 10 mV
     - 1.94 mV
     - 1.94 mV
     - 2.25 mV
     - met
   * - Offset sigma, trips 1 and 15 at 0.675 and 0.725 V
     - 10 mV
     - 2.78, 2.23 mV
     - 2.89, 2.14 mV
     - 3.24, 2.55 mV
     - met
   * - Trim step by decision, trips 1, 8, 15, monotonic
     - 3 to 5 mV
     - 3.45 to 3.68 mV
     - 3.45 to 3.68 mV
     - 3.21 to 3.80 mV
     - met
   * - Resolve time, 5 mV beyond the threshold
     - 2 ns
     - 1.12 ns
     - 1.205 ns
     - 1.08 ns
     - met
   * - Power, 500 MS/s
     - 20 mW at tt
     - 11.52 mW
     - 8.99 mW
     - 14.41 mW
     - met
   * - Latency, core clock edge inside the macro to D
     - 1.5 to 2.0 periods
     - 1.68
     - 1.79
     - 1.61
     - met
   * - Core swing at CK falling, 5 mV input
     - 80 mV min
     - 416 mV
     - 361 mV
     - 399 mV
     - met
   * - Wrong decisions, late steps and small inputs
     - 0
     - 0
     - 3
     - 0
     - missed at ss_cold
   * - Decision memory
     - 1 mV
     - 2.50 mV
     - 2.19 mV
     - 2.19 mV
     - missed
   * - Decision-dependent kick
     - 1 mV
     - 1.79 mV
     - 2.48 mV
     - 1.99 mV
     - missed
   * - CAL codes of four seeded twins
     - 16, 1-15, 1-15, -1
     - 16, 12, 4, -1
     - 16, 12, 4, -1
     - 16, 12, 4, -1
     - met
   * - Offset left after the CAL search
     - 4 mV
     - 3.52 mV
     - 4.30 mV
     - 3.52 mV
     - missed at ss_cold
   * - CAL search by waktrim_ctrl through d_cosim, trip 1: A code, B code
     - 0, 1 to 15
     - 0, 2
     - 0, 2
     - 0, 3
     - met
   * - Model and transistors, largest transition difference
     - 0.1 LSB
     - 0.025 LSB
     - 
     - 
     - met

The core clock follows the rising edge of the CLK pin, by about 0.52 ns at
tt (the ramp bench's own figure, the delay its deck times the input steps
by; no sign-off row measures it), so from the pin D changes later than the
latency row gives, after the second rising CLK edge at ss_cold.

4.2 Schematic
-------------

The figures below come from the sign-off run of revision 925a75b, the last
before the front end was drawn (schematic in every slice), at tt unless a
corner is named. The margin rows stay schematic in every run, because the
margin bench simulates preamp_latch and trim_dac directly.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - Parameter
     - Limit
     - Schematic
   * - Ramp transition error, nominal devices, every slice at code 8
     - 0.5 LSB
     - 0.111 LSB
   * - Offset sigma, trips 8, 1 and 15
     - 10 mV
     - 2.58, 2.09, 2.46 mV
   * - Trim step, trips 1, 8 and 15
     - 3 to 5 mV
     - 4.15 to 4.38 mV (ss_cold 3.80 to 4.15, ff_hot 4.50 to 4.74)
   * - Resolve time, 5 mV
     - 2 ns
     - 1.12 ns
   * - Power
     - 20 mW
     - 10.87 mW
   * - Core swing
     - 80 mV min
     - 457 mV
   * - Wrong decisions, late steps
     - 0
     - 0 at every corner
   * - Decision memory
     - 1 mV
     - 2.50 mV (ss_cold 4.06, ff_hot 2.19)
   * - Kick
     - 1 mV
     - 1.29 mV (ss_cold 1.69, ff_hot 1.23)
   * - CAL residual
     - 4 mV
     - 5.08 mV (ss_cold and ff_hot 6.64)
   * - Least Vds - Vdsat at the sampling instant
     - 30 mV min
     - -64.9 mV (ss_cold -86.0, ff_hot -59.5), missed
   * - Cascode draw in regeneration
     - 10 uA
     - 6.2 uA (ss_cold 5.6, ff_hot 7.7)
   * - Worst series reference switch
     - 1 kohm
     - 262 ohm (ss_cold 507, ff_hot 181)

4.3 Model
---------

The figures below come from the model bench of the sign-off run at tt (1.2 V,
27 C): three mismatch samples of 500 model instances each, every instance
trimmed by waktrim_ctrl's search. The yield rows give the least of the three
samples.

.. list-table::
   :header-rows: 1
   :widths: 46 16 19 19

   * - Parameter
     - Limit
     - After trim
     - Before trim
   * - Instances with DNL within 0.25 LSB
     - 95% min
     - 100.0%
     - 60.4 to 100.0%
   * - Worst DNL of any instance
     - 
     - 0.099 LSB
     - 0.515 LSB
   * - Instances with ENOB of 3.7 bits or more at 100.2 MHz
     - 95% min
     - 100.0%
     - 100.0%
   * - Least ENOB at 100.2 MHz
     - 
     - 3.943 bits
     - 3.755 bits
   * - Instances with ENOB of 3.85 bits or more at 10.1 MHz (stretch)
     - 95% min
     - 100.0%
     - 100.0%
   * - Offset sigma, transition less tap (stretch)
     - 
     - 1.07 to 1.10 mV
     - 2.50 to 5.04 mV
   * - Trim step of the model (mean of 30 slices)
     - 
     - 3.58 to 3.63 mV
     - 
   * - Input-referred noise, estimate from .noise
     - 
     - 244 uV rms
     - 
   * - Regeneration time constant
     - 
     - 156 to 159 ps
     - 

4.4 Calibration logic
---------------------

The figures below come from the sign-off run. The flow figures are the worst
of the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners of
sg13g2_stdcell with a 5% derate, on the routed block with its extracted
parasitics.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - Parameter
     - Limit
     - Result
   * - Sequencer testbench failures
     - 0
     - 0
   * - Output bits unknown after reset
     - 0
     - 0
   * - Worst setup slack at 125 MHz
     - 0 ns min
     - 2.465 ns
   * - Worst hold slack
     - 0 ns min
     - 0.126 ns
   * - Routing, DRC and antenna violations
     - 0
     - 0
   * - Standard cells after routing (fill aside), flip-flops
     - 
     - 2,385, 334

4.5 Range crossings
-------------------

The crossings of the supply and temperature ranges that the sign-off corners
leave out are judged by their own configuration in the same run, at ss_hot
(slow, 1.08 V, 85 C), ff_hot_low (fast, 1.08 V, 85 C) and ff_cold (fast,
1.32 V, -20 C). The table lists the rows that it meets and the IBIAS pin,
which the bias bench judges at the sign-off corners (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 12 12 10

   * - Parameter
     - Limit
     - ss_hot
     - ff_hot_low
     - ff_cold
     - Status
   * - Trim step by decision, trips 1, 8, 15, monotonic
     - 3 to 5 mV
     - 3.80 to 4.27 mV
     - 4.03 to 4.73 mV
     - 3.21 to 3.45 mV
     - met
   * - Resolve time, 5 mV beyond the threshold
     - 2 ns
     - 1.28 ns
     - 1.14 ns
     -
     - met

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 12 12 10

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - IBIAS pin, 50 uA from a host PMOS mirror
     - 0.65 V
     - 0.387 V
     - 0.526 V
     - 0.310 V
     - met
   * - IBIAS pin current in power-down
     - 100 nA
     - 0.4 nA
     - 0.004 nA
     - 18 nA
     - met

5. Offsets before and after trim
================================

Offsets are input-referred, as transition less its own tap level. On
transistors the offset bench gives the clocked threshold of one slice at
each of trips 1, 8 and 15 in 30 mismatch samples a corner, before trim (code
8). The CAL bench gives the offset left after its search at trips 1 and 15 on
four seeded twins. On the model the offsets come from the code density of the
10.1 MHz record of every instance, before trim (code 8, twin A) and after.
The table lists them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Offset
     - View
     - Result
   * - Sigma before trim, trip 8 (trips 1, 15), tt
     - transistors, extracted, 30 samples
     - 1.94 mV (2.78, 2.23 mV)
   * - Sigma before trim, ss_cold and ff_hot, trip 8
     - transistors, extracted, 30 samples
     - 1.94 and 2.25 mV
   * - Left after the CAL search, trips 1 and 15, seeded twins
     - transistors, extracted
     - 3.52 mV at tt, 4.30 at ss_cold, 3.52 at ff_hot
   * - Sigma before trim, all trips
     - model, 3 x 500 instances
     - 2.50 to 5.04 mV
   * - Sigma after trim, all trips
     - model, 3 x 500 instances
     - 1.07 to 1.10 mV

The model's offset sigma before trim comes from its 30-slice static balance
plus the dynamic part measured on three slices a sample, so it does not
follow the transistors' sigma closely (2.50 to 5.04 mV against 1.94 to
3.24 mV). Its CAL-mode error is the static one, which leaves out the up to
4.3 mV that the transistor CAL bench finds at the end trips (design note on
the real-number model).

6. Power
========

The macro's power at 500 MS/s with 15 slices running, split by supply, is
listed below (ramp bench of the sign-off run, extracted front end). The
ladder row is the power drawn from VREFP and VREFN, and the bias row the
power at IBIAS.

.. list-table::
   :header-rows: 1

   * - Supply
     - tt
     - ss_cold
     - ff_hot
   * - AVDD
     - 8.32 mW
     - 6.49 mW
     - 10.23 mW
   * - DVDD
     - 2.99 mW
     - 2.29 mW
     - 3.94 mW
   * - Ladder (VREFP, VREFN)
     - 0.20 mW
     - 0.18 mW
     - 0.22 mW
   * - Bias (IBIAS)
     - 0.02 mW
     - 0.03 mW
     - 0.02 mW
   * - Total
     - 11.52 mW
     - 8.99 mW
     - 14.41 mW

At 1 GS/s and tt the total is 15.52 mW (9.36 mW AVDD, 5.94 mW DVDD).

7. Calibration logic
====================

waktrim_ctrl holds 334 flip-flops and 2,385 standard cells after routing
(fill aside) on a 323 um square die, routed by the stock OpenROAD flow scripts
(``make flow``, design note on the flow of waktrim_ctrl). Its search steps
every active DAC together, with 16 settling cycles and a 15-sample majority
vote per code, and 64 cycles for twin B to wake (timing in the trim
procedure). Three benches check it:

- the sequencer testbench (Icarus, around the model) seeds twins out of range
  on either side and trip points where both twins fail high-high, low-low,
  high-low and low-high, and checks every code, select and flag, the SDO
  order and the transitions after trim;
- the reset test checks every output for unknown bits after reset;
- the cal_logic bench runs the RTL in ngspice through d_cosim against trip 1
  on transistors at every corner and checks the codes, selects and flags it
  leaves and every pin level while the trim register shifts.

8. Trim
=======

The trim procedure (waktrim trim procedure) gives the conditions, the
sequence and its timing, the fuse map of the 135 bits and the meaning of a
FAIL bit. The inputs must be held static at their common mode while CAL is
high.

9. Curves
=========

The curves below are drawn by committed scripts: ``make ramp`` (codes
against input, benches/plot_ramp.py), ``make model-figures`` (DNL, offsets
and ENOB against frequency of the model, benches/plot_model.py, from the first
mismatch sample of the sign-off run) and ``make layout-png`` (layout).

.. figure:: figures/ramp_tt.png
   :width: 60%

   Codes against differential input, 128-cycle ramp at 500 MS/s, tt,
   extracted front end (sign-off run of revision ed9d4b3).

.. figure:: figures/model_dnl.png
   :width: 90%

   DNL of codes 1 to 14 over 500 model instances before and after trim, box
   and full range, at 10.1 MHz, tt.

.. figure:: figures/model_enob_frequency.png
   :width: 60%

   ENOB after trim against input frequency, 50 model instances, tt.

.. figure:: figures/model_offset.png
   :width: 60%

   Transition less its tap level over 500 model instances, before and after
   trim, tt.

.. figure:: figures/front_end_layout.png
   :width: 25%

   The drawn front end of one slice, 66.4 by 224.1 um.

10. Open items
==============

The rows below are missed and stay open, each with its reason in the
project's list of open items. The sign-off rows are judged at tt, ss_cold
and ff_hot, and the crossing rows at ss_hot and ff_hot_low, in every
continuous-integration run (figures from the run of revision 08b05d5).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - State
   * - Least Vds - Vdsat at the sampling instant, input at the trip point
     - 7.5 mV at tt, -28.1 mV at ss_cold, 20.9 mV at ff_hot against 30 mV
       (schematic margin bench); no cascode gate closes the stack at 1.08 V
       and 85 C with the present front end (design note on the stack budget
       at the trip point)
   * - Least Vds - Vdsat at the sampling instant, full-scale inputs
     - -62.5 mV at tt against 30 mV; at full scale one output carries the
       whole tail current
   * - Wrong decisions after late full-scale steps
     - 3 of 18 at ss_cold on the extracted front end
   * - Decision memory
     - 2.50 mV at tt against 1 mV
   * - Decision-dependent kick
     - 1.79 mV at tt, 2.48 mV at ss_cold against 1 mV
   * - Offset left after the CAL search
     - 4.30 mV at ss_cold at trips 1 and 15 against 4 mV
   * - Range crossings
     - both headroom rows, cascode draw (14.3 uA), late steps, core swing
       (57.2 mV at ss_hot), decision memory (5.94 mV at ss_hot), CAL residual
       (5.08 mV at ff_hot_low), and the kick, whose bench stops at its input
       check there

The trim step meets 3 to 5 mV over the whole range but spans 3.21 to
4.73 mV, wider than the aim of 3.5 to 4.5 mV, because the share of the step
gained after sampling still grows at low supply (design note on the bias
cell).
