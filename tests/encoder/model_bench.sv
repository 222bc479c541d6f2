// ==============================================================================
// model_bench.sv        Encoder driven by the real-number model
// ==============================================================================
`timescale 1ps / 1fs

module model_bench;

    localparam real PERIOD    = 2000.0;       // ps, 500 MS/s
    localparam real STEP      = 15.625;       // ps, the model's time step
    localparam int  LATENCY   = 3;
    localparam int  SETTLE    = 8;            // unchecked cycles before each group
    localparam real FULL_SCALE = 0.4;         // V, differential peak
    localparam real PI        = 3.14159265358979;

    real         vin = 0.0;
    logic        clk = 1'b0;
    logic        pd  = 1'b1;
    logic [15:0] fine;
    logic [5:0]  coarse;
    logic [5:0]  d;
    logic        ovr;
    logic        dclk;

    nectar_model #(.STEP(STEP)) model (.*);

    // ------------------------------------------------------------------------
    // Groups
    // ------------------------------------------------------------------------
    // Each group settles for SETTLE cycles, then its samples are checked.
    // Sample n of a group is taken at the rising edge first[g] + n.
    localparam int GROUPS = 4;
    localparam int RAMP   = 0;
    localparam int SINE   = 1;

    string name     [GROUPS] = '{"ramp up over +-1.25 FS", "ramp down over +-1.25 FS",
                                 "clipped sine, 1.25 FS", "sine 242.7 MHz, FS"};
    int    kind     [GROUPS] = '{RAMP, RAMP, SINE, SINE};
    int    samples  [GROUPS] = '{4000, 4000, 1024, 1024};
    real   start    [GROUPS] = '{-1.25, 1.25, 0.0, 0.0};     // FS; ramp start or sine offset
    real   stop     [GROUPS] = '{1.25, -1.25, 1.25, 1.0};    // FS; ramp stop or sine amplitude
    real   cycles   [GROUPS] = '{0.0, 0.0, 61.0, 497.0};     // sine cycles in the group's samples
    real   phase    [GROUPS] = '{0.0, 0.0, 0.1, 0.3};        // rad
    int    first    [GROUPS];
    int    last_edge;

    task automatic schedule();
        int edge_count = 16;
        for (int g = 0; g < GROUPS; g++) begin
            first[g] = edge_count + SETTLE;
            edge_count = first[g] + samples[g];
        end
        last_edge = edge_count - 1;
    endtask

    function automatic int group_at(real t);
        for (int g = GROUPS - 1; g > 0; g--)
            if (t >= (first[g] - SETTLE) * PERIOD)
                return g;
        return 0;
    endfunction

    // Input in volts
    function automatic real input_at(real t);
        int  g = group_at(t);
        real u = t / PERIOD - first[g];
        if (kind[g] == RAMP) begin
            if (u < 0.0) u = 0.0;
            return FULL_SCALE * (start[g] + (stop[g] - start[g]) * u / samples[g]);
        end
        return FULL_SCALE * (start[g] + stop[g] * $sin(2.0 * PI * cycles[g] * u / samples[g] + phase[g]));
    endfunction

    // Steepest input of a group, V per ps
    function automatic real steepest(int g);
        if (kind[g] == RAMP)
            return FULL_SCALE * $abs(stop[g] - start[g]) / samples[g] / PERIOD;
        return FULL_SCALE * $abs(stop[g]) * 2.0 * PI * cycles[g] / samples[g] / PERIOD;
    endfunction

    `include "nectar_model_drive.svh"

    // ------------------------------------------------------------------------
    // Ideal quantizer with the model's own levels
    // ------------------------------------------------------------------------
    // The model's transition levels hold its comparator offsets and the
    // rising threshold of each master's hysteresis. Code = number of levels
    // below the input, OVR = input beyond a range level. The model delays
    // its fine path by the post-amplifier's lag and its coarse path by
    // post_tau to match, so its sampling instant is the edge less post_tau.
    function automatic int levels_below(real v);
        int count = 0;
        for (int k = 1; k < 64; k++)
            if (model.transition_level[k] < v)
                count++;
        return count;
    endfunction

    function automatic bit beyond_range(real v);
        return v < model.coarse_threshold[0] || v > model.coarse_threshold[5];
    endfunction

    // ------------------------------------------------------------------------
    // Guard band
    // ------------------------------------------------------------------------
    // Level k is decided by one master, the median of its three, on its
    // signal at the edge less that master's aperture skew in the input's
    // direction. The signal passes the post-amplifier's first-order lag,
    // which delays a slow crossing by post_tau and a step by post_tau ln 2,
    // and the folded signals of the fast sine cross nearly as steps. So the
    // model reads level k from the input at an instant between
    //   sampled - skew                              slow crossing
    //   sampled - skew + (1 - ln 2) post_tau        step
    // with sampled = edge - post_tau. A range level is read from the input
    // at sampled - skew of its comparator, with no lag. The code may differ
    // by one around a level wherever the input crosses it between the
    // sampling instant and those instants. The band widens by
    //   - the master's hysteresis referred to the input, as the levels hold
    //     only its rising threshold
    //   - GUARD_LSB for the linear interpolation of the model's history,
    //     STEP^2 / 8 of the input's curvature, 0.0023 LSB at 243 MHz.
    // It shrinks to the hysteresis on a slow ramp and grows with the slope
    // and the skew on the fast sine. Outside it the code must match.
    localparam real GUARD_LSB = 0.003;
    localparam int  WINDOW_POINTS = 8;
    localparam real LN2           = 0.693147180559945;

    real level_skew_up   [1:63];              // ps
    real level_skew_down [1:63];
    real level_hysteresis [1:63];             // V at the input
    real range_skew_up   [2];                 // ps, range levels 0 and 64
    real range_skew_down [2];
    real range_level     [2];
    real step_lag;                            // ps, (1 - ln 2) post_tau

    task automatic size_guard();
        real level, signal, gain;
        int  median, p, transition;
        for (int k = 1; k < 64; k++) begin
            level  = (model.transition_level[k] - model.coarse_threshold[0]) / model.lsb;
            signal = 1e9;
            for (int j = k - 1; j <= k + 1; j++) begin
                p = j % 16;
                if ($abs(model.static_signal(p, model.transition_level[k])) < signal) begin
                    signal = $abs(model.static_signal(p, model.transition_level[k]));
                    median = p;
                end
            end
            transition = model.nearest_transition(median, level);
            level_skew_up[k]   = model.skew_up[transition] * 1e12;
            level_skew_down[k] = model.skew_down[transition] * 1e12;
            gain = (model.static_signal(median, model.transition_level[k] + 1e-4)
                    - model.static_signal(median, model.transition_level[k] - 1e-4)) / 2e-4;
            level_hysteresis[k] = model.hysteresis[median] / $abs(gain);
        end
        for (int r = 0; r < 2; r++) begin
            range_skew_up[r]   = model.coarse_skew_up[5 * r] * 1e12;
            range_skew_down[r] = model.coarse_skew_down[5 * r] * 1e12;
            range_level[r]     = model.coarse_threshold[5 * r];
        end
        step_lag = (1.0 - LN2) * model.post_tau * 1e12;
    endtask

    // Lowest and highest input from instant a to b, at WINDOW_POINTS + 1 points
    task automatic span(real a, real b, output real low, output real high);
        real v;
        low  = 1e9;
        high = -1e9;
        for (int i = 0; i <= WINDOW_POINTS; i++) begin
            v = input_at(a + (b - a) * i / WINDOW_POINTS);
            if (v < low)  low  = v;
            if (v > high) high = v;
        end
    endtask

    // ------------------------------------------------------------------------
    // Expected codes, kept per sampling edge
    // ------------------------------------------------------------------------
    localparam int MAX_EDGES = 16384;

    bit  expected_valid [MAX_EDGES];
    int  expected_group [MAX_EDGES];
    int  expected_code  [MAX_EDGES];
    int  lowest_code    [MAX_EDGES];
    int  highest_code   [MAX_EDGES];
    bit  expected_ovr   [MAX_EDGES];
    bit  ovr_either     [MAX_EDGES];
    real expected_input [MAX_EDGES];

    int  failures = 0;
    int  vectors  = 0;
    int  group_vectors [GROUPS];
    int  group_fails   [GROUPS];
    int  group_banded  [GROUPS];              // samples with a code or OVR either way
    real group_band    [GROUPS];              // widest band around a level, LSB

    always @(posedge clk) begin
        int  e, g, code, low, high;
        real t, sampled, v, skew, lowest, highest, margin, earliest, latest;
        bit  rising;
        t = $realtime;
        e = $rtoi(t / PERIOD + 0.5);
        g = group_at(t);
        if (e >= first[g] && e < first[g] + samples[g] && e < MAX_EDGES) begin
            sampled = t - model.post_tau * 1e12;
            v       = input_at(sampled);
            rising  = input_at(t) >= input_at(t - STEP);
            code    = levels_below(v);

            // fine levels
            low  = 0;
            high = 0;
            for (int k = 1; k < 64; k++) begin
                skew   = rising ? level_skew_up[k] : level_skew_down[k];
                margin = level_hysteresis[k] + GUARD_LSB * model.lsb;

                // far levels need no span
                if ($abs(model.transition_level[k] - v)
                    > steepest(g) * ($abs(skew) + step_lag) + margin) begin
                    if (model.transition_level[k] < v) begin
                        low++;
                        high++;
                    end
                    continue;
                end

                earliest = sampled - skew;
                latest   = sampled - skew + step_lag;
                span(earliest < sampled ? earliest : sampled, latest > sampled ? latest : sampled,
                     lowest, highest);
                if (model.transition_level[k] < lowest - margin)
                    low++;
                if (model.transition_level[k] < highest + margin)
                    high++;
                if (model.transition_level[k] >= lowest - margin
                    && model.transition_level[k] < highest + margin
                    && (highest - lowest + 2.0 * margin) / model.lsb > group_band[g])
                    group_band[g] = (highest - lowest + 2.0 * margin) / model.lsb;
            end

            // range levels
            ovr_either[e] = 1'b0;
            for (int r = 0; r < 2; r++) begin
                skew   = rising ? range_skew_up[r] : range_skew_down[r];
                margin = GUARD_LSB * model.lsb;
                span(sampled - skew, sampled, lowest, highest);
                if (range_level[r] >= lowest - margin && range_level[r] < highest + margin)
                    ovr_either[e] = 1'b1;
            end

            expected_valid[e] = 1'b1;
            expected_group[e] = g;
            expected_input[e] = v;
            expected_code[e]  = code;
            lowest_code[e]    = low > code - 1 ? low : code - 1;
            highest_code[e]   = high < code + 1 ? high : code + 1;
            expected_ovr[e]   = beyond_range(v);
            if (lowest_code[e] < code || highest_code[e] > code || ovr_either[e])
                group_banded[g]++;
        end
    end

    // ------------------------------------------------------------------------
    // Checker at each DCLK rise
    // ------------------------------------------------------------------------
    bit released = 1'b0;
    bit started  = 1'b0;

    always @(posedge dclk) begin
        int    e, g;
        string either;
        started = 1'b1;
        if ((^{d, ovr}) === 1'bx) begin
            $display("unknown output at %0t ps: d %b ovr %b", $realtime, d, ovr);
            failures++;
        end
        e = $rtoi($realtime / PERIOD + 0.5) - LATENCY;
        if (e >= 0 && e < MAX_EDGES && expected_valid[e]) begin
            g = expected_group[e];
            if ((^{d, ovr}) === 1'bx || d < lowest_code[e] || d > highest_code[e]
                || (!ovr_either[e] && ovr !== expected_ovr[e])) begin
                either = ovr_either[e] ? " or either" : "";
                if (failures < 20)
                    $display("mismatch: %s sample %0d input %.6f V d %0d ovr %b, expected %0d (%0d to %0d) ovr %b%s",
                             name[g], e - first[g], expected_input[e], d, ovr, expected_code[e],
                             lowest_code[e], highest_code[e], expected_ovr[e], either);
                failures++;
                group_fails[g]++;
            end
            vectors++;
            group_vectors[g]++;
            expected_valid[e] = 1'b0;
        end
    end

    // Unknown outputs between DCLK rises count as well
    always @(d or ovr or released)
        if (released && (^{d, ovr}) === 1'bx) begin
            $display("unknown output at %0t ps: d %b ovr %b", $realtime, d, ovr);
            failures++;
        end

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        schedule();
        if (last_edge + LATENCY + 2 >= MAX_EDGES)
            $fatal(1, "model_bench: groups exceed %0d edges", MAX_EDGES);
        #1;
        if (!model.loaded)
            $fatal(1, "model_bench: the model did not load its parameters");
        size_guard();
        $display("lsb %.3f mV, post_tau %.1f ps, step lag %.1f ps", model.lsb * 1e3,
                 model.post_tau * 1e12, step_lag);

        // release power-down off the clock grid, as the converter may be
        #(3 * PERIOD + 377.0);
        pd       = 1'b0;
        released = 1'b1;

        wait (started);
        while ($rtoi($realtime / PERIOD + 0.5) < last_edge + LATENCY + 2)
            @(posedge clk);
        for (int g = 0; g < GROUPS; g++) begin
            $display("%-28s %5d vectors %4d in a band %4d failing, widest band %.3f LSB", name[g],
                     group_vectors[g], group_banded[g], group_fails[g], group_band[g]);
            if (group_vectors[g] != samples[g]) begin
                $display("%s: %0d of %0d samples checked", name[g], group_vectors[g], samples[g]);
                failures += samples[g] - group_vectors[g];
            end
        end
        $display("model_vectors = %0d", vectors);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // Watchdog by clock count
    initial begin
        #(PERIOD);
        repeat (last_edge + LATENCY + 20) @(posedge clk);
        $fatal(1, "model_bench: the bench did not finish");
    end

endmodule
