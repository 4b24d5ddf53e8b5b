// =============================================================================
// waktrim_model.sv    real-number model of the waktrim macro
// =============================================================================
`timescale 1ns / 1ps

module waktrim_model (
    input  real         vinp,
    input  real         vinm,
    input  real         slope,
    input  real         vrefp,
    input  real         vrefn,
    input  logic        clk,
    input  logic        pd,
    input  logic        cal,
    input  logic [14:0] sel,
    input  logic [59:0] code_a,
    input  logic [59:0] code_b,
    output logic [14:0] dout
);

    localparam int TRIPS  = 15;
    localparam int SLICES = 30;

    // ------------------------------------------------------------------ parameters
    // Slice j = 2 (k - 1) + twin holds trip k, twin 0 = A and 1 = B. Voltages
    // in V, times in ns. Every value is loaded from a parameter file.
    real segment   [1:16];
    real input_tau;
    real latency;
    real offset    [SLICES];
    real weight    [SLICES][4];
    real cal_error [SLICES];
    real noise     [SLICES];
    real delay     [SLICES];
    real tau       [SLICES];
    real resolve5  [SLICES];
    real avail     [SLICES];
    real memory    [SLICES];
    int  seed;
    bit  loaded = 1'b0;

    logic [SLICES-1:0] last;
    logic [14:0]       word;
    logic [14:0]       queued [8];
    realtime           due    [8];
    int                waiting = 0;
    real               level     [1:TRIPS];
    real               at_code   [SLICES][16];
    real               undecided [SLICES];
    real               aperture;

    initial dout = '0;

    // ------------------------------------------------------------------ ladder
    // Tap k of the 16-segment ladder, counted from VREFN. Trip k compares
    // VINP - VINM with tap k less tap 16 - k.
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

    function automatic real trip(input int k);
        return tap(k) - tap(16 - k);
    endfunction

    task automatic ladder_levels();
        for (int k = 1; k <= TRIPS; k++) level[k] = trip(k);
    endtask

    always @(vrefp or vrefn)
        if (loaded) ladder_levels();

    // ------------------------------------------------------------------ slice
    // Threshold less trip level: offset at code 0, then each DAC bit's weight.
    function automatic real shift(input int j, input logic [3:0] code);
        real sum;
        sum = offset[j];
        for (int b = 0; b < 4; b++)
            if (code[b]) sum += weight[j][b];
        return sum;
    endfunction

    function automatic logic [3:0] code_of(input int j);
        int k;
        k = j / 2;
        return (j % 2) ? code_b[4*k +: 4] : code_a[4*k +: 4];
    endfunction

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // A decision whose overdrive has not regenerated to the 5 mV level within
    // the time the first latch allows is taken as a coin toss.
    function automatic real window(input int j);
        return 5.0e-3 * $exp(-(avail[j] - resolve5[j]) / tau[j]);
    endfunction

    function automatic logic decide(input int j, input real overdrive);
        if (overdrive > undecided[j])       return 1'b1;
        else if (overdrive < -undecided[j]) return 1'b0;
        else                                return $dist_uniform(seed, 0, 1) == 1;
    endfunction

    task automatic slice_tables();
        aperture = 0.0;
        for (int j = 0; j < SLICES; j++) aperture += (delay[j] - input_tau) / SLICES;
        for (int j = 0; j < SLICES; j++) begin
            undecided[j] = window(j);
            for (int c = 0; c < 16; c++) at_code[j][c] = shift(j, c[3:0]);
        end
    endtask

    // ------------------------------------------------------------------ sampling
    // In CAL the shunt switches tie each reference gate to its input, so the
    // slice compares zero with its own threshold shift plus the CAL-mode error.
    // A slice samples the input its delay after the clock edge, less the
    // input network's time constant (a single pole far above the signal). The
    // delay that every slice shares only moves the whole record in time, so
    // each slice is moved by its difference from the mean alone.
    always @(posedge clk) begin
        real  sampled, threshold, overdrive;
        int   j;

        if (!loaded) $fatal(1, "waktrim_model: no parameters loaded");

        for (int k = 1; k <= TRIPS; k++) begin
            j = 2 * (k - 1) + sel[k-1];
            if (!pd) begin
                sampled   = (vinp - vinm) + slope * (delay[j] - input_tau - aperture);
                threshold = at_code[j][code_of(j)] + memory[j] * (last[j] ? 0.5 : -0.5);
                if (cal) overdrive = -(threshold + cal_error[j]);
                else     overdrive = sampled - level[k] - threshold;
                if (noise[j] > 0.0) overdrive += noise[j] * gauss();
                last[j] = decide(j, overdrive);
            end
            word[k-1] = !pd && last[j];
        end

        // DOUT word, on the first rising edge once its latency has passed
        queued[waiting] = word;
        due[waiting]    = $realtime + latency;
        waiting++;
        if (waiting > 7) $fatal(1, "waktrim_model: latency longer than the queue");
        while (waiting > 0 && due[0] <= $realtime + 1.0e-3) begin
            dout <= queued[0];
            for (int i = 1; i < waiting; i++) begin
                queued[i-1] = queued[i];
                due[i-1]    = due[i];
            end
            waiting--;
        end
    end

    // ------------------------------------------------------------------ parameter file
    // One keyword a line: segment I OHM, input_tau NS, latency NS, seed N, and
    // per slice J: offset, weight (four values), cal_error, noise, delay, tau,
    // resolve5, avail, memory.
    task automatic load(input string path);
        int     file, count, wanted, j, seen;
        string  key;
        real    value, w0, w1, w2, w3;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "waktrim_model: cannot open %s", path);
        seen = 0;
        while ($fscanf(file, "%s", key) == 1) begin
            wanted = 2;
            if (key == "input_tau" || key == "latency" || key == "seed") begin
                wanted = 1;
                count = $fscanf(file, "%f", value);
                if (key == "input_tau")    input_tau = value;
                else if (key == "latency") latency = value;
                else                       seed = $rtoi(value);
            end else if (key == "weight") begin
                wanted = 5;
                count = $fscanf(file, "%d %f %f %f %f", j, w0, w1, w2, w3);
                weight[j][0] = w0;
                weight[j][1] = w1;
                weight[j][2] = w2;
                weight[j][3] = w3;
            end else begin
                count = $fscanf(file, "%d %f", j, value);
                if (key == "segment")        segment[j] = value;
                else if (key == "offset")    offset[j] = value;
                else if (key == "cal_error") cal_error[j] = value;
                else if (key == "noise")     noise[j] = value;
                else if (key == "delay")     delay[j] = value;
                else if (key == "tau")       tau[j] = value;
                else if (key == "resolve5")  resolve5[j] = value;
                else if (key == "avail")     avail[j] = value;
                else if (key == "memory")    memory[j] = value;
                else $fatal(1, "waktrim_model: unknown key %s in %s", key, path);
            end
            if (count != wanted) $fatal(1, "waktrim_model: bad line for %s in %s", key, path);
            seen++;
        end
        $fclose(file);

        if (seen != 16 + 3 + 9 * SLICES)
            $fatal(1, "waktrim_model: %0d lines in %s, %0d expected", seen, path, 16 + 3 + 9 * SLICES);
        last   = '0;
        loaded = 1;
        ladder_levels();
        slice_tables();
    endtask

endmodule
