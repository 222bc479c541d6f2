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
subcircuits ``fine_master``, ``fine_slave`` and ``fine_converter`` and joined
in ``fine_comparator``, all in circuits/fine_columns.spice. The master and
the converter are the array's own cells, sized for the drawn wiring. The
coarse comparators keep ``comparator_master`` and ``cml_converter``, and the
encoder clock keeps ``cml_converter``.

The master is a two-level CML latch with rppd loads of about 500 ohm, 2 um
wide for their matching (design note 49), and a tail of six units (300 uA),
for a latched swing of 0.15 V. The input pair
sits at collector level and the clock pair below it takes CKP and CKN
directly from the emitter followers of the clock buffer. It tracks while CKP
is low and latches on the rising edge of CKP - CKN. Each input device and
each device of the latch pair is four separate npn13G2 instances in
parallel, as the matching budget asks (design note 47). The
drawn outputs carry 76 to 87 fF of wiring each, and the low load keeps their
track time constant and the master's Miller load on its tap small enough for
the aperture row (design notes 28 and 38).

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
a diode-connected HV NMOS, and a second HV NMOS mirrors that current two to
one against an LV PMOS pull-up on VDDD, so the level follows the NMOS
threshold at every corner. The mirror and the output inverter are twice
those of ``cml_converter`` and the pull-up 1.8 times, for the 17 fF of wiring
on LEVEL and on HOLD (design note 36). A 10 uA bleed from NBIAS empties the diode while
the pair is steered away. An LV inverter drives FINE[p], so no thin-oxide
device sees VCCA. PD is a port of the cell but is not used inside. In
power-down NBIAS is at 0 V, every tail and the bleed stop, the mirror carries
only the diode's leakage, the pull-up holds the inverter input at VDDD and
FINE[p] sits low.

The drawn row is folded, so comparators 0 and 8 stand at its ends and every
averaging neighbour, the wrap from 15 to 0 included, lies at most two columns
away. One dummy comparator sits at each end of the row, drawn as a real slice
but unbiased, so that the edge comparators keep the surroundings of the
others. Its tail and bias gates sit on VSS in place of NBIAS and both its
inputs on VCCA, so it draws no current and loads no tap. Its slave takes its
own master on all three votes, and its output drives the same register load
as a real output. On VCCA the emitters of its input pair float just under the
bases, and at 2.75 V no npn13G2 of the dummy sees more than 1.1 V from
collector to emitter. Inputs on VSS would reverse-bias the input pair's
base-emitter junctions to 1.5 V, next to the model's limit of 1.6 V (design
note 33). The wire loads come from the extracted layout of section 6, so the
schematic carries no wire estimates.

The drawn leaf is ``fine_columns`` in circuits/fine_columns.spice, with one
clock port per column (CKP0 to CKP17, CKN0 to CKN17, columns 0 and 17 being
the dummies). ``fine_array``, which the converter instantiates, joins those
ports through the resistance of the drawn clock spine. The layout script
writes it into circuits/fine_array.spice, so it follows the drawing. The
block benches drive every column from the bench clock directly.

2. Ports
========

The cell ``fine_array`` has the following ports, in this order.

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
FINE0 to FINE15. ``fine_columns`` has the same ports with the eighteen CKP
and the eighteen CKN segments in place of CKP and CKN.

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
more from VCCA. The input bias flows only while the master tracks. The
dummies take none, so every tap carries one master input.

Short runs of the extracted columns, 20 ns each with the averaging bench's
clock and bias and the fold position held at 7.5 LSB, drew the VCCA currents
below. They used a bench of their own, run with ``signoff sim`` outside the
repository, which reads the mean over the last 10 ns.

=================================== ========= =========
Quantity                            typical   fast_hot
=================================== ========= =========
VCCA current, biased dummies (mA)   16.19     17.15
VCCA current, unbiased dummies (mA) 14.39     15.25
CPU minutes, biased dummies         1.35      1.29
CPU minutes, unbiased dummies       1.21      1.27
=================================== ========= =========

