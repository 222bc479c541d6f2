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

The master is a two-level CML latch with rppd loads of 3 kohm and a tail of
two units (100 uA). The input pair sits at collector level and the clock pair
below it takes CKP and CKN directly from the emitter followers of the clock
buffer. It tracks while CKP is low and latches on the rising edge of
CKP - CKN. Each input device is a single npn13G2 instance in this first cut.
The matching budget asks for four separate instances per device.

The slave has a tail of three units split into equal thirds by three clock
devices on CKP. Each third feeds a pair driven by master p - 1, p or p + 1,
so the slave output takes the majority of the three masters and one wrong
master is outvoted. Slave 0 takes master 15 inverted and slave 15 takes
master 0 inverted, which places the cyclic wrap between positions 15 and 0.
The slave is transparent while CKP is high and holds on its own latch pair
while CKP is low. Its held swing is 0.375 V, but a two-to-one vote leaves only
0.125 V.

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

The input bias flows only while the master tracks, and the dummies double it
on SP0, SN0, SP15 and SN15. In power-down at fast_hot one comparator draws
9 nA from VCCA and FINE stays low.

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

The table below lists what was run on the schematic. The slave figures count
the transitions of the cyclic code with the inverted wrap and give the count
furthest from 1. The master figure counts the same on the latched master
outputs and shows that the offset does produce a bubble. The delay is the
later of a rising and a falling edge of FINE8 after the rising clock edge, on
a 0.5 LSB input with a two-to-one vote.

============================ ========= ========= ============ =============
Figure                       typical   slow_cold fast_hot     fast_hot,
                                                              20 ps step
============================ ========= ========= ============ =============
slave_transitions            1         1         not measured 1
slave_transitions_clean      1         1         not measured 1
master_transitions           3         3         not measured 3
undecided_reads              0         0         not measured 0
delay_ps                     766       848       not measured 790
============================ ========= ========= ============ =============

At fast_hot the bench stops at about 0.7 ns with a timestep too small in the
input device of master 0, which then holds a 12.5 mV input. The same deck
with a maximum step of 20 ps instead of 50 ps ran through at fast_hot and gave
the last column. That copy is not the committed bench.

With the planted fault, slave 0 takes master 15 without the inversion. It was
applied to a copy and run at typical, where slave_transitions became 3 and
the other figures were unchanged.

One averaging run simulates 184 ns and took 7 minutes at typical on one core
while another run shared the machine.

5. Open items
=============

The converter delay of 766 ps at typical and 848 ps at slow_cold misses its
budget of 400 ps. Most of it lies in the chain of slave, buffer and level
shift, each with a time constant near 70 ps, and in the 50 to 100 uA that
charge the mirror and latch nodes. The outputs are still valid at the falling
edge where the encoder reads them.

The bench does not complete at fast_hot with its 50 ps maximum step. A 20 ps
step completes it, but that run took between 16 and 23 minutes on the shared
machine, against 7 minutes for the 50 ps bench at typical.

The master input devices are single instances, and the array has not been run
with mismatch.
