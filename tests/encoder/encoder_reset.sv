// ==============================================================================
// encoder_reset.sv        Reset test of the NECTAR encoder in Icarus
// ==============================================================================
`timescale 1ps / 1ps

module encoder_reset;

    localparam int PERIOD_PS = 2000;

    logic        clk     = 1'b0;
    logic        clk_run = 1'b0;
    logic        pd      = 1'bx;
    logic [15:0] fine    = 'x;
    logic [5:0]  coarse  = 'x;
    logic [5:0]  d;
    logic        ovr;
    logic        dclk;

    nectar_encoder dut (.*);

    always #(PERIOD_PS / 2) if (clk_run) clk = ~clk;

    int unknown_outputs = 0;
    int high_outputs    = 0;

    task automatic look(bit expect_zero);
        logic [7:0] outputs;
        outputs = {d, ovr, dclk};
        for (int i = 0; i < 8; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
            if (expect_zero && outputs[i] === 1'b1)         high_outputs++;
        end
    endtask

    // Inputs stay unknown through power-down, as nothing may depend on them
    initial begin

        // Power-down, clock stopped
        #10 pd = 1'b1;
        #(3 * PERIOD_PS);
        look(1'b1);

        // Power-down, clock running
        clk_run = 1'b1;
        repeat (8) begin
            @(posedge clk) #100 look(1'b1);
            @(negedge clk) #100 look(1'b1);
        end

        // Release between clock edges with a defined code at the inputs
        #(PERIOD_PS / 3);
        fine   = 16'b0000_0000_0011_1111;
        coarse = 6'b000_011;
        #(PERIOD_PS / 5);
        pd = 1'b0;
        repeat (8) begin
            @(posedge clk) #100 look(1'b0);
            @(negedge clk) #100 look(1'b0);
        end

        $display("powerdown_high_outputs = %0d", high_outputs);
        $display("code_after_release = %0d", d);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
