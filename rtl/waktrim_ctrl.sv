// =============================================================================
// waktrim_ctrl.sv    trim search sequencer and trim register
// =============================================================================
`timescale 1ns / 1ps

module waktrim_ctrl #(
    parameter int unsigned SETTLE = 16,
    parameter int unsigned VOTES  = 15,
    parameter int unsigned WAKE   = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [14:0] dout,
    input  logic        shift,
    input  logic        sdi,
    output logic        sdo,
    output logic        cal,
    output logic        busy,
    output logic        done,
    output logic [14:0] sel,
    output logic [59:0] code_a,
    output logic [59:0] code_b,
    output logic [14:0] flag_a,
    output logic [14:0] high_a,
    output logic [14:0] flag_b,
    output logic [14:0] high_b,
    output logic [14:0] fail
);

    localparam int unsigned TRIPS     = 15;
    localparam int unsigned STEP      = SETTLE + VOTES;
    localparam int unsigned LONGEST   = (STEP > WAKE) ? STEP : WAKE;
    localparam int unsigned CYCLE_W   = $clog2(LONGEST + 1);
    localparam int unsigned VOTE_W    = $clog2(VOTES + 1);

    typedef enum logic [2:0] {
        IDLE,
        SEARCH_A,
        WAKE_B,
        SEARCH_B,
        FINISH
    } state_t;

    // ------------------------------------------------------------------ reset
    // Asserted at once, released on the clock, so that every register leaves
    // reset on the same edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------ synchronisers
    logic [14:0] dout_meta, dout_sync;
    logic [1:0]  start_meta;
    logic        start_sync, start_last, start_rise;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            dout_meta  <= '0;
            dout_sync  <= '0;
            start_meta <= '0;
            start_last <= 1'b0;
        end else begin
            dout_meta  <= dout;
            dout_sync  <= dout_meta;
            start_meta <= {start_meta[0], start};
            start_last <= start_sync;
        end
    end

    assign start_sync = start_meta[1];
    assign start_rise = start_sync & ~start_last;


    // ------------------------------------------------------------------ search state
    state_t                state;
    logic [CYCLE_W-1:0]    cycle;
    logic [TRIPS-1:0]      active;
    logic [VOTE_W-1:0]     highs [TRIPS];
    logic [3:0]            code  [TRIPS];

    logic step_end, vote_window;

    assign step_end    = (cycle == CYCLE_W'(STEP - 1));
    assign vote_window = (cycle >= CYCLE_W'(SETTLE));

    // votes and outcome of the step that ends now
    logic [TRIPS-1:0] high, ends, failed, failed_high, still, failed_a, failed_b;

    always_comb begin
        for (int k = 0; k < TRIPS; k++) begin
            code[k]        = (state == SEARCH_B) ? code_b[4*k +: 4] : code_a[4*k +: 4];
            high[k]        = 2 * (int'(highs[k]) + int'(dout_sync[k])) > int'(VOTES);
            ends[k]        = active[k] & (high[k] | (code[k] == 4'd15));
            failed_high[k] = active[k] & high[k] & (code[k] == 4'd0);
            failed[k]      = failed_high[k] | (active[k] & ~high[k] & (code[k] == 4'd15));
        end
        still    = active & ~ends;
        failed_a = flag_a | failed;
        failed_b = flag_b | failed;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state  <= IDLE;
            cycle  <= '0;
            active <= '0;
            cal    <= 1'b0;
            busy   <= 1'b0;
            done   <= 1'b0;
            sel    <= '0;
            code_a <= '0;
            code_b <= '0;
            flag_a <= '0;
            high_a <= '0;
            flag_b <= '0;
            high_b <= '0;
            fail   <= '0;
            for (int k = 0; k < TRIPS; k++) highs[k] <= '0;
        end else begin
            case (state)

                // idle, trim register shifts
                IDLE, FINISH: begin
                    if (start_rise) begin
                        state  <= SEARCH_A;
                        cycle  <= '0;
                        active <= '1;
                        cal    <= 1'b1;
                        busy   <= 1'b1;
                        done   <= 1'b0;
                        sel    <= '0;
                        code_a <= '0;
                        code_b <= '0;
                        flag_a <= '0;
                        high_a <= '0;
                        flag_b <= '0;
                        high_b <= '0;
                        fail   <= '0;
                        for (int k = 0; k < TRIPS; k++) highs[k] <= '0;
                    end else if (shift) begin
                        {sel, code_b, code_a} <= {sdi, sel, code_b, code_a[59:1]};
                    end
                end

                // settle, vote, step every active DAC together
                SEARCH_A, SEARCH_B: begin
                    cycle <= step_end ? '0 : cycle + 1'b1;

                    for (int k = 0; k < TRIPS; k++) begin
                        if (step_end)
                            highs[k] <= '0;
                        else if (vote_window)
                            highs[k] <= highs[k] + VOTE_W'(dout_sync[k]);
                    end

                    if (step_end) begin
                        for (int k = 0; k < TRIPS; k++) begin
                            if (active[k] && !ends[k]) begin
                                if (state == SEARCH_A) code_a[4*k +: 4] <= code[k] + 4'd1;
                                else                   code_b[4*k +: 4] <= code[k] + 4'd1;
                            end
                        end

                        if (state == SEARCH_A) begin
                            flag_a <= failed_a;
                            high_a <= high_a | failed_high;
                        end else begin
                            flag_b <= failed_b;
                            high_b <= high_b | failed_high;
                        end

                        active <= still;
                        if (still == '0) begin
                            cycle <= '0;
                            if (state == SEARCH_A && failed_a != '0) begin
                                sel   <= failed_a;
                                state <= WAKE_B;
                            end else begin
                                if (state == SEARCH_B) begin
                                    fail <= failed_b;
                                    sel  <= sel & ~failed_b;
                                end
                                cal   <= 1'b0;
                                busy  <= 1'b0;
                                done  <= 1'b1;
                                state <= FINISH;
                            end
                        end
                    end
                end

                // twin B wakes where A failed
                WAKE_B: begin
                    if (cycle == CYCLE_W'(WAKE - 1)) begin
                        cycle  <= '0;
                        active <= flag_a;
                        state  <= SEARCH_B;
                    end else begin
                        cycle <= cycle + 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign sdo = code_a[0];

endmodule
