// =============================================================================
// reset_tb.sv    waktrim_ctrl outputs after reset with unknown inputs
// =============================================================================
`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUTS = 214;

    logic        clk = 1'b0;
    logic        rst_n, start, shift, sdi;
    logic [14:0] dout;
    logic        sdo, cal, busy, done;
    logic [14:0] sel, flag_a, high_a, flag_b, high_b, fail;
    logic [59:0] code_a, code_b;

    waktrim_ctrl dut (.*);

    always #4 clk = ~clk;

    // ------------------------------------------------------------------ inputs
    int random_seed = 3;

    // 0, 1 or X with equal chance
    function automatic logic wild();
        case ($unsigned($random(random_seed)) % 3)
            0:       return 1'b0;
            1:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    task automatic wild_inputs();
        start = wild();
        shift = wild();
        sdi   = wild();
        for (int t = 0; t < 15; t++) dout[t] = wild();
    endtask

    task automatic quiet_inputs();
        start = 1'b0;
        shift = 1'b0;
        sdi   = 1'b0;
        dout  = 15'($random(random_seed));
    endtask

    // ------------------------------------------------------------------ checks
    // Every output bit found unknown at any check is counted once and named
    // with the first check that found it.
    bit unknown [OUTPUTS];

    function automatic string bit_name(input int i);
        if (i == 0)   return "sdo";
        if (i == 1)   return "cal";
        if (i == 2)   return "busy";
        if (i == 3)   return "done";
        if (i < 19)   return $sformatf("sel[%0d]", i - 4);
        if (i < 79)   return $sformatf("code_a[%0d]", i - 19);
        if (i < 139)  return $sformatf("code_b[%0d]", i - 79);
        if (i < 154)  return $sformatf("flag_a[%0d]", i - 139);
        if (i < 169)  return $sformatf("high_a[%0d]", i - 154);
        if (i < 184)  return $sformatf("flag_b[%0d]", i - 169);
        if (i < 199)  return $sformatf("high_b[%0d]", i - 184);
        return $sformatf("fail[%0d]", i - 199);
    endfunction

    task automatic check(input string when);
        logic [OUTPUTS-1:0] outputs;
        outputs = {fail, high_b, flag_b, high_a, flag_a, code_b, code_a, sel, done, busy, cal, sdo};
        for (int i = 0; i < OUTPUTS; i++)
            if ((outputs[i] !== 1'b0 && outputs[i] !== 1'b1) && !unknown[i]) begin
                unknown[i] = 1;
                $display("UNKNOWN %s is %b %s", bit_name(i), outputs[i], when);
            end
    endtask

    task automatic reset_with_wild_inputs(input string label);
        @(posedge clk);
        #2;
        rst_n = 1'b0;
        wild_inputs();
        #1;
        check({"as reset is asserted ", label});
        for (int cycle = 0; cycle < 10; cycle++) begin
            @(negedge clk);
            wild_inputs();
            @(posedge clk);
            #1;
            check({"during reset ", label});
        end

        // release with defined inputs
        @(posedge clk);
        #2;
        quiet_inputs();
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 20; cycle++) begin
            @(posedge clk);
            #1;
            check({"after release ", label});
            quiet_inputs();
        end
    endtask

    // ------------------------------------------------------------------ sequence
    initial begin
        int count;

        rst_n = 1'bx;
        wild_inputs();
        repeat (5) begin
            @(negedge clk);
            wild_inputs();
        end

        reset_with_wild_inputs("at power-up");

        // a search on random DOUT, then reset part-way through it
        @(posedge clk);
        #2;
        start = 1'b1;
        repeat (300) begin
            @(posedge clk);
            #1;
            dout = 15'($random(random_seed));
        end
        if (busy !== 1'b1) $fatal(1, "reset_tb: the search did not start, so reset in a search is untested");
        reset_with_wild_inputs("in a search");

        count = 0;
        for (int i = 0; i < OUTPUTS; i++) count += unknown[i];
        $display("reset_unknowns = %0d", count);
        $finish;
    end

endmodule
