waktrim trim procedure
======================

1. Principle
------------

Each trip point of waktrim has two comparator slices, twins A and B, and each
slice has a 4-bit trim DAC. In calibration (CAL high) the series reference
switches of every slice open and shunt switches tie each pair's reference gate
to its own input, so that each slice compares zero with its own offset. The
calibration block waktrim_ctrl then steps each DAC from code 0 upward until
the slice's output turns high. Code 0 forces a decision low, and every code
moves the threshold down by one trim step (3.2 to 4.8 mV over the supply and
temperature range), so
the code found leaves at most one step of offset. The 60 code bits of A, the
60 of B and the 15 select bits are then read out for fuses and loaded again at
every power-up.

2. Conditions
-------------

The search must run under the conditions below. The inputs must be static,
because in CAL a reference gate follows its input only through a shunt switch
of 1 to 3 kohm on about 0.2 pF, and a moving input leaves up to 150 mV of lag
at the sampling instants.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
   * - VINP, VINM
     - both held at the input common mode, 0.70 V, through the normal source
   * - VREFP, VREFN, IBIAS
     - at their operating values (0.90 V, 0.50 V, 50 uA)
   * - AVDD, DVDD
     - 1.2 V
   * - Temperature
     - 27 C
   * - CLK
     - running at the operating rate (500 MS/s), because the search judges clocked decisions
   * - PD
     - low
   * - CTRL_CLK
     - 125 MHz

3. Sequence
-----------

The steps are listed in order.

1. Hold RST_N low for at least three CTRL_CLK cycles and release it with
   START low. Every register of waktrim_ctrl resets to zero: CAL low, SEL
   low (twin A), every code 0, every flag clear, DONE low. The START
   synchroniser also resets low, so a START held high through the release
   starts a search on the fifth cycle after it.
2. Raise START for at least three CTRL_CLK cycles. START passes a two-flop
   synchroniser and its rising edge starts the search. A START while the search
   runs is ignored.
3. The block raises CAL, selects twin A at every trip point and sets every A
   code to 0. All 15 A DACs are searched together. After each code change the
   block waits 16 cycles for the code, the DAC and the synchronised DOUT to
   settle, then counts 15 samples of DOUT. A majority high ends that twin's
   search at the present code. A twin that is high already at code 0 is
   flagged as failed high, and one that is still low at code 15 as failed low.
4. Where A failed, SEL moves to B. After 64 cycles for B to wake, every such B
   DAC is searched the same way from code 0.
5. Where B fails too, FAIL is set for that trip point, SEL returns to A, and A
   keeps the end code of the side on which it failed (code 0 when it was high
   at code 0, code 15 when it never turned). That choice leaves the smaller
   error of the two ends.
6. CAL falls and DONE rises. The flags (FLAG_A, HIGH_A, FLAG_B, HIGH_B, FAIL)
   hold until the next START.
7. With SHIFT high for 135 CTRL_CLK cycles, the trim register shifts out on
   SDO, least significant bit first, and the word on SDI shifts in.

At power-up the fuse word is shifted in through SDI with SHIFT high for 135
cycles, after reset and with START low.

4. Timing
---------

The search time depends on the codes found. The table gives the worst case
at CTRL_CLK = 125 MHz.

.. list-table::
   :header-rows: 1

   * - Phase
     - CTRL_CLK cycles
     - Time
   * - One code step (16 settling, 15 votes)
     - 31
     - 248 ns
   * - Search of A, up to 16 steps
     - 496
     - 3.97 us
   * - Wake of B
     - 64
     - 0.51 us
   * - Search of B, up to 16 steps
     - 496
     - 3.97 us
   * - Whole search, worst case
     - about 1,060
     - 8.5 us
   * - Shift of the trim register
     - 135
     - 1.08 us

5. Fuse map
-----------

The trim register holds {SEL[15:1], CODE_B, CODE_A}. It shifts towards its
least significant bit, so SDO gives bit 0 first. The table gives each bit's
place in the order of shifting out.

.. list-table::
   :header-rows: 1

   * - Shift position
     - Field
     - Macro pin
   * - 0 to 59
     - CODE_A: trip k, code bit b at position 4 (k - 1) + b
     - A{k}C{b}
   * - 60 to 119
     - CODE_B: trip k, code bit b at position 60 + 4 (k - 1) + b
     - B{k}C{b}
   * - 120 to 134
     - SEL: trip k at position 119 + k, 1 keeps twin B
     - SEL{k}

6. Failures
-----------

FAIL at a trip point means that neither twin trimmed into range, so its
offset is beyond the reach of the DAC (about 30 mV) on both twins, more than
ten times the offset sigma before trim. The transition of that trip point
then stays off by the part of the offset that the end code cannot remove, and
the DNL of the two neighbouring codes misses the datasheet. A part with any
FAIL bit set should be rejected at test. A flag on one twin with FAIL clear is
normal: the other twin is kept and the part meets the datasheet.
