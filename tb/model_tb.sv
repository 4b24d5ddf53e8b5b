// =============================================================================
// model_tb.sv    trim search and sine records on model units
// =============================================================================
`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD    = 2.0;
    localparam real CTRL      = 8.0;
    localparam real AMPLITUDE = 0.4;
    localparam real VCM       = 0.7;
    localparam int  SAMPLES   = 4096;
    localparam int  SLOW      = 83;
    localparam int  FAST      = 821;
    localparam int  SEARCH    = 20000;

    // ------------------------------------------------------------------ clocks
    logic clk = 1'b0;
    logic ctrl_clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;
    always #(CTRL / 2) ctrl_clk = ~ctrl_clk;

    // ------------------------------------------------------------------ macro and controller
    real         vinp = VCM, vinm = VCM, slope = 0.0;
    logic        rst_n = 1'b0, start = 1'b0;
    logic        trimmed = 1'b0;
    logic [14:0] dout, sel, sel_ctrl;
    logic [59:0] code_a, code_b, code_a_ctrl, code_b_ctrl;
    logic        cal, busy, done, sdo;
    logic [14:0] flag_a, high_a, flag_b, high_b, fail;

    waktrim_model macro (
        .vinp, .vinm, .slope, .vrefp(0.9), .vrefn(0.5), .clk, .pd(1'b0), .cal,
        .sel, .code_a, .code_b, .dout
    );

    waktrim_ctrl ctrl (
        .clk(ctrl_clk), .rst_n, .start, .dout, .shift(1'b0), .sdi(1'b0), .sdo,
        .cal, .busy, .done, .sel(sel_ctrl), .code_a(code_a_ctrl), .code_b(code_b_ctrl),
        .flag_a, .high_a, .flag_b, .high_b, .fail
    );

    // Before trim every A DAC sits at mid code 8 and twin A is kept.
    assign sel    = trimmed ? sel_ctrl : 15'd0;
    assign code_a = trimmed ? code_a_ctrl : {15{4'd8}};
    assign code_b = trimmed ? code_b_ctrl : {15{4'd8}};

    // ------------------------------------------------------------------ records
    // The input is set half a period ahead of each sampling edge, with its
    // slope, so the model can move it to each slice's own sampling instant.
    task automatic record(input int out, input int cycles, input real phase);
        real omega, t, x;
        int  ones;
        omega = 2.0 * 3.14159265358979 * cycles / (SAMPLES * PERIOD);
        for (int n = 0; n < SAMPLES + 3; n++) begin
            @(negedge clk);
            t     = (n + 0.5) * PERIOD;
            x     = AMPLITUDE * $sin(omega * t + phase);
            vinp  = VCM + x / 2.0;
            vinm  = VCM - x / 2.0;
            slope = AMPLITUDE * omega * $cos(omega * t + phase);
            if (n >= 3) begin
                ones = $countones(dout);
                $fwrite(out, "%h", ones[3:0]);
            end
        end
        $fwrite(out, "\n");
    endtask

    // ------------------------------------------------------------------ units
    initial begin
        string list, path, result, sweep;
        int    file, out, tones, unit, waited, cycles;
        real   phase;
        bit    swept;

        if (!$value$plusargs("list=%s", list)) $fatal(1, "model_tb: +list= missing");
        if (!$value$plusargs("out=%s", result)) $fatal(1, "model_tb: +out= missing");
        file = $fopen(list, "r");
        if (file == 0) $fatal(1, "model_tb: cannot open %s", list);
        out = $fopen(result, "w");
        swept = $value$plusargs("sweep=%s", sweep);
        unit = 0;

        while ($fscanf(file, "%s %f", path, phase) == 2) begin
            macro.load(path);
            vinp = VCM;
            vinm = VCM;
            slope = 0.0;

            // search in CAL, inputs static at the common mode
            trimmed = 1'b1;
            rst_n = 1'b0;
            repeat (3) @(posedge ctrl_clk);
            rst_n = 1'b1;
            repeat (3) @(posedge ctrl_clk);
            start = 1'b1;
            repeat (4) @(posedge ctrl_clk);
            start = 1'b0;
            waited = 0;
            while (!done && waited < SEARCH) begin
                @(posedge ctrl_clk);
                waited++;
            end
            if (!done) $fatal(1, "model_tb: search of unit %0d did not end", unit);
            repeat (8) @(posedge clk);

            $fwrite(out, "unit %0d sel %h code_a %h code_b %h flag_a %h high_a %h flag_b %h high_b %h fail %h cycles %0d\n",
                    unit, sel_ctrl, code_a_ctrl, code_b_ctrl, flag_a, high_a, flag_b, high_b, fail, waited);

            // With +sweep, records after trim at each tone of the sweep file
            // take the place of the four standard records.
            if (swept) begin
                tones = $fopen(sweep, "r");
                if (tones == 0) $fatal(1, "model_tb: cannot open %s", sweep);
                while ($fscanf(tones, "%d", cycles) == 1) begin
                    $fwrite(out, "sweep %0d ", cycles);
                    record(out, cycles, phase);
                end
                $fclose(tones);
                unit++;
                continue;
            end

            // records after trim, then before trim
            $fwrite(out, "after %0d ", SLOW);
            record(out, SLOW, phase);
            $fwrite(out, "after %0d ", FAST);
            record(out, FAST, phase);
            trimmed = 1'b0;
            repeat (8) @(posedge clk);
            $fwrite(out, "before %0d ", SLOW);
            record(out, SLOW, phase);
            $fwrite(out, "before %0d ", FAST);
            record(out, FAST, phase);
            unit++;
        end

        $fclose(file);
        $fclose(out);
        if (unit == 0) $fatal(1, "model_tb: no unit in %s", list);
        $finish;
    end

endmodule
