# ==============================================================================
# constraint.sdc        Encoder timing at 500 MHz
# ==============================================================================
set clk_period   2.0
set fine_coarse  [get_ports {fine[*] coarse[*]}]
set outputs      [get_ports {d[*] ovr}]

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]

# DCLK is CLK through one AND gate. -combinational keeps its latency off the
# path through the release register into the gate's other input.
create_generated_clock -name dclk -combinational -source [get_ports clk] \
    [get_ports dclk]

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Comparators switch 0.4 ns after CLK rises (0.3 to 0.5 ns kept), and the receiver's flop needs D 0.2 ns before and after DCLK rises (0.1 ns setup or hold, 0.1 ns skew).
set_input_delay  -clock clk  -max  0.5 $fine_coarse
set_input_delay  -clock clk  -min  0.3 $fine_coarse
set_output_delay -clock dclk -max  0.2 $outputs
set_output_delay -clock dclk -min -0.2 $outputs

# PD is asynchronous and only clears. Its release is synchronised inside, so
# the path only needs to settle within one period and takes no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
