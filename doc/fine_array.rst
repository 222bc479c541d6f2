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
HV PMOS pair cannot steer its current fully on 0.125 V. Emitter followers take
the buffer output to the gates of the HV PMOS pair. One drain of the pair feeds
a 9.6 kohm rppd to VSS, and that level, 1.1 to 1.25 V high, drives an HV NMOS
against a weak LV PMOS pull-up on VDDD. An LV inverter drives FINE[p], so no
thin-oxide device sees VCCA. PD is a port of the cell but is not used inside.
In power-down NBIAS is at 0 V, every tail stops, the level falls to VSS, the
pull-up holds the inverter input at VDDD and FINE[p] sits low.

One dummy comparator sits at each end of the array. Its inputs are tied to
SP0, SN0 or SP15, SN15, its slave takes its own master on all three votes, and
its output drives the same register load as a real output. The wire loads
come from the extracted layout of section 6, so the schematic carries no wire
estimates.

2. Ports
========

The cell has the following ports, in this order.

=============== ========= =======================================================
Port            Direction Description
=============== ========= =======================================================
VCCA            supply    Analog supply, 2.25 to 2.75 V
VDDD            supply    Logic supply, 1.08 to 1.32 V
VSS             ground    Common ground
NBIAS           input     Gate line of the unit tails, 0 V in power-down
PD              input     VDDD CMOS, high is power-down
CKP, CKN        input     Comparator clock, CML from emitter followers
SP0 to SP15     input     Positive interpolator taps, VCCA - 0.3 V common mode
SN0 to SN15     input     Negative interpolator taps
FINE0 to FINE15 output    VDDD CMOS, high when SP[p] - SN[p] > 0
=============== ========= =======================================================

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

The table was taken with a master tail of two units and the first converter,
and has not been rerun since. The third unit adds 50 uA to each comparator and
raises the input bias by half, and the rebuilt converter draws about 100 uA
more from VCCA. The input bias flows only while the master tracks, and the
dummies double it on SP0, SN0, SP15 and SN15.

4. Averaging bench
==================

The averaging bench drives the array from a model of the interpolator. Each
tap is S_p = A (x - p) around its zero, with A = 25 mV per LSB, folded back
8 LSB away into a triangle of period 32 LSB, and is fed as half of S_p on
each side about VCCA - 0.3 V through 300 ohm. Master 0 is offset by 4 LSB
(100 mV) by a bench voltage source in series with its inputs. The clock runs
at 500 MHz from sources with 40 ps edges through 50 ohm, and each output
drives an LV inverter. The fold position steps up through 23 values from -4.5
to 17.5 LSB with the offset and back down without it, one clock period per
value, and the outputs are read 1.3 ns after the sampling edge while the
slaves hold, where the encoder captures them.

Every slave starts latched in the state of the first position. The bench
sets its outputs by ``.ic``, so the operating point is found with them held,
and releases them when the transient starts.

The table below lists the CI run of this version on the schematic, with the
one-period bench and the rebuilt converter. The slave figure counts the
transitions of the cyclic code with the inverted wrap and gives the count
furthest from 1. The master figure counts the same on the latched master
outputs and shows that the offset does produce a bubble. The delay is the
later of a rising and a falling edge of FINE8 after the rising clock edge, on
a 0.5 LSB input with a two-to-one vote.

============================ ========= ========= =========
Figure                       typical   slow_cold fast_hot
============================ ========= ========= =========
slave_transitions            1         1         1
master_transitions           3         3         3
delay_ps                     450       479       498
Minutes of the run in CI     6.1       4.0       3.9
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

With the planted fault, slave 0 takes master 15 without the inversion. In the
CI run the patched bench failed the averaging row at every corner, and by
``signoff sim`` at typical it read 3 slave transitions.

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

6. Layout
=========

``make layout`` draws the array with a klayout.db script from the kit's
PCells, wired by hand-placed shapes. Figure 1 shows metals, active and wells.

.. figure:: fine_array_layout.png

   Figure 1. Fine array, slice 0 at the left after the low dummy

6.1 Floor plan
--------------

Eighteen slices stand side by side at a pitch of 27.06 um, the low dummy,
comparators 0 to 15 and the high dummy. Every other slice is mirrored about
its vertical axis, so neighbours face each other with their track fields or
with their device columns. The array is 487.1 um wide and 577.0 um tall, and
LVS gives an area of 281,932 um2.

The table below lists the bands of every slice from the bottom up.

=============== ============ ==================================================
Band            Height (um)  Content
=============== ============ ==================================================
Input ties      0 to 2.2     Metal4 ties of the dummy inputs to SP0, SN0, SP15, SN15
Bottom rails    2.8 to 7.4   VSS and VCCA
Master          8.4 to 137   tail group, bipolar group with the loads
Averaging band  137 to 148   ten Metal4 rows
Clock spine     148 to 156   VSS, CKP, CKN and VSS
Slave           157 to 336   bipolar group with the loads, tail group
Converter       336 to 564   bipolar, HV NMOS, HV PMOS, LV PMOS and LV NMOS groups
Top rails       564 to 575   VSS, VCCA, NBIAS, VDDD and PD
=============== ============ ==================================================

6.2 Slice
---------