The unbiased dummies free 1.80 mA at typical, 0.90 mA for each dummy, which
is 4.5 mW at 2.5 V.

The array's masters have since gone from three to six units, which adds
1.6 mA at typical to the 16 real comparators (design notes 38 and 40). The
current table of doc/budgets.rst sums every change of current against the
power row.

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
and releases them when the transient starts. A 1 Tohm shunt on every node
lets that operating point converge at fast_passive_slow (design note 23). The
unbiased dummy slaves start with both outputs at VCCA, where they rest, and
the step is capped at 20 ps. The extracted npn13G2 keep the model's thermal
node, and without these two the bench stopped on the extraction at typical
and failed its operating point at fast_hot (design note 32).

The bench simulates the extracted columns. The table below lists its runs in
the CI run of commit 60cd106. The slave figure counts the
transitions of the cyclic code with the inverted wrap and gives the count
furthest from 1. The master figure counts the same on the latched master
outputs and shows that the offset does produce a bubble. The delay is the
later of a rising and a falling edge of FINE8 after the rising clock edge, on
a 0.5 LSB input with a two-to-one vote. An undecided read is an output
between 30 and 70 percent of VDDD when it is read.

============================ ========= ========= =========
Figure                       typical   slow_cold fast_hot
============================ ========= ========= =========
slave_transitions            1         1         1
master_transitions           3         3         3
undecided_reads              0         0         0
delay_ps                     943       1020      954
Minutes of the run           3.6       4.1       3.7
============================ ========= ========= =========

The two-to-one vote switched FINE8 at every corner, with the delays above,
which are about twice the 435 to 471 ps of the schematic's last CI run. When
the array was first extracted, one read at slow_cold fell inside the
undecided band with a delay of 1166 ps (design note 32). No read does now,
and the capture bench meets its margin at the three corners. An earlier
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

With the planted fault, slave 0 takes master 15 without the inversion, in the
schematic and in the layout script alike. On the schematic the patched bench
read 3 slave transitions at all three corners in the last CI run. On the
extraction it read 3 at typical, slow_cold and fast_hot and missed the
averaging row at each (``signoff sim`` on a patched copy, 4.6, 5.0 and
5.2 CPU minutes).

5. Hysteresis and offset benches
================================

Both benches read the masters, because a master's decision does not depend
on its neighbours while a slave follows the majority of three. Each master's
differential output is read 700 ps after its latch edge, where it has
regenerated to its full swing of 0.15 V and still holds, before the track half
starts 1 ns after the edge.

5.1 Hysteresis bench
--------------------

The hysteresis bench steps one group of masters at a time while their
neighbours stand where the converter holds them at a master's transition, so
that only the stepping master's own slave changes with it (design note 43).
Group g holds masters g, g + 5 and g + 10 for g = 0 to 4, and group 5
master 15 alone. In the first pass the two masters below a stepping master in
the ring stand one LSB high and the two above it one LSB low, as in the even
folds, and the second pass inverts every neighbour, as in the odd folds. The
signs carry the ring's sign change across masters 15 and 0, and one LSB is
taken as 10 mV, the taps' smallest slope, at fast_hot. Each input is fed as
half of its level on each side about VCCA - 0.3 V through 270 ohm, the source
resistance of the ring. Clock and output loads are those of the averaging
bench. The supplies ramp from zero in 2 ns and the run starts with uic,
because the operating point of the extracted columns failed at two of three
corners (design note 29). Forty diode-connected unit tails set the bias line
within the ramp.

Each group takes 16 clock periods. In the first the stepping masters stand
one LSB low, then their level steps up from -1.75 to +1.75 mV in 0.5 mV
steps, one step per period, and down again to -1.75 mV. The steps sit
0.25 mV off zero, because a master with no input at all regenerates from a
balance that the run's steps cannot follow at fast_hot. A switching level
lies halfway between the last level before a master's decision changes and
the first level after it. The figure is the largest difference between the
rising and the falling switching level over the sixteen masters and both
passes. The bench gives no figure unless every master is decided low one LSB
down and high at +1.75 mV and switches inside both windows of both passes,
so a missing master output gives none either.

