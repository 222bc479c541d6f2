.. ==============================================================================
.. encoder.rst        Encoder datasheet section
.. ==============================================================================

1. Encoder
==========

1.1 Design
----------

The encoder turns the sixteen fine comparator outputs and the six coarse
comparator outputs into a 6-bit offset binary code with an over-range flag. It
is synthesisable SystemVerilog (module ``nectar_encoder``) for the sg13g2
standard cells.

The fine outputs form a cyclic thermometer code whose twist lies between
positions 15 and 0. Each fine bit is first replaced by the majority of itself
and its two ring neighbours, the ring closing through the inverted far bit, so
an isolated wrong comparator is voted out. XOR gates then mark the transition,
with the inverted bit 15 at the wrap, and OR trees encode its place as the
position inside the fold. The fine bit at that place gives the fold parity.

With n of the four fold-centre comparators high, the fold is whichever of
n - 1 and n has the fine parity. A fold-centre comparator is therefore read
only 8 LSB away from a change of parity, and its threshold may be off by up
to 8 LSB. The code is 16 times the fold plus the position, saturated to 0 and
63. The range comparators take priority over everything else: with the lower
one low the code is 0, with the upper one high it is 63, and OVR is set in
both cases.

1.2 Timing and reset
--------------------

Every register is clocked on the falling edge of CLK, half a period after the
comparator outputs change. The first rank captures the comparator outputs, the
second holds the decoded position, parity and fold choices, and the third
holds D and OVR. DCLK is CLK gated by the reset state, so D changes half a
period before each DCLK rise and stays until half a period after it. The code
of the input sampled at a rising edge of CLK stands at the third DCLK rise that
follows, a latency of three clock cycles.

PD clears every register asynchronously and holds DCLK low. Release passes
through two flip-flops clocked on the falling edge, so the pipeline leaves
reset at the second falling edge after PD falls and DCLK starts at the next
rising edge. D reads 0 until the first captured sample reaches the output.

1.3 Ports
---------

The encoder has the following ports. All levels are VDDD CMOS.

=========== ========= =====================================================
Port        Direction Description
=========== ========= =====================================================
CLK         input     Encoder clock, falling edge active
PD          input     Power-down, high is off, asynchronous to CLK
FINE[15:0]  input     Fine comparators, cyclic thermometer code
COARSE[0]   input     Range comparator at transition 0
COARSE[4:1] input     Fold-centre comparators at transitions 8, 24, 40, 56
COARSE[5]   input     Range comparator at transition 64
D[5:0]      output    Offset binary code, 0 at -FS
OVR         output    Input beyond either range comparator
DCLK        output    Data clock, D is stable at its rising edge
=========== ========= =====================================================

1.4 Verification
----------------

The results below come from RTL simulation in Icarus Verilog 13 and from
ngspice 45 with the compiled RTL co-simulated through d_cosim, at the typical
corner as run by ``signoff sim``. Yosys 0.69 reads the RTL with both
``read_slang`` and ``read_verilog -sv``. Its generic synthesis gives 198 cells,
and a trial mapping onto the slow library (1.08 V, 125 C) with OpenSTA and
ideal clocks, no wires and no derate gave a worst register-to-register setup
slack of 0.44 ns at 500 MHz. That trial is not the sign-off flow, whose
results are in the encoder flow notes. The RTL's time unit is 100 ps, which
keeps the co-simulation shim from reporting time reversal when ngspice backs
up a rejected step. With it, encoder_bench, encoder_reset and encoder_cosim
were run again and gave the results below, except that encoder_cosim read a
latency of 3.06 cycles.

=================== ============================================================ ==========
Test                What it applies                                              Result
=================== ============================================================ ==========
encoder_bench       Every code at three levels, a ramp over +-1.25 FS, a clipped 0 failures
                    sine, arbitrary fine and centre bits over range, one wrong   in 6622
                    fine bit in every position of every code, wrong bits at the  vectors
                    wrap, each coarse threshold moved by +-4 LSB, a second
                    power-down
encoder_reset       PD high with the clock stopped and running, inputs unknown,  0 unknown
                    then release between clock edges                             outputs
encoder_cosim       Ten samples through adc_bridge, d_cosim and dac_bridge, code 0 failures,
                    read 300 ps before and after each DCLK rise                  latency 3.04
                                                                                 cycles
encoder_xor_wrap    Planted fault: XOR wrap without the inversion                5220
                                                                                 failures
=================== ============================================================ ==========

A wrong fine bit beside the transition moves the code by one LSB, which the
bench allows there. Two adjacent wrong fine bits are not voted out and can give
a wrong fold, and no test covers them.