A slice is one column of devices, 6.7 um wide to hold an npn13G2, and a field
of vertical Metal3 tracks beside it, one track per net. Every device pin runs
on a horizontal Metal2 stub to its net's track and meets it with a Via2,
crossing the other tracks without a via. Eleven track slots serve the whole
slice (supplies, clocks, bias, master and slave outputs and FINE). Ten more
slots are shared by master, slave and converter nets that never meet in
height, and the script refuses a layout where two nets of one slot come
closer than 0.5 um. A quiet track or an empty slot lies beside every master
and slave output. Tracks are 0.3 um wide at a pitch of 0.7 um, VSS and VCCA
1 um.

The eight master input devices stand in one column in the order P N N P P N N
P, centred on its middle, between the clock pair below and the regeneration
pair and loads above. The slave puts its twelve voting and neutralising
devices next to the averaging band, each neutralising device beside its
voting device, which keeps the master outputs short. A tail of three units is
one HV NMOS of three 10 um fingers and the PMOS tail six 20 um fingers, which
LVS merges into the schematic's multiplied devices.

Every group of devices sits in a ring of substrate ties 0.78 um wide, tied
to VSS at its bottom and top. The HV PMOS group has an n+ ring in its own
NWell on VCCA and the LV PMOS group one on VDDD. One ThickGateOx shape covers
each HV group with its ring.

6.3 Averaging nets and clock spine
----------------------------------

The MASTERP and MASTERN tracks of each slice and its LOWP, LOWN, UPP and UPN
tracks all cross the averaging band, where each array net runs on one Metal4
row and drops to its three tracks by Via3. MASTER1 to MASTER14 share six rows
by their number modulo 3, since three neighbouring slices never overlap
within one set. MASTER0 and MASTER15 have rows of their own across the array.
The inversion of the wrap is made by the row that a track drops to, so slave
0 takes its LOWP from the MASTER15N row and slave 15 its UPP from the
MASTER0N row, with no crossing wires. Each dummy joins its own LOW, MASTER and
UP tracks on the MASTER0 rows beyond the ends of those rows.

CKP and CKN run as a 1 um Metal4 spine between the master and the slave of
every slice, shielded by a VSS rail on each side. The VSS, VCCA, NBIAS and
VDDD rails are 2 um of Metal4. Each track reaches only its own rails, so the
clock tracks end below the converter.

6.4 Ports
---------

The supplies, NBIAS, PD, CKP and CKN are labelled on their Metal4 rails at
the left edge. SP[p] and SN[p] are labelled on Metal3 at the foot of the input
tracks of comparator p, and FINE[p] at the head of its output track. PD has a
rail that joins nothing inside, as the converter leaves it unused.

6.5 Checks and results
----------------------

The array was checked with ``signoff run`` on its own configuration, which
matches it by LVS against the schematic of section 1 and simulates the
hysteresis bench of section 5 on its extracted netlist at the three corners
of the converter. The register load of the benches is drawn as its own
cell beside the array, so that every cell of the bench is extracted. The
table below lists what that run gave.

=========================== ===================================================
Check                       Result
=========================== ===================================================
DRC, KLayout deck           no violation in fine_array and fine_output_load
LVS                         994 devices and 55 ports match
Area                        281,932 um2
Wiring capacitance          11,959 fF in all
Planted missing via         caught by LVS
CPU time of DRC             75 s on one core, both cells
CPU time of LVS             40 s on one core, both cells
=========================== ===================================================

The extraction gives each averaging net 69 to 82 fF of wiring, against the 10
fF estimate that the schematic carried, and MASTER0 and MASTER15 118 to 150
fF with their rows across the array. Each slave output carries 46 to 49 fF,
CKP 1.18 pF and CKN 0.88 pF.

The table below lists the hysteresis of the extracted array.

=========================== ========= ========= =========
Figure                      typical   slow_cold fast_hot
=========================== ========= ========= =========
hysteresis_mv               4.5       5         3.5
CPU time of the run (s)     271       241       245
=========================== ========= ========= =========

Each CPU time includes the extraction of about 40 s that ``signoff sim``
makes before the run.

The extracted array misses the limit of 1 mV at every corner, where the
schematic gave less than 0.5 mV. Every comparator switches 1 to 2.5 mV late
in each direction. The extracted netlist gives each npn13G2 only its size, so
it self-heats, with a thermal time constant of about 4.9 ns, longer than a
clock period. Copies of the typical run narrowed the cause without removing
it. Moving every coupling capacitor to ground gave 2.5 mV, and moving only the
couplings between master and slave outputs to ground left 4.5 mV. On a
variant with a 1 um track pitch, adding selft=0 to every npn13G2 gave 3 mV.
Self-heating, the couplings of the master outputs to other nets and the
added load all take part, and none of them alone explains the figure.

7. Open items
=============

The extracted array misses the hysteresis limit (section 6.5). The
extracted netlist needs selft=0 on its npn13G2 instances, and the master
outputs need less wiring than the single device column of each slice gives.
The operating point of the hysteresis bench converges on the extracted array
only by true gmin stepping, and small changes of the netlist have made it
fail.

The converter delay of 558 ps at typical and 591 ps at slow_cold misses its
budget of 400 ps. The outputs are still valid at the falling edge where the
encoder reads them.

The array has not been run with mismatch, and the hysteresis has not been
run with a single slave changing state per master, as in the converter.
