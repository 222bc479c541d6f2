// ==============================================================================
// encoder_bench.sv        Self-checking bench of the NECTAR encoder
// ==============================================================================
`timescale 1ps / 1ps

module encoder_bench;

    localparam int  PERIOD_PS    = 2000;
    localparam int  INPUT_LAG_PS = 150;
    localparam int  LATENCY      = 3;
    localparam int  MARGIN_PS    = 500;
    localparam real FOLD         = 16.0;

    logic        clk = 1'b0;
    logic        pd  = 1'b1;
    logic [15:0] fine   = '0;
    logic [5:0]  coarse = '0;
    logic [5:0]  d;
    logic        ovr;
    logic        dclk;

    nectar_encoder dut (.*);

    always #(PERIOD_PS / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    // Levels are in LSB above the transition at k = 0, so transition k lies at
    // level k. Fine comparator p crosses at k = p + 16 i and rises in even
    // folds. Coarse thresholds take an offset each, in LSB.
    real centre_threshold [1:4] = '{8.0, 24.0, 40.0, 56.0};
    real threshold_shift  [0:5] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};

    function automatic logic [15:0] fine_bits(real level);
        logic [15:0] bits;
        int          crossings;
        for (int p = 0; p < 16; p++) begin
            crossings = 0;
            for (int i = 0; i < 5; i++)
                if (level > p + FOLD * i) crossings++;
            bits[p] = crossings % 2;
        end
        return bits;
    endfunction

    function automatic logic [5:0] coarse_bits(real level);
        logic [5:0] bits;
        bits[0] = level > 0.0 + threshold_shift[0];
        for (int j = 1; j <= 4; j++)
            bits[j] = level > centre_threshold[j] + threshold_shift[j];
        bits[5] = level > 64.0 + threshold_shift[5];
        return bits;
    endfunction

    // Ideal quantizer, with the range flags taken from the range comparators
    function automatic int ideal_code(real level, logic [5:0] bits);
        if (!bits[0]) return 0;
        if (bits[5])  return 63;
        if (level < 0.0)  return 0;
        if (level >= 64.0) return 63;
        return int'($floor(level));
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus bookkeeping
    // ------------------------------------------------------------------------
    localparam int MAX_CYCLES = 20000;

    int cycle   = 0;
    int pending = 0;
    bit expected_valid     [MAX_CYCLES];
    int expected_code      [MAX_CYCLES];
    bit expected_ovr       [MAX_CYCLES];
    int expected_tolerance [MAX_CYCLES];

    int failures      = 0;
    int group_vectors = 0;
    int group_fails   = 0;
    int vectors       = 0;

    always @(posedge clk) cycle <= cycle + 1;

    task automatic apply(logic [15:0] fine_in, logic [5:0] coarse_in,
                         int code, bit over, int tolerance);
        @(posedge clk);
        #(INPUT_LAG_PS);
        fine   = fine_in;
        coarse = coarse_in;
        expected_valid[cycle - 1]     = 1'b1;
        expected_code[cycle - 1]      = code;
        expected_ovr[cycle - 1]       = over;
        expected_tolerance[cycle - 1] = tolerance;
        pending++;
        vectors++;
        group_vectors++;
    endtask

    task automatic apply_level(real level);
        logic [5:0] bits;
        bits = coarse_bits(level);
        apply(fine_bits(level), bits, ideal_code(level, bits), !bits[0] || bits[5], 0);
    endtask

    // One fine bit flipped at code c. A bubble beside the transition moves
    // it by one, so one LSB is allowed there.
    task automatic apply_bubble(int c, int flipped);
        logic [15:0] bits;
        int          distance;
        bits = fine_bits(c + 0.5);
        bits[flipped] = ~bits[flipped];
        distance = ((c % 16) - flipped + 16) % 16;
        if (((flipped - (c % 16) - 1 + 16) % 16) < distance)
            distance = (flipped - (c % 16) - 1 + 16) % 16;
        apply(bits, coarse_bits(c + 0.5), c, 1'b0, distance <= 1);
    endtask

    task automatic start_group();
        group_vectors = 0;
        group_fails   = 0;
    endtask

    task automatic end_group(string name);
        repeat (LATENCY + 2) @(posedge clk);
        $display("%-28s %5d vectors %4d failing", name, group_vectors, group_fails);
    endtask

    // ------------------------------------------------------------------------
    // Checker at each DCLK rise
    // ------------------------------------------------------------------------
    int   error;
    realtime last_output_change = 0;
    realtime last_dclk_rise     = 0;
    bit   checking = 1'b0;

    always @(d or ovr) begin
        if (checking && $realtime - last_dclk_rise < MARGIN_PS) begin
            $display("hold: D moved %0t ps after DCLK", $realtime - last_dclk_rise);
            failures++;
        end
        last_output_change = $realtime;
    end

    always @(posedge dclk) begin
        int sample;
        sample = cycle - LATENCY;
        last_dclk_rise = $realtime;
        if (checking && $realtime - last_output_change < MARGIN_PS) begin
            $display("setup: D moved %0t ps before DCLK", $realtime - last_output_change);
            failures++;
        end
        if (sample >= 0 && expected_valid[sample]) begin
            error = int'(d) - expected_code[sample];
            if ((^{d, ovr}) === 1'bx || ovr !== expected_ovr[sample]
                || error > expected_tolerance[sample]
                || -error > expected_tolerance[sample]) begin
                if (failures < 20)
                    $display("mismatch: sample %0d d %0d ovr %b, expected %0d ovr %b",
                             sample, d, ovr, expected_code[sample], expected_ovr[sample]);
                failures++;
                group_fails++;
            end
            expected_valid[sample] = 1'b0;
            pending--;
        end
    end

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------
    int      seed = 20261220;
    int      latency_cycles;
    logic [15:0] fine_in;
    logic [5:0]  coarse_in;
    real     level;
    real     phase;

    initial begin

        // Reset release off the clock grid
        #(5 * PERIOD_PS + 377);
        pd = 1'b0;
        repeat (4) @(posedge clk);

        // Latency
        fine   = fine_bits(0.5);
        coarse = coarse_bits(0.5);
        repeat (4) @(posedge clk);
        #(INPUT_LAG_PS);
        fine   = fine_bits(45.5);
        coarse = coarse_bits(45.5);
        latency_cycles = 0;
        while (d !== 6'd45 && latency_cycles < 8) begin
            @(posedge dclk);
            latency_cycles++;
        end
        #1;
        checking = 1'b1;

        // Every code at three levels inside it
        start_group();
        for (int c = 0; c < 64; c++) begin
            apply_level(c + 0.5);
            apply_level(c + 0.05);
            apply_level(c + 0.95);
        end
        end_group("every code");

        // Ramp over +-1.25 FS
        start_group();
        for (level = -7.875; level < 72.0; level += 0.25)
            apply_level(level);
        end_group("ramp over +-1.25 FS");

        // Clipped sine, 61 cycles in 256 samples, 1.25 FS
        start_group();
        for (int n = 0; n < 256; n++) begin
            phase = 2.0 * 3.14159265358979 * 61.0 * n / 256.0 + 0.1;
            apply_level(32.0 + 40.0 * $sin(phase));
        end
        end_group("clipped sine");

        // Over range with arbitrary fine and centre bits
        start_group();
        for (int n = 0; n < 256; n++) begin
            fine_in   = $random(seed);
            coarse_in = $random(seed);
            if (n % 2) begin
                coarse_in[0] = 1'b0;
                apply(fine_in, coarse_in, 0, 1'b1, 0);
            end else begin
                coarse_in[0] = 1'b1;
                coarse_in[5] = 1'b1;
                apply(fine_in, coarse_in, 63, 1'b1, 0);
            end
        end
        end_group("over range, arbitrary bits");

        // One bubble in the fine code, each bit of each code
        start_group();
        for (int c = 0; c < 64; c++)
            for (int b = 0; b < 16; b++)
                apply_bubble(c, b);
        end_group("single bubble");

        // Bubble at the wrap, exact positions 14, 15, 0 and 1
        start_group();
        foreach (centre_threshold[j])
            for (int c = 16 * (j - 1) + 13; c <= 16 * (j - 1) + 18 && c < 64; c++)
                for (int b = 0; b < 4; b++)
                    apply_bubble(c, (b + 14) % 16);
        end_group("bubble at the wrap");

        // Each coarse threshold moved by +-4 LSB, then all centres together
        start_group();
        for (int j = 0; j < 6; j++)
            for (int sign = -1; sign <= 1; sign += 2) begin
                threshold_shift[j] = 4.0 * sign;
                for (level = -7.875; level < 72.0; level += 0.25)
                    apply_level(level);
                threshold_shift[j] = 0.0;
            end
        for (int sign = -1; sign <= 1; sign += 2) begin
            for (int j = 1; j <= 4; j++) threshold_shift[j] = 4.0 * sign;
            for (level = -7.875; level < 72.0; level += 0.25)
                apply_level(level);
            for (int j = 1; j <= 4; j++) threshold_shift[j] = 0.0;
        end
        end_group("coarse thresholds +-4 LSB");

        // Power-down in the middle of a run
        start_group();
        #(PERIOD_PS / 3);
        pd = 1'b1;
        checking = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        if ({d, ovr, dclk} !== '0) begin
            $display("power-down: outputs %b, expected zero", {d, ovr, dclk});
            failures++;
        end
        #(PERIOD_PS / 4);
        pd = 1'b0;
        repeat (LATENCY + 2) @(posedge clk);
        #1;
        checking = 1'b1;
        for (int c = 0; c < 64; c += 7)
            apply_level(c + 0.5);
        end_group("after a second power-down");

        if (latency_cycles != LATENCY) begin
            $display("latency %0d cycles, bench expects %0d", latency_cycles, LATENCY);
            failures++;
        end
        if (pending != 0) begin
            $display("%0d samples never reached DCLK", pending);
            failures += pending;
        end

        $display("vectors = %0d", vectors);
        $display("latency_cycles = %0d", latency_cycles);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // Watchdog by cycle count
    initial begin
        repeat (MAX_CYCLES - 10) @(posedge clk);
        $display("watchdog: bench did not finish");
        $display("failures = %0d", failures + 1);
        $finish(0);
    end

endmodule
