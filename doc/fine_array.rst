.. ==============================================================================
.. fine_array.rst        Fine comparator array design and bench results
.. ==============================================================================

==========
Fine Array
==========

1. Design
=========

The fine array latches the sixteen interpolated signals SP[p] - SN[p] into the
cyclic thermometer code of the position inside a fold. Each comparator is a
master latch, an averaging slave and a CML-to-CMOS converter, kept as the
subcircuits ``comparator_master`` (its own leaf cell, shared with the coarse
comparators), ``fine_slave`` and ``cml_converter`` (its own leaf cell, shared
with the coarse comparators and the encoder clock) and joined
in ``fine_comparator``.

The master is a two-level CML latch with rppd loads of 2 kohm and a tail of
three units (150 uA). The input pair sits at collector level and the clock
pair below it takes CKP and CKN directly from the emitter followers of the
clock buffer. It tracks while CKP is low and latches on the rising edge of
CKP - CKN. Each input device is four separate npn13G2 instances in parallel,
as the matching budget asks. The four-way inputs and the neutralising devices
of the slaves load the master outputs, and the lower load resistance keeps
the track time constant at 103 ps, against 113 ps for the single-instance
master with 3 kohm loads.

The slave has a tail of three units split into equal thirds by three clock
devices on CKP. Each third feeds a pair driven by master p - 1, p or p + 1,
so the slave output takes the majority of the three masters and one wrong
master is outvoted. Slave 0 takes master 15 inverted and slave 15 takes
master 0 inverted, which places the cyclic wrap between positions 15 and 0.
The slave is transparent while CKP is high and holds on its own latch pair
while CKP is low. Its held swing is 0.375 V, but a two-to-one vote leaves only
0.125 V.

When the slaves turn transparent on the rising edge, their held outputs
collapse toward zero before the new vote builds up. Without compensation the
collector-base capacitance of each voting device carries that swing back into
the master outputs with the sign of the old decision, just as the master
starts to regenerate. This moved the switching level of every comparator
about 6 mV toward its old decision, 12 mV between the two directions. An
off npn13G2 beside each voting device cancels the charge. Its base and
emitter sit on the same master output and its collector on the opposite slave
output, so its collector-base capacitance couples the swing back with the
opposite sign.

The converter restores full swing with an npn buffer of 0.4 V, because the
HV PMOS pair cannot steer its current fully on 0.125 V. Emitter followers and
a 1.5 kohm rppd drop shift the buffer output down to the gates of the HV PMOS
pair. The pair steers 100 uA into two ground-referenced HV NMOS mirrors of
ratio 1:2, whose outputs pull down one side of a cross-coupled LV PMOS pair on
VDDD. A NOR of that node and PD drives FINE[p], so no thin-oxide device sees
VCCA and the output is low while PD is high. An LV NMOS clamps the latch node
in power-down, so no gate input floats.

One dummy comparator sits at each end of the array. Its inputs are tied to
SP0, SN0 or SP15, SN15, its slave takes its own master on all three votes, and
its output drives the same register load as a real output. Every averaging
net carries a 10 fF wire estimate.

2. Ports
========

The cell has the following ports, in this order.

============== ========= ====================================================
Port           Direction Description
============== ========= ====================================================
VCCA           supply    Analog supply, 2.25 to 2.75 V
VDDD           supply    Logic supply, 1.08 to 1.32 V
VSS            ground    Common ground
NBIAS          input     Gate line of the unit tails, 0 V in power-down
PD             input     VDDD CMOS, high is power-down
CKP, CKN       input     Comparator clock, CML from emitter followers
SP0 to SP15    input     Positive interpolator taps, VCCA - 0.3 V common mode
SN0 to SN15    input     Negative interpolator taps
FINE0 to FINE15 output   VDDD CMOS, high when SP[p] - SN[p] > 0
============== ========= ====================================================

SP and SN alternate in the port list (SP0 SN0 SP1 SN1 and so on), followed by
FINE0 to FINE15.

3. Levels and current
=====================

The operating points below come from one comparator of the schematic at each
corner, with the clock held high and the neighbouring masters at fixed CML
levels.

==================================== ========= ========= =========
Quantity                             typical   slow_cold fast_hot
==================================== ========= ========= =========
Master clock-pair emitters (V)       0.86      0.54      1.22
Slave clock-pair emitters (V)        0.88      0.56      1.24
PMOS tail drain-source (V)           0.26      0.25      0.26
VCCA current per comparator (mA)     0.74      0.68      0.80
Input bias, tracking, high side (nA) 125       107       122
==================================== ========= ========= =========

