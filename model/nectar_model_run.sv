// ==============================================================================
// nectar_model_run.sv        Sine and slow-ramp records of the model
// ==============================================================================
`timescale 1ps / 1fs

module nectar_model_run;

    localparam real PERIOD  = 2000.0;         // ps, 500 MS/s
    localparam real STEP    = 15.625;         // ps, the model's time step
    localparam int  LATENCY = 3;
    localparam int  WARMUP  = 8;
    localparam real PI      = 3.14159265358979;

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
    // Stimulus
    // ------------------------------------------------------------------------
    // sine: +amplitude, +cycles, +samples and optionally +phase in radians;
    // ramp: +start, +stop, +samples; levels: the model's static levels
    string mode, path;
    real   amplitude, cycles, start, stop, phase = 0.0;
    int    samples;

    function automatic real input_at(real t);
        if (mode == "sine")
            return amplitude * $sin(2.0 * PI * cycles / samples * (t / PERIOD - WARMUP) + phase);
        return start + (stop - start) * (t / PERIOD - WARMUP) / samples;
    endfunction

    `include "nectar_model_drive.svh"

    // ------------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------------
    // Sample n is taken at the rising edge at (WARMUP + n) periods and leaves
    // at the DCLK rise LATENCY periods later.
    int file, written = 0;

    always @(posedge dclk) begin
        int n;
        n = $rtoi($realtime / PERIOD + 0.5) - LATENCY - WARMUP;
        if (n >= 0 && n < samples) begin
            $fdisplay(file, "%0d %.9e %0d", n, input_at((WARMUP + n) * PERIOD), d);
            written++;
        end
        if (n == samples - 1) begin
            $fclose(file);
            $display("samples_written = %0d", written);
            $finish(0);
        end
    end

    initial begin
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("output=%s", path))
            $fatal(1, "nectar_model_run: needs +mode and +output");
        if (mode != "levels" && !$value$plusargs("samples=%d", samples))
            $fatal(1, "nectar_model_run: a record needs +samples");
        if (mode == "sine") begin
            if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("cycles=%f", cycles))
                $fatal(1, "nectar_model_run: a sine needs +amplitude and +cycles");
            void'($value$plusargs("phase=%f", phase));
        end else if (mode == "ramp") begin
            if (!$value$plusargs("start=%f", start) || !$value$plusargs("stop=%f", stop))
                $fatal(1, "nectar_model_run: a ramp needs +start and +stop");
        end else if (mode == "levels") begin
            file = $fopen(path, "w");
            if (file == 0)
                $fatal(1, {"nectar_model_run: cannot write ", path});
            $fdisplay(file, "# transition level_v, the model's static levels");
            #1;
            for (int k = 1; k < 64; k++)
                $fdisplay(file, "%0d %.9e", k, model.transition_level[k]);
            $fclose(file);
            $display("samples_written = 63");
            $finish(0);
        end else
            $fatal(1, {"nectar_model_run: unknown mode ", mode});
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, {"nectar_model_run: cannot write ", path});
        $fdisplay(file, "# sample input_v code, from nectar_model_run in mode %s", mode);

        // release power-down off the clock grid, as the converter may be
        #(3 * PERIOD + 377.0);
        pd = 1'b0;
    end

    // Watchdog by clock count
    initial begin
        #(PERIOD);
        repeat (samples + WARMUP + LATENCY + 20) @(posedge clk);
        $fatal(1, "nectar_model_run: the record did not finish");
    end

endmodule