The table below lists the runs of this bench in the CI run of commit 7e29f5b,
on the extracted columns, with the minutes of each ngspice run. Both
configurations read the same levels.

=================================== ========= ========= =========
Figure                              typical   slow_cold fast_hot
=================================== ========= ========= =========
hysteresis_mv                       0.5       0.5       1
Minutes, converter configuration    13.7      14.8      13.6
Minutes, array configuration        21.4      22.6      20.8
=================================== ========= ========= =========

At typical and slow_cold every master read 0 or 0.5 mV in both passes. At
fast_hot most masters switched half a step higher going down than going up,
and master 15 in the odd folds' pass at 0 mV going up and +1 mV going down.
The odd folds' pass put most switching levels up to a step lower than the
even folds', an offset that the neighbours' held slaves set. The steps
resolve 0.5 mV, so a figure of 1 means a difference from 0.5 to 1.5 mV. With
a common input to every comparator, as the bench drove them before, masters 0
and 15 read 1.5 mV at typical and fast_hot and the others 0.5 mV (design
note 41). The master and slave without the neutralising devices gave no
figure in the bench of that time at typical, because no comparator switched
inside the window. In a copy of it with a window of +-11.5 mV in 1 mV steps,
all sixteen switched at +6 mV going up and -6 mV going down, a hysteresis of
12 mV.

5.2 Offset run of the static bench
----------------------------------

The static bench takes the front end's DC sweep and adds each master's own
offset to its crossings. Its offset run drives every comparator from one ramp
through 270 ohm, from -20 to +20 mV in 2 mV steps, one step per clock period
from 6 ns, with the fine array on the clock buffer's outputs. Each master's
offset is the ramp level halfway between its last low and its first high
decision. A master read under 30 mV away from the step that crosses its
offset, one whose decisions do not cover the ramp, or a missing output stops
the bench. The bench writes the sixteen offsets into static_master_offsets.txt
in its run folder.

Master transition T_k is the crossing of comparator k mod 16 nearest k,
moved by that comparator's offset, for k from 0 to 64. Comparator 0's
crossings near 0 and 64 serve as T_0 and T_64. At transition k, slave k mod 16
votes with the masters of transitions k - 1, k and k + 1, so the converter's
transition k is the median of T_k-1, T_k and T_k+1. The median bounds a master whose own
offset passes a neighbour's transition, as the slave's vote does.

The table below lists the static bench's figures at typical in the CI run of
commit a0f6a9b, from the schematic front end and the extracted columns, as the
datasheet gives them in section 4.2. The run without mismatch judges the dnl
and inl rows, and the 30 seeds judge the dnl_mismatch row.

================================== ================ ====================
Figure                             no mismatch      30 seeds
================================== ================ ====================
dnl_lsb                            0.126            worst 0.672, seed 13
inl_lsb                            0.331            worst 2.168, seed 1
Sigma of the own offsets (mV)                       2.33
================================== ================ ====================

Every seed reads at most 0.7 LSB of DNL. Each of the 33 static runs of that CI
run took 2.1 to 2.8 minutes (NECTAR verification, section 2). Design note 34
compares the first drawn columns' figures in this reading with those of the
former reading, which took the slave outputs.

6. Layout
=========

``make layout`` draws the array with a klayout.db script from the kit's
PCells, wired by hand-placed shapes. Figure 1 shows metals, active and wells.

.. figure:: fine_array_layout.png

   Figure 1. Fine columns, comparator 0 at the left after the low dummy

6.1 Floor plan
--------------

