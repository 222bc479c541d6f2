// ==============================================================================
// nectar_model_drive.svh        Input steps and clock for the model's benches
// ==============================================================================
// The including module holds vin, clk, PERIOD, STEP and input_at(t).

// Set the input a femtosecond before each model step, so that the step reads
// the exact value of its instant.
initial begin
    #(STEP - 0.001);
    forever begin
        vin = input_at($realtime + 0.001);
        #(STEP);
    end
end

// Rising edges at whole periods from the first
initial begin
    #(PERIOD / 2);
    forever #(PERIOD / 2) clk = ~clk;
end
