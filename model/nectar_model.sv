// ==============================================================================
// nectar_model.sv        Real-number model of the NECTAR converter
// ==============================================================================
// Parameters come from the block simulations of one corner, which the model
// bench writes as lines of name, index and value, and names with the plusarg
// +model_parameters=FILE. The codes come from the project's encoder.
`timescale 1ps / 1fs

module nectar_model #(
    parameter real STEP = 15.625    // ps, under an LSB of the fastest full-scale input
) (
    input  real         vin,
    input  logic        clk,
    input  logic        pd,
    output logic [15:0] fine,
    output logic [5:0]  coarse,
    output logic [5:0]  d,
    output logic        ovr,
    output logic        dclk
);

    localparam int FOLDERS     = 4;
    localparam int CDPS        = 6;
    localparam int COMPARATORS = 16;
    localparam int NODES       = 32;
    localparam int HISTORY     = 128;

    // Read the sampled signals 100 ps after the clock edge, so that a
    // transition whose aperture delay lies under the median still has its
    // instant inside the history. Slaves settle halfway to the capture edge.
    localparam realtime DECISION_LAG = 100.0;
    localparam realtime OUTPUT_DELAY = 500.0;
    localparam real     SKEW_LIMIT   = (DECISION_LAG - 2.0 * STEP) * 1e-12;

    // ------------------------------------------------------------------------
    // Parameters of the corner
    // ------------------------------------------------------------------------
    real cdp_amplitude;                       // V at the folding node per CDP
    real cdp_scale;                           // V, tanh argument scale of a CDP
    real fold_offset;                         // V, centring current at the folding node
    real post_current;                        // A, post-amplifier's differential Norton current
    real post_scale;                          // V, tanh argument scale of the post-amplifier
    real post_offset;                         // V, post-amplifier input offset
    real post_tau;                            // s, post-amplifier's first-order time constant
    real load_ohm;                            // post-amplifier load, each side
    real segment_ohm;                         // ring segment
    real lsb;                                 // V, from the range levels

    real threshold        [FOLDERS*CDPS];     // V, CDP i of folder j at j*6 + i
    real coarse_threshold [6];                // V, range and fold-centre levels
    real offset           [COMPARATORS];      // V at the master input
    real hysteresis       [COMPARATORS];      // V at the master input
    real skew_up          [64];               // s, transition k's aperture delay less the median
    real skew_down        [64];
    real coarse_skew_up   [6];                // s, coarse delay less the median fine delay
    real coarse_skew_down [6];

    // Polarity of CDP i at the folding node, as the folder wires them
    real polarity [CDPS] = '{-1.0, 1.0, -1.0, 1.0, -1.0, 1.0};

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    bit loaded = 1'b0;
    int count  = 0;
    bit seen [18][64];

    function automatic void fail(string message);
        $display("nectar_model: %s", message);
        $fatal(1);
    endfunction

    // Icarus compares strings in if, not in case
    function automatic void store(string name, int index, real value);
        if      (name == "cdp_amplitude")    cdp_amplitude           = value;
        else if (name == "cdp_scale")        cdp_scale               = value;
        else if (name == "fold_offset")      fold_offset             = value;
        else if (name == "post_current")     post_current            = value;
        else if (name == "post_scale")       post_scale              = value;
        else if (name == "post_offset")      post_offset             = value;
        else if (name == "post_tau")         post_tau                = value;
        else if (name == "load_ohm")         load_ohm                = value;
        else if (name == "segment_ohm")      segment_ohm             = value;
        else if (name == "threshold")        threshold[index]        = value;
        else if (name == "coarse_threshold") coarse_threshold[index] = value;
        else if (name == "offset")           offset[index]           = value;
        else if (name == "hysteresis")       hysteresis[index]       = value;
        else if (name == "skew_up")          skew_up[index]          = value;
        else if (name == "skew_down")        skew_down[index]        = value;
        else if (name == "coarse_skew_up")   coarse_skew_up[index]   = value;
        else if (name == "coarse_skew_down") coarse_skew_down[index] = value;
        else                                 fail({"unknown parameter ", name});
    endfunction

    // Position of a name in the order of store, 17 for an unknown one
    function automatic int kind(string name);
        if (name == "cdp_amplitude")    return 0;
        if (name == "cdp_scale")        return 1;
        if (name == "fold_offset")      return 2;
        if (name == "post_current")     return 3;
        if (name == "post_scale")       return 4;
        if (name == "post_offset")      return 5;
        if (name == "post_tau")         return 6;
        if (name == "load_ohm")         return 7;
        if (name == "segment_ohm")      return 8;
        if (name == "threshold")        return 9;
        if (name == "coarse_threshold") return 10;
        if (name == "offset")           return 11;
        if (name == "hysteresis")       return 12;
        if (name == "skew_up")          return 13;
        if (name == "skew_down")        return 14;
        if (name == "coarse_skew_up")   return 15;
        if (name == "coarse_skew_down") return 16;
        return 17;
    endfunction

    function automatic int size(string name);
        case (kind(name))
            9:       return FOLDERS * CDPS;
            10:      return 6;
            11, 12:  return COMPARATORS;
            13, 14:  return 64;
            15, 16:  return 6;
            default: return 1;
        endcase
    endfunction

    // Every scalar once, and every array entry once; skews from k = 1 to 63
    localparam int EXPECTED = 9 + FOLDERS * CDPS + 6 + 2 * COMPARATORS + 2 * 63 + 2 * 6;

    task automatic load();
        string path, line, name;
        int    file, index, fields;
        real   value;

        if (!$value$plusargs("model_parameters=%s", path))
            fail("no +model_parameters=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            fail({"cannot open ", path});
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            fields = $sscanf(line, "%s %d %f", name, index, value);
            if (fields != 3 || index < 0 || index >= size(name))
                fail({"unparsed line: ", line});
            if (seen[kind(name)][index])
                fail({"repeated line: ", line});
            seen[kind(name)][index] = 1'b1;
            store(name, index, value);
            count++;
        end
        $fclose(file);
        if (count != EXPECTED)
            fail($sformatf("%0d parameter values, expected %0d", count, EXPECTED));
        if (cdp_scale <= 0.0 || post_scale <= 0.0 || post_tau <= 0.0 || load_ohm <= 0.0
            || segment_ohm <= 0.0)
            fail("a scale, time constant or resistance is not positive");
        for (int k = 1; k < 64; k++)
            if ($abs(skew_up[k]) > SKEW_LIMIT || $abs(skew_down[k]) > SKEW_LIMIT)
                fail($sformatf("skew of transition %0d beyond the decision lag", k));
    endtask

    // ------------------------------------------------------------------------
    // Interpolator ring
    // ------------------------------------------------------------------------
    // Ring position of each signal's two nodes: SP2 to SP15, SN0 to SN15,
    // SP0, SP1. Folder j drives SP(4j+2) at position 4j and SN(4j+2) opposite.
    function automatic int position_p(int p);
        return p >= 2 ? p - 2 : p + 30;
    endfunction

    function automatic int position_n(int p);
        return p + 14;
    endfunction

    // weight[p][j]: S_p per unit of folder j's differential Norton current
    real weight [COMPARATORS][FOLDERS];

    task automatic solve_ring();
        real g [NODES][NODES + 1];
        real factor;
        int  pivot;

        for (int j = 0; j < FOLDERS; j++) begin

            // nodal conductances, loads at the driven nodes
            for (int r = 0; r < NODES; r++)
                for (int c = 0; c <= NODES; c++)
                    g[r][c] = 0.0;
            for (int r = 0; r < NODES; r++) begin
                g[r][r]                += 2.0 / segment_ohm;
                g[r][(r + 1) % NODES]  -= 1.0 / segment_ohm;
                g[r][(r + 31) % NODES] -= 1.0 / segment_ohm;
            end
            for (int f = 0; f < FOLDERS; f++) begin
                g[4 * f][4 * f]           += 1.0 / load_ohm;
                g[4 * f + 16][4 * f + 16] += 1.0 / load_ohm;
            end

            // half the current into OUTP, half out of OUTN
            g[4 * j][NODES]      =  0.5;
            g[4 * j + 16][NODES] = -0.5;

            // Gauss-Jordan elimination
            for (int c = 0; c < NODES; c++) begin
                pivot = c;
                for (int r = c + 1; r < NODES; r++)
                    if ($abs(g[r][c]) > $abs(g[pivot][c]))
                        pivot = r;
                for (int k = 0; k <= NODES; k++) begin
                    factor = g[c][k];
                    g[c][k] = g[pivot][k];
                    g[pivot][k] = factor;
                end
                for (int r = 0; r < NODES; r++)
                    if (r != c) begin
                        factor = g[r][c] / g[c][c];
                        for (int k = c; k <= NODES; k++)
                            g[r][k] -= factor * g[c][k];
                    end
            end

            for (int p = 0; p < COMPARATORS; p++)
                weight[p][j] = g[position_p(p)][NODES] / g[position_p(p)][position_p(p)]
                             - g[position_n(p)][NODES] / g[position_n(p)][position_n(p)];
        end
    endtask

    // ------------------------------------------------------------------------
    // Front end
    // ------------------------------------------------------------------------
    // Folding node of folder j, then the post-amplifier's Norton current
    function automatic real folding(int j, real v);
        real sum = fold_offset;
        for (int i = 0; i < CDPS; i++)
            sum += polarity[i] * cdp_amplitude * $tanh((v - threshold[j * CDPS + i]) / cdp_scale);
        return sum;
    endfunction

    function automatic real norton(int j, real v);
        return post_current * $tanh((folding(j, v) - post_offset) / post_scale);
    endfunction

    // ------------------------------------------------------------------------
    // Static transition levels
    // ------------------------------------------------------------------------
    // Master p crosses its threshold from below at level k = p + 16 i, found by
    // bisection within half a fold; slave k switches at the median of masters
    // k - 1, k and k + 1. Benches read transition_level as the model's own
    // quantizer.
    real transition_level [64];

    function automatic real static_signal(int p, real v);
        real s = 0.0;
        for (int j = 0; j < FOLDERS; j++)
            s += weight[p][j] * norton(j, v);
        return s - offset[p] - 0.5 * hysteresis[p];
    endfunction

    function automatic real master_level(int k);
        int  p    = k % COMPARATORS;
        real low  = coarse_threshold[0] + (k - 8.0) * lsb;
        real high = coarse_threshold[0] + (k + 8.0) * lsb;
        real middle;
        bit  rising_low = static_signal(p, low) < 0.0;
        if ((static_signal(p, high) < 0.0) == rising_low)
            fail($sformatf("master %0d does not cross near level %0d", p, k));
        repeat (60) begin
            middle = 0.5 * (low + high);
            if ((static_signal(p, middle) < 0.0) == rising_low) low = middle;
            else                                                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    task automatic find_levels();
        real masters [65];
        real a, b, c;
        for (int k = 0; k <= 64; k++)
            masters[k] = master_level(k);
        for (int k = 1; k < 64; k++) begin
            a = masters[k - 1];
            b = masters[k];
            c = masters[k + 1];
            transition_level[k] = (a > b) ? ((b > c) ? b : ((a > c) ? c : a))
                                          : ((a > c) ? a : ((b > c) ? c : b));
        end
    endtask

    // ------------------------------------------------------------------------
    // Discrete-time bandwidth and history
    // ------------------------------------------------------------------------
    real     alpha;
    real     current [FOLDERS];
    realtime history_time  [HISTORY];
    real     history_input [HISTORY];
    real     history_current [HISTORY][FOLDERS];
    int      newest = 0;

    task automatic step();
        newest = (newest + 1) % HISTORY;
        history_time[newest]  = $realtime;
        history_input[newest] = vin;
        for (int j = 0; j < FOLDERS; j++) begin
            current[j] += alpha * (norton(j, vin) - current[j]);
            history_current[newest][j] = current[j];
        end
    endtask

    // Linear interpolation between the two steps around an instant
    function automatic int step_before(real instant);
        int n = newest;
        for (int age = 0; age < HISTORY - 1; age++) begin
            if (history_time[n] <= instant)
                return n;
            n = (n + HISTORY - 1) % HISTORY;
        end
        fail("an instant lies before the history");
        return 0;
    endfunction

    function automatic real fraction(int n, real instant);
        int later = (n + 1) % HISTORY;
        if (n == newest)
            fail("an instant lies after the history");
        return (instant - history_time[n]) / (history_time[later] - history_time[n]);
    endfunction

    function automatic real signal_at(int p, real instant);
        int  n = step_before(instant);
        real x = fraction(n, instant);
        real s = 0.0;
        for (int j = 0; j < FOLDERS; j++)
            s += weight[p][j] * ((1.0 - x) * history_current[n][j]
                                 + x * history_current[(n + 1) % HISTORY][j]);
        return s;
    endfunction

    function automatic real input_at(real instant);
        int  n = step_before(instant);
        real x = fraction(n, instant);
        return (1.0 - x) * history_input[n] + x * history_input[(n + 1) % HISTORY];
    endfunction

    // ------------------------------------------------------------------------
    // Comparators
    // ------------------------------------------------------------------------
    logic [15:0] master = '0;

    // Transition of master p nearest the input level; master 0 has no
    // transition at k = 0 or 64, which the range comparators own
    function automatic int nearest_transition(int p, real level);
        int i = $rtoi($floor((level - p) / 16.0 + 0.5));
        if (p == 0 && i < 1) i = 1;
        if (p == 0 && i > 3) i = 3;
        if (i < 0) i = 0;
        if (i > 3) i = 3;
        return p + 16 * i;
    endfunction

    task automatic decide(realtime latch_time);
        real  level, skew, threshold_now, s;
        bit   rising;
        int   k;
        logic [15:0] next;
        logic [17:0] ring;
        logic [5:0]  coarse_next;

        level  = (input_at(latch_time) - coarse_threshold[0]) / lsb;
        rising = input_at(latch_time) >= input_at(latch_time - STEP);

        // masters with offset, hysteresis and aperture delay
        for (int p = 0; p < COMPARATORS; p++) begin
            k    = nearest_transition(p, level);
            skew = rising ? skew_up[k] : skew_down[k];
            s    = signal_at(p, latch_time - skew * 1e12);
            threshold_now = offset[p] + (master[p] ? -0.5 : 0.5) * hysteresis[p];
            next[p] = s > threshold_now;
        end
        master = next;

        // slaves: majority of three, the ring closing through inverted ends
        ring = {~master[0], master, ~master[15]};
        for (int p = 0; p < COMPARATORS; p++)
            next[p] = (ring[p] & ring[p + 1]) | (ring[p + 1] & ring[p + 2]) | (ring[p] & ring[p + 2]);

        // coarse comparators, on the input the fine path saw
        for (int c = 0; c < 6; c++) begin
            skew = rising ? coarse_skew_up[c] : coarse_skew_down[c];
            coarse_next[c] = input_at(latch_time - (post_tau + skew) * 1e12) > coarse_threshold[c];
        end

        #(OUTPUT_DELAY - DECISION_LAG);
        fine   = next;
        coarse = coarse_next;
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        fine   = '0;
        coarse = '0;
        load();
        solve_ring();
        lsb   = (coarse_threshold[5] - coarse_threshold[0]) / 64.0;
        alpha = 1.0 - $exp(-STEP * 1e-12 / post_tau);
        find_levels();
        for (int j = 0; j < FOLDERS; j++)
            current[j] = norton(j, vin);
        for (int n = 0; n < HISTORY; n++) begin
            history_time[n]  = -1.0e9;
            history_input[n] = vin;
            for (int j = 0; j < FOLDERS; j++)
                history_current[n][j] = current[j];
        end
        loaded = 1'b1;
        forever begin
            step();
            #(STEP);
        end
    end

    always @(posedge clk) begin
        realtime latch_time;
        latch_time = $realtime;
        if (loaded) begin
            #(DECISION_LAG);
            decide(latch_time);
        end
    end

    // ------------------------------------------------------------------------
    // Encoder
    // ------------------------------------------------------------------------
    nectar_encoder encoder (
        .clk    (clk),
        .pd     (pd),
        .fine   (fine),
        .coarse (coarse),
        .d      (d),
        .ovr    (ovr),
        .dclk   (dclk)
    );

endmodule