Eighteen slices stand side by side at a pitch of 47.82 um, the low dummy, the
sixteen comparators and the high dummy. The row is folded, so column 1 + 2k
holds comparator k and column 2 + 2k comparator 15 - k, and comparators 0 and
8 stand at the ends. Every other slice is mirrored about its vertical axis,
so neighbouring slices face each other with a device column. The drawn cell
``fine_columns`` is 860.8 um wide and 371.1 um tall, and LVS gives an area of
319,771 um2, against 627.0 by 598.7 um and 375,398 um2 for the drawing of
one device column per slice.

Each slice stands in four sections with Metal4 rails between them. From the
bottom up they are the input pins, the bottom rails (VSS and VCCA), the
master, the averaging band, the votes, the clock spine, the slave latch and
loads, the converter and the top rails (VSS, VCCA, NBIAS, VDDD and PD). The
dummy slices are drawn as the others. Their NBIAS track takes Via3 to the
top VSS rail in place of the NBIAS rail, and their input tracks take Via3 to
the bottom VCCA rail.

6.2 Slice
---------

A slice is two columns of devices, each 6.7 um wide to hold an npn13G2, that
face one field of vertical Metal3 tracks between them. The right column is
drawn as the left one and placed mirrored. Every device pin runs on a
horizontal Metal2 stub to its net's track and meets it with a Via2, crossing
the other tracks without a via. A track reaches only from the lowest to the
highest stub of its net, so a net that stays inside one section has a track
no longer than that section. Nets that never meet in height share a slot,
and the script refuses a layout where two nets of one slot come closer than
0.5 um. Where a stub of the left column would come within 0.45 um of a stub
of the right column, the script raises the right column of that section in
steps of 0.25 um until none does, which raised it by 0.5 or 0.75 um. Tracks
are 0.3 um wide at a pitch of 0.7 um, VSS and VCCA 1 um.

The table below lists the groups of each section. Each group is a list of
device names in the script, one entry per instance, so that a group of more
instances is a longer list.

========== ======================================= =======================================
Section    Left column, bottom up                  Right column, bottom up
========== ======================================= =======================================
Master     half tail, then track clock device,     half tail, then hold clock device,
           inputs P N N P, four latch P, load P    inputs N P P N, four latch N, load N
Votes      P votes of the lower, own and upper     N votes of the lower, own and upper
           master, each neutralising device above  master, each neutralising device above
           its voting device                       its voting device
Slave      tail, then the three vote clock         latch pair and loads
           devices and the hold clock device
Converter  buffer pair, followers and loads, then  PMOS pair and mirror in an NWell on VCCA,
           the HV NMOS group with HOLD at its top  LV PMOS on VDDD, LV NMOS
========== ======================================= =======================================

The master's eight input devices stand in a common centroid across the two
columns, P N N P on the left and N P P N on the right, so that the left
column holds the right one's pattern with P and N exchanged. The votes
follow the same rule, P on the left and N on the right. The master tail is
drawn as two devices of three fingers, one per column, and the other
multiplied tails as fingers of one device, which LVS merges into the
schematic's multiplied devices. Every second vote device stands upside down,
so that a collector stub faces a collector stub and a base stub a base stub,
and no slave output stub runs beside a master output stub.

The field is symmetric about its middle slot, which holds the master's latch
emitter. Each pair of master outputs in the votes (own, lower and upper
master), the master inputs and the slave outputs stand mirrored about it,
with an empty slot beside each master output track. Tails, emitters, clocks
and supplies stand at the two ends, where every stub that reaches them
crosses both tracks of each pair. CKP and CKN stand at opposite ends, and
each column takes VSS from a track at its own end of the field, which
shields the middle from the ends. The converter's nets take the slots of the
middle above the slave, where no master net runs. The slave outputs, LEVEL
and OUT have an empty slot or a net of another section on both sides, and
HOLD stands three slots from LEVEL (design notes 28, 30 and 46).

Every group of devices sits in a ring of substrate ties 0.78 um wide, tied to
VSS at its bottom and top. The HV PMOS group has an n+ ring in its own NWell
on VCCA and the LV PMOS group one on VDDD. One ThickGateOx shape covers each
HV group with its ring.

