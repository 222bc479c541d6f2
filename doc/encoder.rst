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

1.5 Bench around the model
--------------------------

The bench ``model_bench`` drives the encoder from the real-number model of the
converter, which hands its fine and coarse comparator outputs to this encoder
as the converter does. The model reads the parameters of the typical corner
that the model bench wrote, kept in ``tests/cases/model_parameters_typical.txt``.
The input is a differential voltage set before every 15.625 ps model step, the
clock runs at 500 MHz and PD is released between clock edges. Each group
settles for eight unchecked cycles before its samples are checked.

Every sample is checked at the DCLK rise three cycles after its edge. D must
equal the number of the model's own 63 transition levels below the input, and
OVR must be set where the input lies below the lower or above the upper range
level. The levels hold the model's comparator offsets. The reference reads the
input at the edge less the post-amplifier's time constant, because the model
delays its fine path by that lag and its coarse path by the same time. An
unknown output after PD release, or a sample that never reaches DCLK, counts
as a failure.

Around each level the code may differ by one, and OVR may take either value
around a range level, inside a guard band sized from the model's own
parameters. The model reads level k from its median master, sampled at the
edge less that transition's aperture skew in the input's direction, through a
first-order lag that delays a slow crossing by the time constant and a step by
ln 2 of it. The band therefore covers the input's crossings between the
reference instant and the instants that the skew and the lag give, widened by
the master's hysteresis referred to the input and by 0.003 LSB for the linear
interpolation of the model's history. On a slow ramp it shrinks to about 0.06
LSB, and on the fast sine it reaches about one LSB where the slope and the
skew are largest. Outside the band the code must be exact.

The groups and their results follow. They come from a run of ``bash
scripts/encoder_bench.sh`` outside CI with the typical parameters above,
which took 82 s of one core for both parts. The CI run of commit 60cd106
read 0 failures for both parts as well.

========================= ========================================== ======= ======= ========= ========
Group                     Input                                      Vectors In band Widest    Failures
                                                                                     band
========================= ========================================== ======= ======= ========= ========
ramp up over +-1.25 FS    -0.5 V to +0.5 V over 4000 samples         4000    174     0.064 LSB 0
ramp down over +-1.25 FS  +0.5 V to -0.5 V over 4000 samples         4000    174     0.064 LSB 0
clipped sine, 1.25 FS     0.5 V peak, 61 cycles in 1024 samples      1024    74      0.219 LSB 0
sine 242.7 MHz, FS        0.4 V peak, 497 cycles in 1024 samples     1024    431     1.099 LSB 0
========================= ========================================== ======= ======= ========= ========

The figure ``encoder_bench.failures`` is now the sum of the digital bench of
section 1.4 and this bench, and the script prints each part as
``digital_failures`` and ``model_failures``. With the planted fault
encoder_xor_wrap applied to a copy of the tree, the same script reported 5220
digital failures and 7841 model failures, 13061 in all. The results in the
table of section 1.4 come from runs made before this bench was added and hold
the digital bench alone. This bench has been run with the typical parameters
only.
