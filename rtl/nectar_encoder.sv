// ==============================================================================
// nectar_encoder.sv        Cyclic fine code and coarse bits to binary
// ==============================================================================
// Keep the time unit above the largest ngspice time step. The co-simulation
// shim cannot move Icarus back in time, and it reports an error whenever
// ngspice rejects a step and backs up by more than one unit.
`timescale 100ps / 100ps

module nectar_encoder (
    input  logic        clk,
    input  logic        pd,
    input  logic [15:0] fine,
    input  logic [5:0]  coarse,
    output logic [5:0]  d,
    output logic        ovr,
    output logic        dclk
);

    // ------------------------------------------------------------------------
    // Reset synchronizer
    // ------------------------------------------------------------------------
    // PD clears every register at once. Release waits for two falling clock
    // edges, so the pipeline leaves reset right after its own active edge.
    logic [1:0] release_sync;
    logic       run;

    always_ff @(negedge clk or posedge pd)
        if (pd) release_sync <= 2'b00;
        else    release_sync <= {release_sync[0], 1'b1};

    assign run = release_sync[1];

    // ------------------------------------------------------------------------
    // Capture on the falling edge
    // ------------------------------------------------------------------------
    logic [15:0] fine_q;
    logic [5:0]  coarse_q;

    always_ff @(negedge clk or negedge run)
        if (!run) begin
            fine_q   <= '0;
            coarse_q <= '0;
        end else begin
            fine_q   <= fine;
            coarse_q <= coarse;
        end

    // ------------------------------------------------------------------------
    // Bubble filter
    // ------------------------------------------------------------------------
    // Majority of each fine bit and its two ring neighbours. The ring closes
    // through the inverted far bit, as the code twists between 15 and 0. A
    // single wrong bit anywhere then moves the transition by one place at most.
    logic [17:0] ring;
    logic [15:0] fine_clean;

    assign ring = {~fine_q[0], fine_q, ~fine_q[15]};

    always_comb
        for (int p = 0; p < 16; p++)
            fine_clean[p] = (ring[p] & ring[p + 1]) | (ring[p + 1] & ring[p + 2])
                          | (ring[p] & ring[p + 2]);

    // ------------------------------------------------------------------------
    // Transition detection
    // ------------------------------------------------------------------------
    logic [15:0] transition;

    assign transition = fine_clean ^ {fine_clean[14:0], ~fine_clean[15]};

    // Once isolated wrong bits are voted out a code holds exactly one
    // transition, so OR trees encode it. The position is one below the
    // transition, and the fine bit at that position gives the fold parity.
    logic [3:0] position;
    logic       even_fold;

    always_comb begin
        position  = 4'd0;
        even_fold = 1'b0;
        for (int p = 0; p < 16; p++) begin
            position  = position  | ({4{transition[p]}} & 4'(p + 15));
            even_fold = even_fold | (transition[p] & fine_clean[(p + 15) % 16]);
        end
    end

    // ------------------------------------------------------------------------
    // Fold choices from the coarse bits
    // ------------------------------------------------------------------------
    // With n fold centres below the input the fold is n - 1 or n, whichever
    // has the parity of the fine code. Both choices are formed here from the
    // coarse bits alone, and the parity picks one after the decode register.
    logic [2:0] centres;
    logic       high_even;
    logic       low_odd;
    logic [1:0] fold_even;
    logic [1:0] fold_odd;

    assign centres = 3'(coarse_q[1]) + 3'(coarse_q[2]) + 3'(coarse_q[3])
                   + 3'(coarse_q[4]);

    // Even: n = 0 to 3 give 0, 0, 2, 2 and n = 4 saturates high
    assign fold_even = {centres[1], 1'b0};
    assign high_even = centres[2];

    // Odd: n = 1 to 4 give 1, 1, 3, 3 and n = 0 saturates low
    assign fold_odd  = {centres[2] | (centres[1] & centres[0]), 1'b1};
    assign low_odd   = (centres == 3'd0);

    // ------------------------------------------------------------------------
    // Decode register
    // ------------------------------------------------------------------------
    // A full clock period for each half of the logic keeps the slow corner
    // clear at 500 MHz, at the cost of one cycle of latency.
    logic [3:0] position_q;
    logic       even_fold_q;
    logic [1:0] fold_even_q;
    logic [1:0] fold_odd_q;
    logic       high_even_q;
    logic       low_odd_q;
    logic       in_range_low_q;
    logic       above_range_q;

    always_ff @(negedge clk or negedge run)
        if (!run) begin
            position_q     <= '0;
            even_fold_q    <= 1'b0;
            fold_even_q    <= '0;
            fold_odd_q     <= '0;
            high_even_q    <= 1'b0;
            low_odd_q      <= 1'b0;
            in_range_low_q <= 1'b0;
            above_range_q  <= 1'b0;
        end else begin
            position_q     <= position;
            even_fold_q    <= even_fold;
            fold_even_q    <= fold_even;
            fold_odd_q     <= fold_odd;
            high_even_q    <= high_even;
            low_odd_q      <= low_odd;
            in_range_low_q <= coarse_q[0];
            above_range_q  <= coarse_q[5];
        end

    // ------------------------------------------------------------------------
    // Range priority and saturation
    // ------------------------------------------------------------------------
    logic [1:0] fold;
    logic       force_low;
    logic       force_high;
    logic       over_range;
    logic [5:0] code;

    assign fold       = even_fold_q ? fold_even_q : fold_odd_q;
    assign force_low  = ~in_range_low_q | (~above_range_q & ~even_fold_q & low_odd_q);
    assign force_high = in_range_low_q & (above_range_q | (even_fold_q & high_even_q));
    assign over_range = ~in_range_low_q | above_range_q;

    assign code = force_low  ? 6'd0
                : force_high ? 6'd63
                :              {fold, position_q};

    // ------------------------------------------------------------------------
    // Output register and data clock
    // ------------------------------------------------------------------------
    // D changes on the falling edge, half a period clear of each DCLK rise.
    // The gate enable moves only while clk is low, so DCLK has no runt pulse
    // except where PD cuts one short. PD gates DCLK directly as well, so DCLK
    // is low in power-down even before the first clock edge has cleared run.
    always_ff @(negedge clk or negedge run)
        if (!run) begin
            d   <= '0;
            ovr <= 1'b0;
        end else begin
            d   <= code;
            ovr <= over_range;
        end

    assign dclk = clk & run & ~pd;

endmodule