The table was taken with a master tail of two units and has not been rerun
since. The third unit adds 50 uA to each comparator and raises the input bias
by half. The input bias flows only while the master tracks, and the dummies
double it on SP0, SN0, SP15 and SN15. In power-down at fast_hot one
comparator draws 9 nA from VCCA and FINE stays low.

4. Averaging bench
==================

The averaging bench drives the array from a model of the interpolator. Each
tap is S_p = A (x - p) around its zero, with A = 25 mV per LSB, folded back
8 LSB away into a triangle of period 32 LSB, and is fed as half of S_p on
each side about VCCA - 0.3 V through 300 ohm. Master 0 is offset by 4 LSB
(100 mV) by a bench voltage source in series with its inputs. The clock runs
at 500 MHz from sources with 40 ps edges through 50 ohm, and each output
drives an LV inverter and a 10 fF wire estimate. The fold position steps up
through 23 values from -4.5 to 17.5 LSB with the offset and back down without
it, two clock periods per value, and the outputs are read 0.1 ns before the
falling clock edge.

Every slave starts latched in the state of the first position. The bench
sets its outputs by ``.ic``, so the operating point is found with them held,
and releases them when the transient starts.

The table below lists what was run on the schematic with ``signoff sim`` at
each corner, with the converter of this version. The slave figures count the
transitions of the cyclic code with the inverted wrap and give the count
furthest from 1. The master figure counts the same on the latched master
outputs and shows that the offset does produce a bubble. The delay is the
later of a rising and a falling edge of FINE8 after the rising clock edge, on
a 0.5 LSB input with a two-to-one vote.

============================ ========= ========= =========
Figure                       typical   slow_cold fast_hot
============================ ========= ========= =========
slave_transitions            1         1         1
slave_transitions_clean      1         1         1
master_transitions           3         3         3
undecided_reads              0         0         0
delay_ps                     558       591       564
CPU time of the run (s)      430       402       333
============================ ========= ========= =========

The two-to-one vote switched FINE8 at every corner, with the delays above. A
6 ns run of the hysteresis deck read the held swing of slave 8 at the end of a
hold period as 373 mV at typical, 368 mV at slow_cold and 371 mV at fast_hot.

At fast_hot the bench used to stop with a timestep too small in the input
device of master 0. The slaves hold while the operating point is found, with
their voting pairs off, so in the committed circuit each hold latch settled on
its balanced and unstable equilibrium, with 66 uV between the outputs of
slave 0. With the sparse solver the transient then grew an error that changed
sign at every 50 ps step and doubled each time, from 0.1 nV at 64 ps to
0.3 mV on the master 0 outputs at 0.71 ns, where the step collapsed. With KLU
the operating point itself failed on a singular matrix. The held start
removes the balanced latches, and the bench now runs through at fast_hot with
its 50 ps step.

With the planted fault, slave 0 takes master 15 without the inversion. It was
applied to a copy of this version and run at typical, where slave_transitions
became 3.

5. Hysteresis bench
===================

The hysteresis bench drives every comparator with the same input, which sets
each master against three slaves that change state together. Their kicks add,
so the bench bounds the converter, where only one of the three slaves of a
master changes state at its transition. The input is fed as half of the
level on each side about VCCA - 0.3 V through 270 ohm, the source resistance
of the ring. Clock, bias and output loads are those of the averaging bench.
The level steps up from -130 mV through a window from -2.75 to +2.75 mV in
0.5 mV steps, one step per clock period, then jumps to +130 mV and steps down
through the same window. The steps sit 0.25 mV off zero, because a master
with no input at all regenerates from a balance that the 50 ps step cannot
follow at fast_hot. Each output is read on the falling clock edge, and a
switching level lies halfway between the last level before the output
changes and the first level after it. The figure is the largest difference
between the rising and the falling switching level over the sixteen
comparators. A comparator that does not switch inside a window gives no
figure.

The table below lists what was run on the schematic with ``signoff sim``.

=========================== ========= ========= =========
Figure                      typical   slow_cold fast_hot
=========================== ========= ========= =========
hysteresis_mv               0         0         0
CPU time of the run (s)     127       113       101
=========================== ========= ========= =========

Every comparator switched between -0.25 and +0.25 mV in both directions. The
steps resolve 0.5 mV, so a figure of 0 means a hysteresis below 0.5 mV. The
master and slave without the neutralising devices gave no figure in this
bench at typical, because no comparator switched inside the window. In a copy
of the bench with a window of +-11.5 mV in 1 mV steps, all sixteen switched at
+6 mV going up and -6 mV going down, a hysteresis of 12 mV.

6. Open items
=============

The converter delay of 558 ps at typical and 591 ps at slow_cold misses its
budget of 400 ps. The outputs are still valid at the falling edge where the
encoder reads them.

The array has not been run with mismatch, and the hysteresis has not been
run with a single slave changing state per master, as in the converter.
