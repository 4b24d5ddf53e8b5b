// =============================================================================
// cal_cosim.sv       waktrim_ctrl and its host for the CAL co-simulation
// =============================================================================
`timescale 1ns / 1ps

// The ports are scalars, inputs and outputs each in the order of the d_cosim
// instance's two vectors in benches/cal_logic.sp.
module cal_cosim #(
    // The step counts are cut for a short transient at a 500 MHz bench clock.
    // DOUT followed a code step, and CAL rising, 8 to 12 ns later (tt,
    // ss_cold, ff_hot), so SETTLE takes the first vote from DOUT sampled
    // 18 ns after the step. A woken twin gets 25 cycles (50 ns) before its
    // first vote, against the few sampling cycles that its tail bias takes.
    parameter int unsigned SETTLE  = 10,
    parameter int unsigned VOTES   = 3,
    parameter int unsigned WAKE    = 16,
    parameter int unsigned SHIFTS  = 270,
    parameter string       LOGFILE = "cal_logic_ctrl.dat"
) (
    input  logic clk,
    input  logic d1,
    input  logic pin_cal,
    input  logic pin_sel,
    input  logic pin_a0,
    input  logic pin_a1,
    input  logic pin_a2,
    input  logic pin_a3,
    input  logic pin_b0,
    input  logic pin_b1,
    input  logic pin_b2,
    input  logic pin_b3,
    output logic cal,
    output logic sel1,
    output logic a1c0,
    output logic a1c1,
    output logic a1c2,
    output logic a1c3,
    output logic b1c0,
    output logic b1c1,
    output logic b1c2,
    output logic b1c3,
    output logic pd,
    output logic clock_on
);

    // ------------------------------------------------------------------ controller
    logic        rst_n, start, shift, sdi, sdo, busy, done;
    logic [14:0] dout, sel, flag_a, high_a, flag_b, high_b, fail;
    logic [59:0] code_a, code_b;

    // The other 14 trip points read a fixed high DOUT, so both their twins
    // fail high at code 0 on the first step. All active twins step together,
    // and a fixed low DOUT would walk each search through all 16 codes.
    assign dout = {14'h3fff, d1};

    waktrim_ctrl #(
        .SETTLE (SETTLE),
        .VOTES  (VOTES),
        .WAKE   (WAKE)
    ) ctrl (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .dout   (dout),
        .shift  (shift),
        .sdi    (sdi),
        .sdo    (sdo),
        .cal    (cal),
        .busy   (busy),
        .done   (done),
        .sel    (sel),
        .code_a (code_a),
        .code_b (code_b),
        .flag_a (flag_a),
        .high_a (high_a),
        .flag_b (flag_b),
        .high_b (high_b),
        .fail   (fail)
    );

    // ------------------------------------------------------------------ trip 1 pins
    assign sel1 = sel[0];
    assign {a1c3, a1c2, a1c1, a1c0} = code_a[3:0];
    assign {b1c3, b1c2, b1c1, b1c0} = code_b[3:0];

    // ------------------------------------------------------------------ host
    // Reset, one start pulse, then after DONE two passes of a pseudo-random
    // pattern through SDI. The macro is powered down and its sampling clock
    // stopped while the register shifts, which keeps the transient short.
    logic [15:0] lfsr;
    logic        finished;
    integer      log;
    integer      cycle;
    logic        logged_end = 1'b0;

    initial begin
        rst_n    = 1'b0;
        start    = 1'b0;
        shift    = 1'b0;
        sdi      = 1'b0;
        pd       = 1'b0;
        clock_on = 1'b1;
        finished = 1'b0;
        lfsr     = 16'hace1;

        repeat (2) @(posedge clk);
        rst_n <= 1'b1;
        repeat (1) @(posedge clk);
        start <= 1'b1;
        repeat (2) @(posedge clk);
        start <= 1'b0;

        do @(posedge clk); while (!done);
        pd       <= 1'b1;
        clock_on <= 1'b0;
        repeat (2) @(posedge clk);

        for (int bit_index = 0; bit_index < SHIFTS; bit_index++) begin
            shift <= 1'b1;
            sdi   <= lfsr[0];
            lfsr  <= {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
            @(posedge clk);
        end
        shift <= 1'b0;
        sdi   <= 1'b0;
        repeat (2) @(posedge clk);
        finished <= 1'b1;
    end

    // ------------------------------------------------------------------ record
    // One line at every rising edge, holding what the controller samples at
    // that edge and the register it held up to it. The pins are read back
    // from the macro's own input nodes.
    initial begin
        log = $fopen(LOGFILE, "w");
        if (log == 0) $fatal(1, "cannot open %s", LOGFILE);
        $fdisplay(log, "cycle time_ps rst_n start busy done cal shift sdi sdo pd d1 %s %s",
                  "register flag_a high_a flag_b high_b fail",
                  "pin_cal pin_sel pin_a0 pin_a1 pin_a2 pin_a3 pin_b0 pin_b1 pin_b2 pin_b3");
        cycle = 0;
    end

    always @(posedge clk) begin
        if (!logged_end)
            $fdisplay(log, {"%0d %0.0f %b %b %b %b %b %b %b %b %b %b %h %h %h %h %h %h ",
                            "%b %b %b %b %b %b %b %b %b %b"},
                      cycle, $realtime * 1000.0, rst_n, start, busy, done, cal, shift, sdi,
                      sdo, pd, d1, {sel, code_b, code_a}, flag_a, high_a, flag_b, high_b,
                      fail, pin_cal, pin_sel, pin_a0, pin_a1, pin_a2, pin_a3,
                      pin_b0, pin_b1, pin_b2, pin_b3);
        if (finished && !logged_end) begin
            $fdisplay(log, "end");
            logged_end = 1'b1;
        end
        $fflush(log);
        cycle = cycle + 1;
    end

endmodule
