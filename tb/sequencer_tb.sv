// =============================================================================
// sequencer_tb.sv    trim search of waktrim_ctrl around the macro model
// =============================================================================
`timescale 1ns / 1ps

module sequencer_tb;

    localparam int  TRIPS       = 15;
    localparam int  SLICES      = 30;
    localparam int  SETTLE      = 16;
    localparam int  VOTES       = 15;
    localparam int  WAKE        = 64;
    localparam int  STEP        = SETTLE + VOTES;
    localparam int  BITS        = 135;
    localparam int  FAILED_HIGH = -1;
    localparam int  FAILED_LOW  = 16;
    localparam real VCM         = 0.70;
    localparam real SWEEP_STEP  = 0.1e-3;
    localparam int  SWEEP_SIZE  = 101;

    // CTRL_CLK runs 250 ppm slow of 125 MHz, so its phase against the
    // sampling clock drifts through the whole search.
    localparam real CTRL_HALF   = 4.001;
    localparam real ADC_HALF    = 1.0;

    // ------------------------------------------------------------------ design and model
    logic        clk     = 1'b0;
    logic        adc_clk = 1'b0;
    logic        running = 1'b0;
    logic        rst_n   = 1'b0;
    logic        start   = 1'b0;
    logic        shift   = 1'b0;
    logic        sdi     = 1'b0;
    logic        sdo, cal, busy, done;
    logic [14:0] dout, sel, flag_a, high_a, flag_b, high_b, fail;
    logic [59:0] code_a, code_b;
    real         vinp  = VCM;
    real         vinm  = VCM;
    real         slope = 0.0;
    real         vrefp = 0.90;
    real         vrefn = 0.50;

    waktrim_ctrl dut (.*);

    waktrim_model adc (
        .vinp   (vinp),
        .vinm   (vinm),
        .slope  (slope),
        .vrefp  (vrefp),
        .vrefn  (vrefn),
        .clk    (adc_clk),
        .pd     (1'b0),
        .cal    (cal),
        .sel    (sel),
        .code_a (code_a),
        .code_b (code_b),
        .dout   (dout)
    );

    // ------------------------------------------------------------------ clocks
    initial begin
        wait (running);
        #0.3;
        forever #(CTRL_HALF) clk = ~clk;
    end

    initial begin
        wait (running);
        #0.77;
        forever #(ADC_HALF) adc_clk = ~adc_clk;
    end

    // ------------------------------------------------------------------ failures
    int failures = 0;

    task automatic failure(input string text);
        failures++;
        $display("FAIL %s", text);
    endtask

    // ------------------------------------------------------------------ seeded instance
    // Intended end of each twin's search: a code, FAILED_HIGH (high at code 0)
    // or FAILED_LOW (never flips by code 15). B twins behind a trimmed A are
    // never searched.
    int  intent_a [TRIPS];
    int  intent_b [TRIPS];
    int  noisy_trip;
    real segment   [1:16];
    real offset    [SLICES];
    real weight    [SLICES][4];
    real cal_error [SLICES];
    real noise     [SLICES];

    function automatic real code_weight(input int j, input int code);
        real sum;
        sum = 0.0;
        for (int b = 0; b < 4; b++)
            if (code[b]) sum += weight[j][b];
        return sum;
    endfunction

    // threshold less trip level with CAL low
    function automatic real shift_of(input int j, input int code);
        return offset[j] + code_weight(j, code);
    endfunction

    // what the slice compares with zero in CAL
    function automatic real cal_level(input int j, input int code);
        return offset[j] + cal_error[j] + code_weight(j, code);
    endfunction

    function automatic real tap(input int k);
        real below, total;
        below = 0.0;
        total = 0.0;
        for (int i = 1; i <= 16; i++) begin
            total += segment[i];
            if (i <= k) below += segment[i];
        end
        return vrefn + (vrefp - vrefn) * below / total;
    endfunction

    function automatic real trip_level(input int k);
        return tap(k) - tap(16 - k);
    endfunction

    function automatic real level_for(input int j, input int wanted);
        if (wanted == FAILED_HIGH) return -12.0e-3;
        if (wanted == FAILED_LOW)  return -code_weight(j, 15) + 12.0e-3;
        return -(code_weight(j, wanted - 1) + code_weight(j, wanted)) / 2.0;
    endfunction

    task automatic seed_instance();
        intent_a = '{1, 15, 8, FAILED_LOW, FAILED_HIGH, FAILED_HIGH, FAILED_LOW, FAILED_HIGH,
                     FAILED_LOW, 5, 4, FAILED_LOW, FAILED_HIGH, 11, 2};
        intent_b = '{7, 9, 6, 3, 12, FAILED_HIGH, FAILED_LOW, FAILED_LOW,
                     FAILED_HIGH, 7, 8, 15, 1, 10, 5};
        noisy_trip = 11;

        for (int i = 1; i <= 16; i++)
            segment[i] = 200.0 * (1.0 + 0.002 * (((i * 7) % 5) - 2));

        // Weights within 3% of the binary ones, so every code step stays
        // between 2.3 and 6.1 mV.
        for (int j = 0; j < SLICES; j++) begin
            for (int b = 0; b < 4; b++)
                weight[j][b] = -4.2e-3 * (1 << b) * (1.0 + 0.01 * (((j * 3 + b * 5) % 7) - 3));
            cal_error[j] = 1.5e-3 * ((j % 3) - 1);
            noise[j]     = 0.0;
            offset[j]    = level_for(j, (j % 2) ? intent_b[j / 2] : intent_a[j / 2]) - cal_error[j];
        end
        noise[2 * (noisy_trip - 1)] = 0.3e-3;
    endtask

    task automatic write_parameters(input string path);
        int file;
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "sequencer_tb: cannot write %s", path);
        for (int i = 1; i <= 16; i++) $fdisplay(file, "segment %0d %.6f", i, segment[i]);
        $fdisplay(file, "input_tau 0.020");
        $fdisplay(file, "latency 3.500");
        $fdisplay(file, "seed 11");
        for (int j = 0; j < SLICES; j++) begin
            $fdisplay(file, "offset %0d %.9f", j, offset[j]);
            $fdisplay(file, "weight %0d %.9f %.9f %.9f %.9f", j,
                      weight[j][0], weight[j][1], weight[j][2], weight[j][3]);
            $fdisplay(file, "cal_error %0d %.9f", j, cal_error[j]);
            $fdisplay(file, "noise %0d %.9f", j, noise[j]);
            $fdisplay(file, "delay %0d 0.050", j);
            $fdisplay(file, "tau %0d 0.050", j);
            $fdisplay(file, "resolve5 %0d 1.000", j);
            $fdisplay(file, "avail %0d 1.500", j);
            $fdisplay(file, "memory %0d 0.0", j);
        end
        $fclose(file);
    endtask

    // ------------------------------------------------------------------ expected results
    logic [14:0] want_sel, want_flag_a, want_high_a, want_flag_b, want_high_b, want_fail;
    logic [59:0] want_code_a, want_code_b;
    int          want_busy;

    // first code whose CAL level is negative, as the search finds it
    function automatic int search_end(input int j);
        for (int code = 0; code < 16; code++)
            if (cal_level(j, code) < 0.0) return (code == 0) ? FAILED_HIGH : code;
        return FAILED_LOW;
    endfunction

    function automatic int end_code(input int result);
        if (result == FAILED_HIGH) return 0;
        if (result == FAILED_LOW)  return 15;
        return result;
    endfunction

    // least distance of a CAL level from zero over the codes searched
    function automatic real margin_of(input int j);
        real least;
        least = 1.0;
        for (int code = 0; code <= end_code(search_end(j)); code++)
            if ($abs(cal_level(j, code)) < least) least = $abs(cal_level(j, code));
        return least;
    endfunction

    task automatic expect_results();
        int  result_a, result_b, steps_a, steps_b;
        bit  any_a_failed;
        want_sel    = '0;
        want_flag_a = '0;
        want_high_a = '0;
        want_flag_b = '0;
        want_high_b = '0;
        want_fail   = '0;
        want_code_a = '0;
        want_code_b = '0;
        steps_a      = 0;
        steps_b      = 0;
        any_a_failed = 0;

        for (int t = 0; t < TRIPS; t++) begin
            result_a = search_end(2 * t);
            result_b = search_end(2 * t + 1);
            if (result_a != intent_a[t])
                failure($sformatf("seeding: trip %0d twin A ends at %0d, intended %0d", t + 1, result_a, intent_a[t]));
            want_code_a[4*t +: 4] = end_code(result_a);
            steps_a = (end_code(result_a) + 1 > steps_a) ? end_code(result_a) + 1 : steps_a;

            if (result_a == FAILED_HIGH || result_a == FAILED_LOW) begin
                any_a_failed   = 1;
                want_flag_a[t] = 1'b1;
                want_high_a[t] = (result_a == FAILED_HIGH);
                if (result_b != intent_b[t])
                    failure($sformatf("seeding: trip %0d twin B ends at %0d, intended %0d", t + 1, result_b, intent_b[t]));
                want_code_b[4*t +: 4] = end_code(result_b);
                steps_b = (end_code(result_b) + 1 > steps_b) ? end_code(result_b) + 1 : steps_b;
                if (result_b == FAILED_HIGH || result_b == FAILED_LOW) begin
                    want_flag_b[t] = 1'b1;
                    want_high_b[t] = (result_b == FAILED_HIGH);
                    want_fail[t]   = 1'b1;
                end else begin
                    want_sel[t] = 1'b1;
                end
            end
        end

        want_busy = STEP * steps_a + (any_a_failed ? WAKE + STEP * steps_b : 0);

        // Noise must not reach a decision at any code searched.
        if (margin_of(2 * (noisy_trip - 1)) < 5.0 * noise[2 * (noisy_trip - 1)])
            failure($sformatf("seeding: noisy trip %0d has %.3f mV margin, under 5 sigma",
                              noisy_trip, margin_of(2 * (noisy_trip - 1)) * 1e3));
    endtask

    // ------------------------------------------------------------------ checks
    task automatic compare(input string label, input string name, input int t,
                           input logic [3:0] seen, input logic [3:0] wanted);
        if (seen !== wanted)
            failure($sformatf("%s: trip %0d %s is %0d, expected %0d", label, t + 1, name, seen, wanted));
    endtask

    task automatic check_register(input string label);
        for (int t = 0; t < TRIPS; t++) begin
            compare(label, "code_a", t, code_a[4*t +: 4], want_code_a[4*t +: 4]);
            compare(label, "code_b", t, code_b[4*t +: 4], want_code_b[4*t +: 4]);
            compare(label, "sel",    t, sel[t],           want_sel[t]);
        end
    endtask

    task automatic check_flags(input string label);
        for (int t = 0; t < TRIPS; t++) begin
            compare(label, "flag_a", t, flag_a[t], want_flag_a[t]);
            compare(label, "high_a", t, high_a[t], want_high_a[t]);
            compare(label, "flag_b", t, flag_b[t], want_flag_b[t]);
            compare(label, "high_b", t, high_b[t], want_high_b[t]);
            compare(label, "fail",   t, fail[t],   want_fail[t]);
        end
    endtask

    // ------------------------------------------------------------------ monitors
    // Sampled on the falling edge, half a cycle clear of every register.
    int busy_cycles;
    bit watching = 0;
    bit reported_unknown = 0;
    bit reported_cal = 0;
    bit reported_done = 0;

    always @(negedge clk) begin
        if (watching) begin
            if (busy === 1'b1) busy_cycles++;

            // An XOR reduction, because Icarus 13 gives $isunknown of any
            // concatenation as 1, even of known bits.
            if (!reported_unknown && (^{sdo, cal, busy, done, sel, code_a, code_b,
                                        flag_a, high_a, flag_b, high_b, fail}) === 1'bx) begin
                reported_unknown = 1;
                failure($sformatf("an output is unknown at %0t", $time));
            end
            if (!reported_cal && cal !== busy) begin
                reported_cal = 1;
                failure($sformatf("CAL is %b while BUSY is %b at %0t", cal, busy, $time));
            end
            if (!reported_done && done === 1'b1 && busy === 1'b1) begin
                reported_done = 1;
                failure($sformatf("DONE and BUSY both high at %0t", $time));
            end
        end
    end

    // ------------------------------------------------------------------ search
    // disturb: START pulses in the A search, the wake time and the B search,
    // and SHIFT with SDI high in the A search, all of which must be ignored.
    // hold: START stays high past the end, which must not start a second search.
    task automatic pulse_at(input int cycle, input bit with_shift);
        while (busy_cycles < cycle && busy === 1'b1) @(posedge clk);
        #1;
        start = 1'b1;
        shift = with_shift;
        sdi   = with_shift;
        repeat (4) @(posedge clk);
        #1;
        start = 1'b0;
        shift = 1'b0;
        sdi   = 1'b0;
    endtask

    task automatic run_search(input string label, input bit disturb, input bit hold);
        int waited, steps_a;

        @(posedge clk);
        #1;
        busy_cycles = 0;
        start = 1'b1;

        waited = 0;
        while (busy !== 1'b1 && waited < 8) begin
            @(posedge clk);
            waited++;
        end
        #1;
        if (busy !== 1'b1) failure($sformatf("%s: BUSY not high 8 cycles after START", label));
        if (cal !== 1'b1)  failure($sformatf("%s: CAL not high with BUSY", label));
        if (done !== 1'b0) failure($sformatf("%s: DONE still high once BUSY rose", label));
        if (!hold) begin
            @(posedge clk);
            #1;
            start = 1'b0;
        end

        if (disturb) begin
            steps_a = 0;
            for (int t = 0; t < TRIPS; t++)
                if (want_code_a[4*t +: 4] + 1 > steps_a) steps_a = want_code_a[4*t +: 4] + 1;
            pulse_at(3 * STEP + 5, 1'b1);
            if (want_flag_a != '0) begin
                pulse_at(STEP * steps_a + WAKE / 2, 1'b0);
                pulse_at(STEP * steps_a + WAKE + 2 * STEP + 3, 1'b0);
            end
        end

        waited = 0;
        while (busy === 1'b1 && waited < want_busy + 100) begin
            @(posedge clk);
            #1;
            waited++;
        end
        if (busy !== 1'b0) failure($sformatf("%s: still busy %0d cycles after START", label, want_busy + 100));
        if (busy_cycles != want_busy)
            failure($sformatf("%s: busy for %0d cycles, expected %0d", label, busy_cycles, want_busy));
        if (done !== 1'b1) failure($sformatf("%s: DONE not high at the end", label));
        if (cal !== 1'b0)  failure($sformatf("%s: CAL not low at the end", label));

        check_register(label);
        check_flags(label);
        $display("%s: busy for %0d cycles, sel %h, fail %h", label, busy_cycles, sel, fail);
    endtask

    // no further search, and DONE held
    task automatic check_quiet(input string label);
        repeat (50) @(posedge clk);
        #1;
        if (busy !== 1'b0 || done !== 1'b1)
            failure($sformatf("%s: BUSY %b and DONE %b 50 cycles on", label, busy, done));
        start = 1'b0;
    endtask

    // ------------------------------------------------------------------ trim register
    // The register {sel, code_b, code_a} leaves LSB first on SDO while SDI
    // enters at the top, so a word shifted in LSB first ends where it started.
    // Called just after a clock edge, the first shift is on the next edge.
    task automatic shift_word(input logic [BITS-1:0] word_in, output logic [BITS-1:0] word_out);
        shift = 1'b1;
        for (int i = 0; i < BITS; i++) begin
            sdi         = word_in[i];
            word_out[i] = sdo;
            @(posedge clk);
            #1;
        end
        shift = 1'b0;
        sdi   = 1'b0;
    endtask

    task automatic check_shift();
        logic [BITS-1:0] expected, pattern, first_out, second_out, held;
        int              random_seed;

        expected    = {want_sel, want_code_b, want_code_a};
        random_seed = 5;
        for (int i = 0; i < BITS; i++) pattern[i] = $random(random_seed);

        shift_word(pattern, first_out);
        for (int i = 0; i < BITS; i++)
            if (first_out[i] !== expected[i])
                failure($sformatf("shift out: SDO bit %0d is %b, expected %b", i, first_out[i], expected[i]));
        held = {sel, code_b, code_a};
        for (int i = 0; i < BITS; i++)
            if (held[i] !== pattern[i])
                failure($sformatf("shift in: register bit %0d is %b, expected %b", i, held[i], pattern[i]));
        check_flags("after shifting");
        if (done !== 1'b1 || busy !== 1'b0) failure("shifting changed DONE or BUSY");

        // fuse word back in
        shift_word(first_out, second_out);
        for (int i = 0; i < BITS; i++)
            if (second_out[i] !== pattern[i])
                failure($sformatf("shift back: SDO bit %0d is %b, expected %b", i, second_out[i], pattern[i]));
        check_register("after shifting back");
    endtask

    // ------------------------------------------------------------------ transitions with CAL low
    // A staircase of 101 inputs spans 10 mV about each expected transition.
    // Every input is held for three sampling periods, longer than the model's
    // latency, and DOUT is read once. The transition follows from the count of
    // high words, which noise does not bias. A transition outside the window
    // leaves an error of 5 mV or more.
    task automatic sweep(input int t, input real centre, output real found);
        int  highs;
        real from, v;
        from  = centre - (SWEEP_SIZE - 1) / 2 * SWEEP_STEP;
        highs = 0;
        for (int i = 0; i < SWEEP_SIZE; i++) begin
            v    = from + i * SWEEP_STEP;
            vinp = VCM + v / 2.0;
            vinm = VCM - v / 2.0;
            repeat (3) @(posedge adc_clk);
            #0.5;
            highs += (dout[t] === 1'b1);
        end
        vinp = VCM;
        vinm = VCM;
        found = from + (SWEEP_SIZE - highs) * SWEEP_STEP - SWEEP_STEP / 2.0;
    endtask

    task automatic check_transitions();
        int  j, code, other;
        real found, expected, allowed;

        for (int t = 0; t < TRIPS; t++) begin
            j        = 2 * t + (want_sel[t] ? 1 : 0);
            code     = want_sel[t] ? want_code_b[4*t +: 4] : want_code_a[4*t +: 4];
            expected = trip_level(t + 1) + shift_of(j, code);
            sweep(t, expected, found);
            allowed  = (noise[j] > 0.0) ? 1.0e-3 : SWEEP_STEP;
            if (noise[j] > 0.0)
                $display("trip %0d: noisy twin's transition %.3f mV from the expected", t + 1, (found - expected) * 1e3);
            if ($abs(found - expected) > allowed)
                failure($sformatf("transition of trip %0d at %.3f mV, expected %.3f mV", t + 1,
                                  found * 1e3, expected * 1e3));

            // A double failure keeps A at the end of the side it failed on,
            // which must leave less error than the other end.
            if (want_fail[t]) begin
                other = (code == 0) ? 15 : 0;
                $display("trip %0d: both twins failed, A kept at code %0d, transition %.3f mV from the trip (%.3f mV at code %0d)",
                         t + 1, code, (found - trip_level(t + 1)) * 1e3, shift_of(j, other) * 1e3, other);
                if (j != 2 * t)
                    failure($sformatf("trip %0d: twin B kept after a double failure", t + 1));
                if (code != (want_high_a[t] ? 0 : 15))
                    failure($sformatf("trip %0d: A kept at code %0d after failing %s", t + 1, code,
                                      want_high_a[t] ? "high" : "low"));
                if ($abs(found - trip_level(t + 1)) > $abs(shift_of(j, other)))
                    failure($sformatf("trip %0d: kept code %0d leaves more error than code %0d", t + 1, code, other));
            end
        end
    endtask

    // ------------------------------------------------------------------ sequence
    initial begin
        string path;

        if (!$value$plusargs("params=%s", path)) path = "sequencer_params.txt";
        seed_instance();
        write_parameters(path);
        adc.load(path);
        expect_results();
        running = 1'b1;

        repeat (4) @(posedge clk);
        #1;
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        watching = 1;
        if (busy !== 1'b0 || done !== 1'b0 || cal !== 1'b0)
            failure($sformatf("after reset BUSY %b, DONE %b, CAL %b", busy, done, cal));

        // The first shift lands on the edge after the one that raised DONE.
        run_search("first search", 1'b1, 1'b0);
        check_shift();
        check_quiet("after shifting");
        check_transitions();
        run_search("second search", 1'b0, 1'b1);
        check_quiet("second search");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