6.3 Averaging nets and clock spine
----------------------------------

The MASTERP and MASTERN tracks of each slice and its LOWP, LOWN, UPP and UPN
tracks all reach the averaging band, where each array net runs on one Metal4
row and drops to its three tracks by Via3. With the folded row a master's net
spans at most five columns, so the rows repeat every five columns, and the
script asserts that no two nets meet on a row. The inversion of the wrap is
made by the row that a track drops to. Each averaging row has an empty row on
each side and a VSS row beyond, and each neighbour track reaches down only to
its own row. The clock spine sits above the voting devices, so no master
track crosses it.

CKP and CKN run as Metal4 spines 8 um wide, cut into one labelled segment per
column (CKP0 to CKP17, CKN0 to CKN17), so that the extraction keeps a node
per column. The layout script writes ``fine_array`` with a resistor ladder of
the same width between the segments, fed in the middle: 0.526 ohm per column
pitch at 88 mohm per square of Metal4, and 0.6 ohm for the fifteen Via3 of
each column. Fed from the middle, the script's Elmore estimate from the feed
to the ends is 1.41 ps at the 1.34 pF of CKP, against 27 ps for the first
spine of 1 um fed from one end. The capture bench prints the fall of the far
column through the ladder (section 6.5).

6.4 Ports
---------

The supplies, NBIAS, PD and the clock segments are labelled on their Metal4
rails. SP[p] and SN[p] are labelled on Metal3 at the foot of the input tracks
of comparator p, and FINE[p] at the head of its output track, in the folded
order along the edge. PD has a rail that joins nothing inside, as the
converter leaves it unused.

6.5 Checks and results
----------------------

The array's configuration matches ``fine_columns`` by LVS against its
schematic and simulates the hysteresis bench of section 5 on its extracted
netlist. The register load of the benches is drawn as its own cell beside the
array. The table below lists what the ``signoff run`` of the array's
configuration in the CI run of commit 7e29f5b gave. It ended SIGNOFF PASS.

=========================== =====================================================================
Check                       Result
=========================== =====================================================================
DRC, KLayout deck           no violation in fine_columns and fine_output_load
LVS                         1120 devices after merging and 89 ports match
Area                        341,340 um2
Wiring                      11,765 fF (fine_columns.wiring_fF)
Planted missing via         caught by LVS
Hysteresis                  0.5, 0.5 and 1 mV at typical, slow_cold, fast_hot (limit 1 mV)
Time                        DRC 20 s, extraction 25 s, LVS 25 s, hysteresis 20.8 to 22.6 min a run
=========================== =====================================================================

At typical and slow_cold every master switched within 0.5 mV in both passes
of the bench. At fast_hot most masters switched half a step higher going
down than going up, and master 15 in the odd folds' pass at 0 mV going up and
+1 mV going down, which makes the figure of 1 mV there. The same bench on
the slice before the latch split (design note 44) read 0.5 mV at each corner.

The table below gives the extracted wiring of the nets that set the array's
speed, each net's capacitance summed over every capacitor that touches it,
for the drawing of one device column per slice, for the two-column slice
before the latch split and for this drawing. All come from the extraction of
``signoff``, this drawing's from the CI run, and the spine figures sum the
eighteen segments of each clock.

============================= ============== ============== ==============
Net                           One column     Two columns    This drawing
============================= ============== ============== ==============
All wiring (fF)               11,916         10,958         11,765
Area (um2)                    375,398        319,771        341,340
Master outputs (fF)           54.0 to 68.7   58.2 to 69.6   75.9 to 86.8
Master track emitters (fF)    41.3           30.1           30.1
Master latch emitters (fF)    19.9           12.1           33.2
Slave outputs (fF)            45.8 and 47.4  46.4 and 44.1  46.4 and 44.1
Converter gates (fF)          33.1 and 32.0  17.3 and 19.0  17.3 and 19.0
LEVEL (fF)                    17.4           16.7           16.7
HOLD (fF)                     16.5           15.0           15.0
FINE outputs (fF)             10.5           11.1           11.1
CKP spine, 18 segments (fF)   842            871            907
CKN spine, 18 segments (fF)   772            694            725
============================= ============== ============== ==============

