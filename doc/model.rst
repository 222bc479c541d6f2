.. ==============================================================================
.. model.rst        Real-number model of the converter
.. ==============================================================================

1. Real-number model
====================

1.1 Signal chain
----------------

The model, module ``nectar_model`` in model/nectar_model.sv, is SystemVerilog
with real numbers. It runs in Icarus. Its input is the differential input
voltage, and the project's own encoder, rtl/nectar_encoder.sv, turns its
comparator decisions into D, OVR and DCLK. Every constant of the chain comes
from a block simulation at the corner in hand, which the model bench writes
into a parameter file (section 1.3).

Each coupled differential pair i of folding block j draws a tanh of the input
against its ladder level, and the six pairs with the centring current set the
folding node.

.. math::

   v_{f,j}(v) = B + A \sum_{i=0}^{5} s_i \tanh\frac{v - \theta_{j,i}}{V_c},
   \qquad s = (-1, +1, -1, +1, -1, +1)

The post-amplifier turns the folding node into a differential Norton current,
which passes a first-order pole in steps of 15.625 ps.

.. math::

   i_j = I_p \tanh\frac{v_{f,j} - V_o}{V_p}, \qquad
   y_j[n] = y_j[n-1] + \left(1 - e^{-\Delta t/\tau}\right)\left(i_j[n] - y_j[n-1]\right)

The ring is solved once by nodal analysis, with 32 equal segments and the
post-amplifier's load on each driven node. Signal p is then a fixed weighted
sum of the four filtered currents.

.. math::

   S_p = \sum_{j=0}^{3} W_{p,j}\, y_j

Master p latches at the rising clock edge on its signal taken at the edge
less the aperture skew of its nearest transition in the input's direction,
interpolated between steps. It compares that signal with its offset, moved
by half its hysteresis away from its last decision. Slave p is the majority
of masters p - 1, p and p + 1, the ring closing through the inverted far
master. The six coarse comparators read the input at the edge less the
post-amplifier's time constant and their own skew, against their ladder
levels. Fine and coarse outputs reach the encoder 500 ps after the edge,
halfway to its capture edge.

The model also gives its own static transition levels, ``transition_level``,
found by bisection of the static chain with each master approached from
below. The encoder's bench around the model takes them as its quantizer.

1.2 What the model leaves out
-----------------------------

The model has no noise term, so its ENOB holds quantization, static error and
aperture skew only. It does not model power-down or wake-up. The coarse
comparators carry no offset. The ladder levels come from a ladder loaded by
one folding block, and the masters' base currents do not load the ring. Each
hysteresis is the difference of a master's switching levels from below and
from above, each read to the 2 mV step of the offset run, so a hysteresis
under that step reads as the step's quantization.

1.3 Parameters and where they come from
---------------------------------------

The model bench (scripts/model_bench.py, bench ``model``) simulates the
blocks below at the corner that signoff hands it and writes the parameters
into model_parameters.txt in its run folder. Nothing is shared with another
bench. The table gives each parameter and its block simulation.

====================== ===================================================== ==========================
Parameter              Block simulation                                      Fit or reading
====================== ===================================================== ==========================
theta, coarse levels   Ladder from the bench references, DC sweep            Tap differences, averaged
A, V_c, B              Folding block 0, input through 25 ohm, DC sweep       Least squares on a grid of V_c
I_p, V_p, V_o          Same sweep, outputs held at VCCA - 0.3 V              Least squares on the fitted v_f
tau                    Same block, AC at the crossing of its second CDP      -3 dB frequency
Load                   Same block, held output moved by 10 mV either side    Slope of its current
Segment                Interpolator ring alone, 1 mA across two driven nodes Eight segments in parallel pairs
Offset, hysteresis     Fine array with clock buffer, ramp up then down       Mean and difference of levels
Skews                  Aperture bench's deck, 242 MHz sine                   Delay less the median
====================== ===================================================== ==========================

1.4 Bench and figures
---------------------

The bench runs the model on a sine of 1987 cycles in 4096 samples at
500 MS/s (242.55 MHz) at 0.4 V amplitude, and takes SINAD from the
three-parameter fit of scripts/nectar_measure.py, and ENOB from it. It runs
the model on a ramp of 0.02 LSB a sample for its 63 transition levels, and
the static bench's DC sweep and the rising offsets of the same run for the
schematic's. ``transition_error_lsb`` is the largest difference. The bench
also runs the model on the 64 sampling instants of the whole converter's sine
bench and prints that record's SINAD, as a check of the model's dynamic
error against the transistors.

The bench took 7.0, 8.1 and 7.1 minutes at typical, slow_cold and fast_hot
in the CI run of commit 60cd106. Most of it is the offset run of 87 ns and
the aperture deck, and the four model runs in Icarus take about 1.5 minutes.

1.5 Results
-----------

The table below gives the model's rows and the figures that the bench prints
beside them, from the CI run of commit 60cd106, with the fine columns
extracted for the offset run and the aperture deck, and the front end a
schematic. The CI run of commit a0f6a9b read the same figures.

=========================================== ========== ========== ========== ==========
Figure                                      typical    slow_cold  fast_hot   Limit
=========================================== ========== ========== ========== ==========
ENOB, 1987 cycles in 4096 samples (bit)     5.431      5.458      5.387      at least 5.3
SINAD, same record (dB)                     34.455     34.615     34.188
Transition error against schematic (LSB)    0.019      0.028      0.025      at most 0.3
Ramp error through the encoder (LSB)        0.050      0.033      0.131
SINAD at the sine bench's 64 instants (dB)  36.246     36.042     35.427
Model DNL, static levels (LSB)              0.179      0.132      0.352
Model INL, static levels (LSB)              0.427      0.323      0.641
V_c (mV)                                    110.6      87.0       147.6
tau (ps)                                    28.5       26.4       32.5
Post-amplifier load (ohm)                   328.4      296.4      370.1
Ring segment (ohm)                          44.8       48.7       41.1
Largest hysteresis (mV)                     0.54       0.04       1.04
=========================================== ========== ========== ========== ==========

The whole converter's sine bench reads 36.24, 36.24 and 35.51 dB of SINAD on
its 64 samples at the three corners (CI run of commit 60cd106, extracted
columns), and the model on the same 64 instants reads 36.25, 36.04 and
35.43 dB. The model's 4096 samples read about 1.8 dB less than its 64, so
the 64 instants of the sine bench happen to miss part of the aperture skews'
error, which a longer record meets. A copy of the typical parameter file
with every skew set to zero, run by hand through the same harness, read
35.59 dB on the 4096 samples, so the skews cost about 1.1 dB there.

The planted fault ``folder_tap`` (tests/faults/folder_tap.patch) moves one
threshold of folding block 1 by one LSB in the schematic and not in the
model's folding plan, and the agreement then read 0.841 LSB at typical in the
same CI run, which caught it.