The two-column slice shortens the supply, emitter and converter tracks, but
each master output keeps its wiring. It reaches from the master through the
band to the votes of its own slice, down the vote tracks of the two
neighbouring slices and along a Metal4 row of up to four column pitches,
which the wider slice lengthens. The six added latch devices on each side
add 17 fF to each output. The two outputs of each master differ by at most
1.4 fF. The figures of master 8 stand for the emitters, the slave and the
converter. CKP and CKN carry 36 and 31 fF more than before the latch split,
which was not traced further.

The table below lists the wiring of the P and N outputs of each master in fF,
on the drawing of one column per slice (one), on the two-column slice before
the latch split (two) and on this drawing.

====== ====== ====== ====== ====== ====== ====== ======
Master Column P one  N one  P two  N two  P      N
====== ====== ====== ====== ====== ====== ====== ======
0      1      57.3   59.8   59.9   60.3   77.6   77.6
1      3      60.5   65.4   66.6   67.1   84.2   84.4
2      5      57.4   61.3   63.2   62.5   80.9   79.8
3      7      62.1   67.0   67.6   68.2   85.3   85.4
4      9      58.9   63.9   64.8   65.3   82.4   82.6
5      11     62.8   68.7   67.7   69.5   85.4   86.7
6      13     60.5   65.4   66.5   67.0   84.1   84.3
7      15     54.0   58.4   58.2   58.9   75.9   76.1
8      16     55.9   61.3   59.9   60.5   77.5   77.8
9      14     58.8   63.7   64.8   65.1   82.4   82.4
10     12     62.1   67.1   67.7   68.3   85.4   85.5
11     10     57.4   61.3   63.3   62.6   81.0   79.9
12     8      60.5   65.5   66.0   66.6   83.7   83.8
13     6      62.8   68.7   67.8   69.6   85.5   86.8
14     4      58.9   63.8   65.0   65.5   82.6   82.8
15     2      60.4   62.6   63.4   63.8   81.1   81.0
====== ====== ====== ====== ====== ====== ====== ======

The converter's configuration takes this drawing's extraction. The table
below lists the aperture and capture runs of the two-column slice before the
latch split with ``signoff sim``, one corner each, and in brackets the CI run
of the previous version on the drawing of one device column per slice. Both
are extracted. Design note 47 gives the runs of this drawing, and the README
those of the CI run.

====================== ================== ================== ================== ========
Figure                 typical            slow_cold          fast_hot           Limit
====================== ================== ================== ================== ========
aperture_error (LSB)   0.541 (0.637)      0.563 (0.674)      0.515 (0.613)      0.75
coarse_skew (ps)       30.7 (26.6)        28.1 (24.4)        37.0 (32.5)        100
capture_setup (ps)     303.3 (300)        251.0 (242)        290.2 (288)        200
capture_hold (ps)      1467.5 (1472)      1525.6 (1538)      1440.0 (1447)      200
spine_fall_ps          160.6 (161)        152.9 (154)        173.5 (173)
====================== ================== ================== ================== ========

Each aperture run took 2.0 to 2.7 minutes and each capture run 0.9 minutes
of ngspice.

7. Open items
=============

The slice is two columns of devices facing one track field, but each master
output carries 76 to 87 fF of wiring with the latch pair in four instances,
more than on the slice of one device column, and the master and converter
keep the sizes chosen for that wiring. The masters' own offsets leave the
dnl_mismatch row met with little margin over the 30 seeds, on the extracted
columns. It reads 0.672 LSB at the offset run's 2 mV step in the CI run of
commit a0f6a9b, and 0.696 LSB at 0.5 mV in a patched copy of the static bench
run outside CI (design note 53, datasheet section 4.2).
