.. ==============================================================================
.. design_notes.rst        Design failures met while building, with fixes
.. ==============================================================================

NECTAR design notes
===================

Each note below is a failure that a simulation showed while the converter was
built, with its cause and its fix. Figures come from the schematic at the
typical corner unless a note says otherwise.

1. Folder centring current
--------------------------

The first folder drew its centring current of 0.6 mA from the FN node through a
plain HV NMOS. Every crossing of the front-end DC sweep moved by about 2 LSB in
alternate folds. The sink sat at 2.3 V of Vds while the CDP tails sit near
1.2 V, and the output conductance of the short unit raised its current by about
15 percent. The centring current now flows through two always-on npn13G2 from
the cascode bias, each with a tail equal to a CDP tail, so its tail level and
collector current match a saturated CDP.

2. CDP tail output conductance
------------------------------

With the short unit (w = 10 um, l = 0.5 um) in the CDP tails, the transitions
were compressed by about 1.5 percent of full scale and the end-point INL read
0.47 LSB. A CDP tail node follows the higher of its two bases, so it moves by
0.4 V across the input range, and the short unit changes its current by 17
percent per volt. The CDP tails now use a unit of twice the length at the same
W/L (w = 20 um, l = 1 um), which halves the output conductance at the same gate
voltage.

3. Whole-converter operating point
----------------------------------

The first whole-converter run stopped in the operating point. Gmin stepping,
source stepping and the transient operating point all failed, with every node
at NaN. Every whole-converter deck now starts from zero with uic and ramps the
supplies, the reference, the clock and the input together in 5 ns, which is
also how the macro powers up. The bias reference starts from its own start-up
circuit. The codes are right from about 20 ns at typical (sine run of this
version), so the sine records begin at 36 ns and the ramp at 30 ns.

4. Bias reference settling
--------------------------

The bias reference settles within the 50 ns limit at every corner and at both
temperature extremes, but not within the 30 ns budget at slow_cold and at
typical 125 C (up to 44.7 ns at slow_cold, 125 C). The wake boost mirror is
ratioed by its count against short-channel output conductance, so at 2.25 V
the boost ends about 5 percent low and the 12-unit bias master takes about
15 ns to correct it. The limit is met, so the budget miss stays open until the
boost mirror is given longer channels.

5. Co-simulation time reversal
------------------------------

The first wake run was voided by the message "time reversal in Icarus Shim
VPI". When ngspice rejects a time step it backs up, but the co-simulation shim
cannot move Icarus back, and it reports an error once the step backs up by
more than one Verilog time unit. The encoder's time unit was 1 ps. It is now
100 ps, longer than the largest time step of any converter deck (50 ps). The
encoder has no delays of its own, so its function is unchanged, and the
encoder bench and the co-simulation bench were rerun and pass.

6. Reference core in power-down
-------------------------------

The vce bench at 2.75 V found 1.345 V at most while the converter runs, but
2.75 V across the eight npn13G2 of the reference core in power-down. The
power-down switches held the mirror gate at VCCA and the core bases at VSS,
so the collectors of the eight-fold device sat at VCCA through the 8 kohm
drop. A PMOS switch now opens the drop in power-down and an NMOS holds the
collectors at VSS, which leaves no DC path from VCCA. The start-up settles in
33 ns at -40 C and 35 ns at 125 C at the typical corner after the change.

7. Comparator hysteresis
------------------------

The offset bench of the static row found the same offset of +5.3 mV on every
fine comparator with a rising ramp, read on the falling edge of the encoder
clock where the encoder captures. With the ramp reversed the comparators
switched at -6.7 mV, so the comparator chain had about 6 mV of hysteresis and
no offset of that size. In a folding converter such a shift moves the
transitions of even and odd folds in opposite directions, and the static bench
read a DNL of 1.1 LSB and an INL of 1.0 LSB at the typical corner.

The master's differential output at the end of track followed the input
linearly through zero, but within 75 ps of the rising clock edge it dropped by
about 25 mV every cycle. The three slaves it drives turn transparent on that
edge, their held outputs collapse from 0.36 V toward zero, and the
collector-base capacitance of their voting devices couples that swing back
into the master outputs with the sign of the old decision. The master then
regenerated to its old state until its end-of-track output exceeded about
30 mV. The hysteresis bench, which steps one input to all sixteen comparators
up and then down in 0.5 mV steps, read 6 mV in each direction at typical on
that circuit. An off npn13G2 now sits beside each voting device, with base
and emitter on the same master output and collector on the opposite slave
output, so its collector-base capacitance couples the swing back with the
opposite sign. The hysteresis bench then reads 0 mV at typical, slow_cold and
fast_hot (schematic, ``signoff sim``, 0.5 mV resolution).

The neutralising devices and the four-way master inputs raised the master's
track time constant from 113 ps to 155 ps at typical (AC analysis of the array
with the clock held in track). The master now runs 150 uA into 2 kohm instead
of 100 uA into 3 kohm, which keeps the swing at 0.3 V and brings the time
constant to 103 ps at typical, 121 ps at slow_cold and 88 ps at fast_hot, for
about 3 mW more over the 24 masters.

8. Encoder clock at the slow corner
-----------------------------------

At slow_cold the function and wake benches read no DCLK edge, and the static
offset bench found the encoder clock swinging to 0.74 V of the 1.08 V logic
supply. The encoder clock is converted by the comparators' own CML-to-CMOS
converter, so that it is delayed as much as the data it captures, and that
converter took 766 to 850 ps at slow_cold against its 400 ps budget. Two
causes were found. The reference core was starved at slow_cold (note 9), so
every tail ran at about a third of its current, and the converter's mirror
and cross-coupled latch after the HV PMOS pair took most of the delay. With
the reference mended alone, a function run at slow_cold read a code error of
1 LSB (schematic, ``signoff sim``, 19.3 CPU-minutes). The converter was then
rebuilt with 12 MOS instead of 19. The pair's drain now feeds a 9.6 kohm
rppd to VSS, that level drives one HV NMOS against a weak LV PMOS pull-up on
VDDD, and an LV inverter drives the output. A cross-coupled last stage was
tried and was two to three times slower, and a 1.5 kohm level shift on each
follower cost 40 ps, so the PMOS tail was widened instead. In a one-converter
bench at slow_cold the converter takes 340 to 379 ps, and the capture bench
reads setup and hold margins of at least 684 ps and 1072 ps at every corner.
From the clock edge to a fine output the delay is about 500 ps at slow_cold,
which the capture margins cover.

9. Reference core starved at the slow corner
--------------------------------------------

The reference loop bench found only the zero-current state at slow_cold, and
the start-up bench at slow_cold read a unit current of 18.3 uA at -40 C and
34.5 uA at 125 C, against 48.9 uA at typical, with the eight-fold core device
saturated at 14 mV collector-emitter. The operating point showed the power-down
series switch of the core dropping 1.13 V. Its body sat on VCCA while its source
is the mirror gate line, 0.94 V below VCCA, and the reverse body bias left it
about 0.3 V of overdrive at ss, 2.25 V and -40 C. The switch now sits in its
own n-well on the mirror gate line. With the same size, the start-up bench
(``signoff sim``, schematic) reads 42.0 uA at -40 C and 44.3 uA at 125 C at
slow_cold, and the loop bench finds the running point at every corner with a
gain margin of 9.33 dB at slow_cold, 9.52 dB at typical and 9.71 dB at
fast_hot, with no nodeset.

10. Averaging bench stopped at fast_hot
---------------------------------------

The averaging bench stopped at fast_hot with 'timestep too small' in the input
device of master 0. At the operating point the clock holds the slaves with
their voting pairs off, so every hold latch sits on its balanced, unstable
point (66 uV between slave 0's outputs). With the sparse solver the transient
grew an error that changed sign at each 50 ps step and doubled every step,
from 0.1 nV at 64 ps to 0.3 mV on master 0's outputs at 0.71 ns, where the
step collapsed. With KLU the operating point failed with a singular matrix.
The bench now sets every slave output with `.ic` to the state of its first
input while the operating point is found, and it runs through at all three
corners with one slave transition (schematic, ``signoff sim``). The hysteresis
bench met the same balance at fast_hot while its input sat at exactly 0 mV,
so its staircase sits 0.25 mV off zero.

11. Aperture spread of the front end
------------------------------------

The aperture bench drives one period of a 242.2 MHz sine 5 percent over full
scale through the front end, the fine masters held in track and the coarse
comparators, and times each master's zero crossing against the input's
crossing of that transition's DC level. A ramp from beyond full scale was
tried first and measured the front end's recovery from overload instead: the
taps carry about 160 mV beyond full scale against 20 to 30 mV inside it. On
the first landed front end the delays ran from 158 to 290 ps at typical, the
largest code error they cause on the sine read 2.73 LSB, and the coarse path
ran 92 to 101 ps ahead of the median fine delay. A hand copy timed the stages
at typical: 42 to 47 ps at the folder node, 6 ps in the follower, 55 to 68 ps
in the post-amplifier and ring, 7 to 15 ps more on interpolated taps, and
80 ps in the master. The spread forms where the ring meets the masters' track
inputs, and the taps on folder nodes run 10 to 15 ps early.

Three sizings were run (schematic, ``signoff sim``, typical, fast_hot and
slow_cold). Post-amplifier current, degeneration and load scaled by two gave
1.37, 1.20 and 1.36 LSB. Scaled by three with the ring's segments cut from
270 to 90 ohm it gives 0.91, 0.84 and 0.93 LSB, with a coarse skew of 34, 44
and 29 ps. Scaled by four, with the followers at 0.3 mA, it gave 0.76, 0.72
and 0.77 LSB, but the static bench's DC sweep then found no operating point
at its first input, so that sizing was dropped. Equalising capacitors of
75 fF on the folder-node taps slowed every tap and left the pattern in place.
The design keeps the scale of three. In every run the worst transition is
k = 34 on the falling half of the sine. Note 26 gives the fourth attempt,
which meets the row.

12. Coarse path ahead of the fine path
--------------------------------------

The coarse comparators' preamplifier ran 122 ps against a median fine delay
of 214 ps, 101 ps apart at slow_cold. Splitting the preamplifier's devices
into four instances each slowed the coarse path to about 150 ps, and the
faster fine path brought the skew to 29 to 44 ps at the three corners.

13. Sleep bench stopped at the end of the supply ramp
-----------------------------------------------------

The sleep bench at fast_hot stopped at 5.05 ns with 'timestep too small' on
the input node, with the first converter and with the rebuilt one alike. Its
input sources held the input common mode at its final level from time zero,
while VCCA ramped from zero in 5 ns, so the input devices' base-collector
junctions conducted into the unpowered folders, whose npn count the matching
work had multiplied by four. The input now follows VCCA up the ramp as in the
other converter decks. A hand copy of the fast_hot deck then ran through in
2.1 CPU-minutes and read 3.51 uA from VCCA, 0.72 uA from VDDD and 0.02 mV at
the converter outputs (schematic).

14. Wire estimates against the drawn array
------------------------------------------

LVS refused the fine array's schematic for its ideal wire-load capacitors,
and the first extraction of the drawn array read 136 fF on the master outputs
and 3.3 pF on CKP, where the schematic carried 10 fF and 150 fF. Clock and
bias tracks ran the full 577 um of every slice, and the slave clock devices
sat between the Metal4 band and the voting devices. The tracks now reach only
their own rails and the voting devices sit next to the band. The extraction
then reads 69 to 82 fF on each averaging net, 118 to 150 fF on MASTER0 and
MASTER15, 46 to 49 fF on the slave outputs, 1.18 pF on CKP and 0.88 pF on
CKN. The wire-load capacitors are gone from the schematic, as the drawn array
carries its wiring in its extraction.

15. Master outputs coupled into slave outputs
---------------------------------------------

The first track order of the slice put MASTERN beside slavep, with 5.1 fF
between master 7's and slave 7's nets, and on that extraction no comparator
switched inside the hysteresis bench's window of 2.75 mV at typical. The
tracks are now ordered so that a quiet track or an empty slot sits beside
every master and slave output, and each neutralising device's emitter joins
its base inside the device.

16. Hysteresis of the extracted array
-------------------------------------

On the extracted array the hysteresis bench reads 4.5 mV at typical, 5 mV at
slow_cold and 3.5 mV at fast_hot, against under 0.5 mV on the schematic
(``signoff run`` of the array's configuration). Every comparator switches 1 to
2.5 mV late in each direction. Three causes take part and none explains it
alone. The extracted netlist gives each npn13G2 its Nx alone, without the
selft=0 of the schematic, so the devices heat themselves with a thermal time
constant of about 4.9 ns, longer than the clock period. In a copy of the
typical deck, moving every coupling capacitor to ground gave 2.5 mV, and
moving only the master-to-slave couplings left 4.5 mV. The rest is the load
that the wiring adds to the master and slave outputs. The row stays open. A
slice of two device columns, with shorter master tracks, and neutralisation
sized against the extracted wiring are the next steps.

17. Converter dead where slow transistors meet fast passives
------------------------------------------------------------

The capture bench at the crossing of ss MOS, wcs npn13G2 and bcs resistors
at 2.5 V and 27 C (``make crossings``, schematic) found no edge on the encoder
clock and none on FINE8. In the encoder clock's converter the level node
swung from 0 to 0.97 V only, and the level NMOS pulled its drain down to
0.86 V against the pull-up, where the inverter needs under 0.6 V. The PMOS
tail kept 73 mV across it, deep in triode. The pair's gates sit one Vbe under
the buffer, and slow PMOS need more source-gate voltage, so the pair's common
node rose to within 73 mV of VCCA and the tail current fell, while the bcs
level resistor lowered the level further. Note 22 gives the fix.

18. Offset runs stopped on mismatch draws
-----------------------------------------

With the bench bias and the shorter ramp, 3 of the first 16 mismatch draws of
the static bench's offset run stopped with 'timestep too small' at a clock
edge, at 5.05 ns, 7.06 ns or 35.1 ns, each time in another device (the clock
receiver, a buffer or a converter) and with the same stop under the sparse
solver, a shunt on every node, a 20 ps largest step or gmin of 1e-11. With
100 ps clock edges at the bench's source instead of 60 ps, the first failing
draw ran through. The DC sweep of the same bench failed its operating point
in 27 of 30 draws with the reference cell as its bias, and at its first input
even without mismatch once a bench bias replaced it, on singular internal
nodes of the ladder's resistors. Both decks now take a bench bias, and the
sweep shunts every node with 1 Tohm, which draws 2.5 pA at 2.5 V.

19. Capture bench stopped at fast_hot
-------------------------------------

In the CI run of this version the capture bench at fast_hot stopped with
'timestep too small' in the clock receiver's input device at 3.05 ns, 50 ps
after the second rising clock edge, where the same bench had run through
before the coarse clock buffer and the wire estimates changed. It is the stop
that the offset runs met (note 18). With 100 ps edges at the bench's clock
source the bench runs through at all three corners (``signoff sim``,
schematic) and reads setup margins of 685, 778 and 819 ps and hold margins of
1072 to 1079 ps at fast_hot, typical and slow_cold.

20. Power over its limit after the front-end and comparator changes
-------------------------------------------------------------------

The first sine run of this version at typical read 162.1 mW against the
160 mW limit, 63.8 mA from VCCA, after the post-amplifiers had tripled their
current, the masters had gained a third tail unit and the converters about
100 uA each. The coarse clock buffer drove its six comparators with the same
1.5 mA followers as the fine buffer drives eighteen. Its follower sinks now
have 10 units instead of 30, scaled with its load of a third, and the CI run
reads 156.7 mW at typical, 61.6 mA from VCCA.

21. Sine errors at typical
--------------------------

The CI run of the previous version read the 242 MHz sine at 10 LSB at
typical, in samples 24 to 29 and 54 of the record. The fine and coarse words
at every capture edge of that run decode within one code of the input, so the
converter was not at fault. The encoder's co-simulation lost some rising
comparator outputs. A debug copy of the encoder showed FINE0 to FINE2 staying
low in Icarus after they rose at 159.48 ns, 66 ps after the ENCCLK rising
edge, and FINE8 to FINE15 and FINE0 to FINE5 likewise at 99.48 and 101.48 ns.
Each such change reached d_cosim in the same 100 ps Icarus time unit as the
clock edge. The encoder answers that edge at once on DCLK, and with an output
delay of 10 ps the shim then shortens the ngspice step and discards the input
changes still queued, without sending them again. The comparator outputs
switch within 200 ps of the ENCCLK rising edge at every corner, as they come
through the same converter cell as ENCCLK, so the loss depended only on where
the steps fell, and the coarse buffer's change moved the figure from 6 to
10 LSB. With the d_cosim delay at 200 ps, above the time unit plus the 50 ps
largest step, hand copies of the sine deck read 1 LSB at typical, slow_cold
and fast_hot with no lost input. D and DCLK now move 190 ps later together,
and the co-simulation bench still reads no failure.

22. Converter mended where slow transistors meet fast passives
--------------------------------------------------------------

A one-converter deck at slow_passive_fast, driven with the held slave swing,
showed the cause of note 17. The PMOS tail kept 74 mV and gave about 103 uA,
so the level resistor, 8.7 kohm with bcs resistors, raised LEVEL to 0.89 V. A
DC sweep of the level NMOS against its pull-up at that corner needs 0.98 V on
LEVEL for HOLD to fall to 0.6 V, and HOLD stayed at 0.99 V. A pair of twice
the width raised LEVEL to 1.19 V but slowed both edges by 30 to 60 ps at
every corner. A shift of 0.75 to 1.5 kohm on the followers reached at most
1.13 V with a rise of 517 to 717 ps. LEVEL is now the drain of a
diode-connected HV NMOS that the level NMOS mirrors one to one, so it follows
the NMOS threshold at every corner, and a 10 uA bleed from NBIAS pulls it to
VSS while the pair is steered away. Without the bleed LEVEL rested at 0.6 to
0.75 V on the diode, the off pair device's leakage was mirrored into a current
from VDDD, and falling edges came 30 to 55 ps later. LEVEL now reaches 1.19 to
1.23 V at all six corners, and the level NMOS sinks 90 to 145 uA against a
pull-up of at most 75 uA. The capture bench (``signoff sim``, schematic) reads
converter delays of 322 and 248 ps at typical, against 340 and 228 ps before,
and setup margins of 704 to 855 ps and hold margins of 1070 to 1085 ps at all
six corners. The sleep bench at fast_hot reads 1.17 uA from VDDD.

23. Averaging bench at fast_passive_slow
----------------------------------------

The averaging bench's operating point at fast_passive_slow failed gmin and
source stepping with a singular matrix on an internal node of a master's load
resistor, and its transient operating point then stopped at the first step.
In hand copies it failed under KLU whenever the slave outputs were clamped
with .ic, at the typical held level and at the 0.42 V of the wcs loads alike.
Given as nodesets, the same levels let dynamic gmin stepping find the held
states, and so did the clamps with a 1 Tohm shunt on every node. The bench
first took the nodesets with the shunt. In the CI run of this version the
averaging_wrap fault then stopped at fast_hot at 0.66 ns with a timestep too
small in master 0's input device, so the fault was not caught there, while
it read three transitions at typical and slow_cold. The bench now clamps the
held states with .ic again and keeps the shunt. It reads one slave
transition at typical, slow_cold, fast_hot, fast_passive_slow and
slow_passive_fast, and three at fast_hot with the fault (``signoff sim``,
schematic).

24. Master recovery on the extracted array
------------------------------------------

Note 16 left the extracted array at 4.5 mV of hysteresis. Copies of the
typical hysteresis deck separated the causes. The schematic without selft=0
on the array's devices read 0 mV, while warming master 7's latch devices by
0.15 to 0.42 K, and the extraction with selft=0 added to all 612 npn13G2
still read 4.5 mV, so self-heating is not the cause. At +0.25 mV input,
master 7's differential output at the latch edge read -11.3 mV when the
staircase came from below and +11.7 mV from above. Over the last 100 ps of
track the output was still recovering from the previous latched state, with
a time constant of about 300 ps against 103 ps on the schematic, and no kick
showed at the edge. The cause is the wiring on the master outputs, about
95 fF on master 7 and 161 to 197 fF on the wrap masters 0 and 15, counting
the coupling to the opposite output twice.

Shielded and spaced averaging rows, the clock spine moved above the voting
devices, neighbour tracks cut at their own rows and an empty slot beside
every master track brought master 7 to 60 to 66 fF and the wrap masters to
100 to 104 fF, and the typical run read 2 mV on comparators 0 to 14 while
comparator 15 no longer switched inside the window. The row is now folded
(0 15 1 14 ... 7 8), which puts every averaging neighbour within two columns
and brings every master output to 62 to 72 fF. The hysteresis bench on that
extraction reads 3 mV at typical (``signoff sim`` of the array's
configuration). The time-constant estimate asks for about 45 fF, which needs
master tracks of about half their length, and the row stayed open until
note 28.

The clock spine of 1 um of Metal4 fed from one end read 44.8 ohm end to end,
which with the 1.34 pF of CKP gives about 27 ps of skew. It is now 8 um wide,
cut into one segment per column and joined in ``fine_array`` through the
computed resistance of the same width, fed in the middle, for an Elmore
estimate of 0.9 ps.

25. Offset run stopped with the spine's resistance
--------------------------------------------------

With the spine's ladder between the clock buffer and the columns, the static
bench's offset run at typical stopped at 2.12 ns with a timestep too small in
the encoder clock's converter, during the supply ramp. The same deck with
every column on the clock buffer's outputs directly ran through. The static
bench and the block benches now drive the columns directly, and only the
converter's decks take the spine.

26. Aperture spread, fourth attempt
-----------------------------------

The worst transition of note 11, k = 34 on the falling half, is a folder tap
at mid-scale, where the sine's slope is 48.6 LSB/ns. A copy of the aperture
deck timed the folder node, follower, cascode, ring tap and master of every
transition at typical. For k = 34 the folder node crossed at 40 ps, the
cascode at 48 ps and the ring tap at 93 ps rising and 89 ps falling, while
the median transition k = 32, an interpolated tap, crossed at 106 and 105 ps.
The master added a near-uniform 68 to 70 ps. A sum of the folder taps' own
waveforms, weighted as the ring weights them, crossed at 90 to 93 ps for
k = 30 to 34, where the real interpolated taps crossed at 96 to 106 ps, so the
extra delay forms in the RC of the ring's segments. An AC run of one master in
track read about 50 fF per input node, mostly the input devices'
collector-base capacitance multiplied by the track gain of about 6, which with
the wire fits the 80 fF per tap that the ring's delay implies. MIM capacitors
of 75 and 150 fF across every segment gave 0.902 and 0.888 LSB, and 60 ohm
segments 0.760 LSB, in the hand copy.

The ring's segments are now 45 ohm (rppd w = 12 um), with no change in
current, and the taps carry a quarter less swing: the tap slope at the
crossing falls from 19.6 to 14.5 mV per LSB, so the masters' offsets weigh
1.35 times more in LSB. The bench reads 0.637, 0.680 and 0.580 LSB at
typical, slow_cold and fast_hot, with coarse skews of 43, 36 and 55 ps, and
the static bench DNL 0.12, 0.11 and 0.20 LSB and INL 0.33, 0.28 and 0.49 LSB
(``signoff sim``, schematic). The same cells with the 90 ohm ring read
0.875 LSB at typical in the hand copy. The difference of about 4 ps between
the rising and falling halves at the folder taps was not traced.

27. DNL over the mismatch seeds
-------------------------------

The dnl_mismatch row asks every one of 30 mismatch seeds at typical for a
DNL within 0.7 LSB. Three designs have been run against it, all on the
schematic. The first converter, with one npn13G2 instance per matched device
and the 6 mV comparator hysteresis of note 7, read 2.254 LSB over the 18
seeds whose offset runs went through. With the matched devices split into
separate instances (four per CDP and master input device, eight per folder
follower and post-amplifier input device) and the hysteresis removed, the CI
run of the previous version read 0.869 LSB at seed 22 and at most 0.7 LSB at
the other 29. With the ring's segments at 45 ohm (note 26) a ``signoff sim``
of the static bench over the 30 seeds reads 0.726 LSB at seed 22 and 0.226 to
0.7 LSB at the others. Seed 22 also carries the largest comparator offset of
all seeds, 6.0 mV, which the smaller tap slope of 14.5 mV per LSB makes
0.41 LSB, and the offset run reads offsets in 2 mV steps. More master input
instances would cut the offsets but add to the tap load that sets the
aperture spread, so the row stays open with this record. With the 1 kohm
master loads of note 28 the static bench over the 30 seeds reads 0.752 LSB at
seed 7 and four seeds above 0.7 LSB (``signoff sim`` and the CI run of that
version alike). Which of the halved
track gain, the smaller load resistors or the latch pair carries the
difference was not separated.

Those figures took each comparator's level from its slave output, which
follows the median of three masters under a common ramp, and note 34 gives
the corrected reading. On it the same design read 1.122 LSB, and the design
attempts since are notes 35 and 40, with the budget in doc/budgets.rst.


28. Hysteresis of the extracted columns, closed
-----------------------------------------------

Note 24 left the extracted columns at 3 mV, with the master outputs still
recovering from the last decision at the latch edge. The master loads are now
1 kohm instead of 2 kohm (rppd l = 3.58 um), at the same 150 uA, so the track
time constant and the latched swing are halved. A copy of the hysteresis deck
that saved the master outputs on the extraction read them 50 ps before the
latch edge within 0.3 mV of each other from both directions at typical.

That extraction still read 1.5 mV on comparators 4, 9 and 15, and comparator 0
did not switch inside the window (``signoff sim`` of the array's configuration
at typical). Its master switched 2.5 mV above zero and
master 15 1.25 mV below, although 50 ps before the edge their outputs matched
the other masters'. The extracted couplings showed one-sided loads of 1.5 to
3 fF from switching nets onto one output of a pair. The upper vote's N track
ran two slots from the lower voting pair's tail, and the lower vote's P track
two slots from the clock of the next column. The slots of a slice are now
arranged so that each of the three vote pairs has its two tracks two slots
apart with nothing between, and a quiet track or empty slots on both sides,
with a VSS shield track between the votes and the slave outputs. The largest
one-sided coupling of a master output to a switching net fell from 3.1 fF to
0.65 fF, to the slave outputs, where each neutralising device's emitter strap
adds to the side opposite its voting device.

The halved load also lowers the masters' Miller load on the ring taps. The
aperture bench on the schematic read 0.441, 0.494 and 0.398 LSB at typical,
slow_cold and fast_hot, against 0.637, 0.680 and 0.580 before
(``signoff sim``), and the static bench at typical the same DNL and INL as
before.

29. Hysteresis bench read the slow corner a sample late
-------------------------------------------------------

After note 28 the extracted columns read 1 mV at slow_cold on every
comparator (``signoff sim`` of the array's configuration). The saved masters switched at +0.25 mV going up and -0.25 mV
going down, but the bench read each output on the falling clock edge, 1 ns
after the latch edge, where the slow corner's outputs were not yet through the
converter. Both switching levels then came out one step late, and the figure
one step wide. The bench now reads each sample just before the next latch
edge, where the slave still holds it.

On the extraction the bench then stopped twice. At typical the transient
stopped at 40.09 ns with a timestep too small in a converter follower, and
ran through with the step capped at 20 ps. With the layout of note 30 the
operating point itself failed at typical and slow_cold, and with 820 ohm
master loads at typical and fast_hot, on singular nodes of the slaves and of
the npn13G2 thermal nodes, which the extraction carries because the drawn
devices take the model's default selft = 1. The bench now ramps its supplies
from zero and starts with uic, as the capture bench does, with forty bias
units that settle the tails within the ramp, and its staircase starts four
periods later.

30. Drawn columns in the converter, trial
-----------------------------------------

A copy of the converter's configuration that took the drawn fine_columns and
their register load from the layout ran the sine, static, aperture, capture
and averaging benches on the extraction (``signoff sim``, one corner each
unless stated). The extraction made four changes to the drawing, and three
failures remain.

- The sine at typical read 2 LSB, against 1 LSB for the same circuits on the
  schematic. The static offset run read every comparator offset 2 mV high,
  one ramp step. FINE rose 1.3 ns after its sampling edge, after the encoder's
  capture edge at 1.26 ns. Its converter's HOLD node carried 36 fF of wiring,
  9 fF of it to LEVEL on the next track, and fell over 700 ps. HOLD now runs
  away from LEVEL, and the converter's NMOS group stands above its PMOS pair,
  which brings HOLD to 17 fF. The static bench at typical on that extraction
  read the schematic's DNL and INL (0.116 and 0.326 LSB).
- The ring taps carried 37 fF each, 11 fF of it to the input pair's emitters
  and 5.5 fF to the latch pair's emitters on the N side only. With the master
  tails and emitters moved to the far end of the track field they carry 16 fF.
- CKP carried 1.35 pF of wiring, 572 fF of it to CKN on the next track of
  every slice and 230 fF to the slave outputs, and the spine's edges took
  340 ps. With CKP and CKN three slots apart it carries 847 fF, 177 fF of it
  to CKN.
- aperture_error read 0.893, 0.872 and 0.874 LSB at typical through these
  changes, and 0.793 LSB with 820 ohm master loads. Each master's track output
  carries about 55 fF of wiring, which doubles its time constant. The input
  pair leaves its linear range sooner on a steeper tap, so the output's zero
  crossing comes sooner, and the mid-scale transitions, on the steepest taps,
  lead the median delay by up to 17 ps.
- The capture bench read a setup margin of 198 ps at typical and 83 ps at
  slow_cold, against 765 and 776 ps on the schematic with the spine's
  estimate of note 31. FINE8 on a two-to-one
  vote crossed 1.0 ns after its sampling edge against 0.5 ns on the schematic.
  The spine's edges take 200 ps against 80 ps, the slave output settles on
  the vote with about 200 ps against 75 ps, and LEVEL and HOLD still take
  100 ps more each.
- The averaging bench stopped with a timestep too small at typical (37 ns)
  and fast_hot (5 ns).

The converter's configuration keeps the schematic of fine_columns for this
version. Note 31 gives the spine's wire estimate.

31. Spine estimate from the extraction
--------------------------------------

With the fine spine's wire estimate in the clock buffer raised from 150 fF to
900 fF, the extraction's 847 fF with its coupling to CKN, the capture bench
read setup margins of 765, 776 and 732 ps and hold margins of 1106, 1115 and
1102 ps at typical, slow_cold and fast_hot, and the sine 1 LSB at typical and
slow_cold (``signoff sim``, schematic). The sine, ramp, wake and 750 MS/s
runs at fast_hot stopped between 15 and 29 ns with a timestep too small, and
7 of 30 offset runs under mismatch stopped the same way. Each stop fell on a
rising edge of the fine spine. The runs named the reference core's diode or a
device of the clock receiver, but a copy of the sine deck that saved the
reference's nodes showed them steady to the microvolt at the stop, and the
same deck with 150 fF ran past it. abstol at 100 pA carried the sine deck
past its stop and not the ramp deck, and a shunt of 0.1 fF on every node
(cshunt = 1e-16) carried a 16 ns ramp deck past its stop, but with both the
four full runs stopped again on earlier or later edges. chgtol = 1e-13
stopped the ramp deck sooner. The estimate stays at 150 fF and the options
as they were. The fine clock buffer's followers sink 1.5 mA each into about
1.6 pF of drawn spine and clock devices, and they are to be sized for it
when the converter takes the drawn columns.

32. Averaging bench on the extracted columns
--------------------------------------------

With the converter's configuration on the drawn columns, the averaging bench
stopped with a timestep too small at typical, at 37.07 ns in an input device
of master 13 with the biased dummies, and at 39.07 ns in a voting device of
slave 6 with the unbiased dummies of note 33 (``signoff sim``, extracted). A
copy of the deck that saved slave 6, its three masters and the thermal nodes
of its devices showed the second stop 66 ps after the rising clock edge at
39 ns, where the slave turns transparent. Its off voting device carried
50 nA, the edge had pushed its collector 19 mV above VCCA, and its thermal
node stood 0.025 K above the ambient. Both stops fell on a device that the
clock edge leaves with almost no current. The extracted npn13G2 take the
model's default selft = 1 and keep their thermal nodes, which the schematic
removes with selft = 0. In a copy with selft = 0 added to all 612 extracted
npn13G2, the deck ran through on its 50 ps step and read 1 slave transition,
3 master transitions and a delay of 1017 ps. With the thermal nodes kept and
the step capped at 20 ps it read the same counts and 1022 ps. The bench now
caps its step at 20 ps, as the hysteresis bench does, and simulates the
extraction's self-heating as drawn.

At fast_hot the capped bench then failed its operating point. The thermal
limiting function of the model received NaN, gmin stepping met a singular
matrix on an output of the low dummy's slave, and source stepping and the
transient operating point failed as well. The unbiased dummies carry no
current, so each of their emitter nodes is held only by junction leakage.
In copies of the deck the operating point converged with selft = 0 on the
extraction, and with the thermal nodes kept once both outputs of each dummy
slave were clamped at VCCA, where their unloaded rppd loads hold them. The
bench now clamps them there with .ic, as it clamps the real slaves in their
held states, and releases them when the transient starts.

The table below lists the bench on the extraction with both changes
(``signoff sim``, one run per corner, with at most one other run beside it).

============================ ========= ========= =========
Figure                       typical   slow_cold fast_hot
============================ ========= ========= =========
slave_transitions            1         1         1
master_transitions           3         3         3
undecided_reads              0         1         0
delay_ps                     1022      1166      1056
CPU minutes of the run       4.8       5.7       5.0
============================ ========= ========= =========

With the averaging_wrap fault applied to a copy of the tree and the layout
drawn again, the bench read 3 slave transitions at typical, slow_cold and
fast_hot and missed the row at each (4.6, 5.0 and 5.2 CPU minutes). The delays are more than twice those of the schematic
(435 to 471 ps). At slow_cold FINE15 stood at 0.73 V of 1.08 V when it was
read, 1.3 ns after its sampling edge, at -1.5 LSB on the way down, where
comparator 15 takes 0.5 LSB on a two-to-one vote (a copy of the deck that
printed every undecided read). That is the capture margin of the extracted
array, which the capture row judges.

33. Dummy columns drew a comparator's current each
--------------------------------------------------

The two dummy comparators at the ends of the folded row each drew a full
comparator's current, about 0.9 mA of VCCA, and put a second master input
on taps S0 and S8, so those two taps carried a second master's input bias
and capacitance. The dummies are now drawn as before but unbiased.
Every tail and bias gate of a dummy sits on VSS in place of NBIAS, both its
inputs sit on VCCA, its slave still votes on its own master and its output
still drives a register load. In the drawing each dummy's NBIAS track drops
to the top VSS rail in place of the NBIAS rail, and its input tracks rise by
Via3 to the bottom VCCA rail in place of the Metal4 ties to the end taps.

An unbiased pair leaves its emitters floating one small Vbe under its bases.
A copy of one comparator and one dummy on the schematic at fast_hot (2.75 V,
125 C), with the averaging bench's clock, was run with the dummy's inputs on
VCCA, VDDD and VSS. The table below gives the dummy master's nodes.

========================== ============ ============ ============
Node (V)                   Inputs VCCA  Inputs VDDD  Inputs VSS
========================== ============ ============ ============
Input pair emitters        2.53 to 2.56 1.47 to 1.50 1.46 to 1.50
Clock pair emitters        1.64         1.50 to 1.51 1.50
Outputs                    2.59 to 2.67 2.55 to 2.67 2.55 to 2.67
========================== ============ ============ ============

On VCCA the largest collector-emitter voltage of a dummy npn13G2 is 1.04 V,
on the master's hold device, against 1.23 V on the same device of the live
comparator beside it, and no base-emitter junction sits more than 0.35 V
from zero. On VSS the input pair's base-emitter junctions stand
reverse-biased by 1.50 V, next to the model's vbe_max of 1.6 V, and on VDDD
the input pair carries 1.2 V from collector to emitter. ngspice's limit
check (warn = 1) flagged no npn13G2 in any of the three runs. The dummy's
HV NMOS carry at most 2.74 V from drain to source, on the converter's bias
reference with its gate on VSS, under the 3.0 V of the HV MOS cards. Those
cards also give a drain-bulk limit of 1.6 V, which the same runs did not
flag, although the live converter's PMOS pair exceeds it by construction
with its drain on VSS and its bulk on VCCA. That bias reference's drain sits
at 2.74 V in the dummy and 2.08 V in the live comparator.

LVS of the new drawing matched 1012 devices and 89 ports, the hysteresis
bench on its extraction read 0.5, 0 and 0.5 mV at typical, slow_cold and
fast_hot as before, and the missing-via fault was caught (``signoff run`` of
the array's configuration, SIGNOFF PASS). A 20 ns bench of the extracted
columns at typical, outside the repository, drew 14.39 mA of VCCA against
16.19 mA with the biased dummies, so the change frees 1.80 mA, or 4.5 mW at
2.5 V. At fast_hot the same bench read 15.25 mA against 17.15 mA.


34. Offset bench read the median of three masters
-------------------------------------------------

The static bench's offset run gave every comparator the same ramp and read
the converter outputs. A slave follows the majority of masters p - 1, p and
p + 1, so on a common ramp each output switched at the median of the three
masters' offsets, not at comparator p's own. In the converter, at comparator
p's transition, the neighbouring masters stand about one LSB either side of
their zero, so slave p follows master p alone, and the majority overrules it
only where its offset passes a neighbour's transition. The bench therefore
read too small a dnl_mismatch.

The offset run now saves every master's differential output and reads each
master's decision 700 ps after its latch edges, on one ramp from -20 to
+20 mV in 2 mV steps (Fine Array, section 5.2). Master transition T_k is the
crossing of comparator k mod 16 nearest k in the DC sweep, moved by that
comparator's own offset, and the converter's transition k is the median of
T_k-1, T_k and T_k+1. Holding the neighbours at one LSB in the offset run was
not taken, because a neighbour whose own offset passes the hold votes the
wrong way, and the held pattern reverses in odd folds. The hysteresis bench
reads the masters the same way.

The table below gives the figures of both readings. The extracted netlist
lists its devices in another order than the schematic, and the kit draws the
mismatch of each instance on its own, so a seed need not draw the same values
on both, and the 30-seed runs compare by their spread.

=============================== ========== ===================== =============== ===============
Run                             Netlist    Reading               Worst DNL (LSB) Worst INL (LSB)
=============================== ========== ===================== =============== ===============
Review of 720606d, 30 seeds     schematic  slave outputs         0.752           2.10
Review of 720606d, 30 seeds     schematic  own offsets, median   1.212           1.87
static_before_typ, no mismatch  extracted  slave outputs         0.116           0.326
static_typ, no mismatch         extracted  own offsets, median   0.126           0.333
static_30, 30 seeds             extracted  own offsets, median   1.122           1.842
=============================== ========== ===================== =============== ===============

The CI run of that version read the same 0.752 LSB, at seed 7 with four seeds
above 0.7 LSB. The runs named static_before_typ, static_typ and static_30 are
``signoff sim`` runs of the static bench at typical. In static_30 the worst
DNL is 1.122 LSB at seed 24 and the worst INL 1.842 LSB at seed 2, and 20 of
the 30 seeds read more than 0.7 LSB of DNL. The own offsets of its 480 masters
have a sigma of 3.14 mV and reach 12.06 mV, against a sigma of 3.0 mV in the
review. With the master offsets set to zero, the same DC sweeps read a worst
DNL of 0.337 LSB, so the masters carry most of the row.

The offset run covers 45 ns instead of 38 ns. Its two decks took 2.2 to 4.8
minutes a run in static_30, 3.8 on average, two at a time on a shared machine,
and 3.5 minutes in static_before_typ. The 31 runs of static_30 took 117
CPU-minutes in all. The ramp starts at 6 ns instead of
10 ns, where the masters have settled, and the run ends half a period after
the ramp instead of two periods. A hand copy of the offset run with a largest
step of 100 ps in place of 50 ps took 5.1 CPU-minutes for 47 ns, against 3.3
for 51 ns with 50 ps, so the step stays.


35. Tap slope against the master offsets
----------------------------------------

With each master's own offset read (note 34), the masters carry most of the
DNL over the mismatch seeds, because their offsets weigh against the slope of
the taps at their crossings, and the 45 ohm ring of note 26 left that slope
at 13.7 mV per LSB at typical (median of the 63 transitions in the static
bench's DC sweep). The plan had counted on about 3.5 times the input LSB of
12.5 mV. DC sweeps of the front end with the kit's per-instance draw left on
in one group of devices at a time, over 30 seeds at typical (doc/budgets.rst),
read the post-amplifier's input pair and the folder's followers at the same
weight as the CDP devices, and the post-amplifier's tails, loads and
degeneration at a fifth of it.

The post-amplifier's 27 ohm degeneration is removed, and its two tails share
one emitter node. The same sweeps at the three corners give a tap slope of
18.9, 25.6 and 10.4 mV per LSB at typical, slow_cold and fast_hot, against
13.7, 19.0 and 7.5 before, with the same DNL and INL within 0.01 LSB. The
front end's own share of the DNL over 30 seeds rose from 0.097 to 0.107 LSB
of sigma, within what two sets of 30 draws differ by, since the CDP,
follower and post-amplifier groups read the same apart. The aperture bench on
the extracted columns read 0.842, 0.857 and 0.871 LSB at typical, slow_cold
and fast_hot, against 0.874, 0.913 and 0.882 before (``signoff sim``), so the
steeper taps do not cost aperture. The sweeps ran outside CI, from the
static bench's sweep deck with ``mm_ok = 0`` on every device outside the
group.


36. Converter level on the drawn wiring
---------------------------------------

On the extraction the capture bench read a setup margin of 198 ps at typical
(``signoff sim``, extracted columns). The saved nodes of comparator 8 put its
slave output through zero 274 to 326 ps after the clock edge and the pair
gates 30 ps later, but FINE8 followed 600 ps after the gates, where the
encoder clock's converter took 110 ps from its gates to its HOLD. LEVEL and
HOLD each carry 17 fF of wiring and FINE8 10 fF. LEVEL swung between 0.2 and
1.2 V on 150 uA, and the weak pull-up let HOLD rise only as LEVEL decayed on
its diode, about 1 V/ns near threshold, so each edge of HOLD took 300 to
420 ps and the inverter another 180 to 200 ps on that slow input.

The fine comparators now take ``fine_converter``, a cell of the array in
circuits/fine_columns.spice. Its CML part is cml_converter's. The level nmos
mirrors the diode two to one (w = 4 um), the pull-up was made twice as wide
(w = 1 um) and the output inverter is doubled. The coarse comparators and the
encoder clock keep cml_converter. Setup read 329 ps at typical and 239 ps at
slow_cold with the masters of that time (``signoff sim``, extracted
columns).

With the masters of note 38 the rising output was the later edge at every
corner, 611, 680 and 647 ps from the slave output at typical, slow_cold and
fast_hot, and fast_hot kept only 205 ps of setup. A narrower pull-up speeds
the rising output and slows the falling one. The table below gives the
capture bench on the extraction for three widths.

============== ==================== ==================== ====================
Pull-up width  typical              slow_cold            fast_hot
============== ==================== ==================== ====================
1 um           273 ps (611 / 520)   227 ps (680 / 627)   205 ps (647 / 464)
0.9 um         287 ps (597 / 562)   238 ps (670 / 669)   235 ps (617 / 519)
0.75 um        247 ps (578 / 639)   160 ps (656 / 749)   238 ps (580 / 619)
============== ==================== ==================== ====================

Each cell gives the setup margin and, in brackets, the rising and falling
delay of FINE8 from its slave output. The pull-up is 0.9 um wide.

Two other levels were tried and dropped, each on the same bench at typical.
A push-pull level, a second diode on the other drain of the pair driving a
pmos mirror onto HOLD, read 275 ps, because the new diode node carried 21 fF
of wiring and rose as slowly as LEVEL. A 50 uA bleed with a three to one
mirror sped the falling output by 90 ps and slowed the rising one by 240 ps,
as the bleed took a third of the current that charges LEVEL.

37. Spine fall of the fine clock buffer
---------------------------------------

The capture bench now drives the columns through ``fine_array``, the drawn
spine with its ladder, and prints the fall of the far column (column 17) from
80 to 20 percent of its swing as spine_fall_ps. With the followers at 30 sink
units (1.5 mA each) it read 162 ps at typical and 155 ps at slow_cold. At 45
units (2.25 mA each, 1.5 mA more from VCCA) it read 120 ps at typical, and
the setup margin fell from 329 to 314 ps, because the followers' higher Vbe
lowered both clock levels by 26 mV and the slave switched later. The
followers stay at 30 units.

38. Master loads for the aperture on the extraction
---------------------------------------------------

aperture_error read 0.874, 0.913 and 0.882 LSB at typical, slow_cold and
fast_hot on the extraction (design review of issue 12). The worst
transitions are 30 and 34 at mid-scale, where the sine is steepest, on masters
14 and 2, and the next worst are on masters 6 and 10. Those four masters take
the taps that the folders drive directly, and they lead the median delay by
13 to 15 ps, against the interpolated taps. A lower master load shortens the
track time constant on the wiring and lowers the master's Miller load on its
tap, and the spread shrinks with it. The fine comparators now take
``fine_master``, comparator_master with four tail units (200 uA) and loads of
about 500 ohm (rppd l = 1.66 um), for a swing of 0.1 V. The coarse
comparators keep comparator_master.

Each step below was run on the extraction with ``signoff sim``.

======================== ========= ========= ========= ===========
Master tail and load     typical   slow_cold fast_hot  coarse_skew
======================== ========= ========= ========= ===========
150 uA, 1 kohm (review)  0.874     0.913     0.882     61 to 64 ps
200 uA, 750 ohm          0.805     0.837     0.763     48 to 49 ps
200 uA, 560 ohm          0.711     0.756     0.655     34 ps
200 uA, 500 ohm          0.668     0.718     0.623     29 to 31 ps
======================== ========= ========= ========= ===========

The smaller swing slows the slaves' votes. With 560 ohm the capture setup
margin at typical fell from 329 to 279 ps, and with 500 ohm it read 273 ps
at typical and 227 ps at slow_cold. The extracted hysteresis of the array's
configuration read 0.5, 1.0 and 1.0 mV at typical, slow_cold and fast_hot,
against 0.5, 0 and 0.5 mV with the old masters, which leaves no margin under
its 1 mV row.

39. Capture bench stepped its input inside the latch edge
---------------------------------------------------------

With the masters of note 38 the capture bench lost FINE7 at typical, as the
design review of issue 12 had seen at fast_hot. Master 7 tracked -25 mV from
its 0.5 LSB input and regenerated positive. The saved nodes showed the fold
step of the bench, 100 ps after the bench's clock edge, arriving while the
far column's CKN was still falling and the track pair still conducted. The
step sweeps tap 7 through its peak of +0.2 V within 50 ps, and the master took
it. The same deck with every extracted npn13G2 set to selft = 0 failed the
same way, so it is not the devices' self-heating. The bench now steps the
fold 300 ps after the clock edge. A full-scale sine at 242 MHz moves a tap by
at most 0.7 V/ns, against the bench step's 4 V/ns. With the masters of note
34 every output then switched, and the bench read setup margins of 273, 227
and 205 ps and hold margins of 1443, 1506 and 1417 ps at typical, slow_cold
and fast_hot (``signoff sim``, extracted columns).


40. Master offsets of the array's own master
--------------------------------------------

The masters of note 38, 200 uA into about 500 ohm, met the aperture and
capture rows on the extraction, but the static bench over the 30 seeds then
read a sigma of 5.74 mV over the masters' own offsets, against 3.14 mV for
the 150 uA and 1 kohm masters of note 28. Two of the 30 seeds had a master
outside the offset run's ramp of plus and minus 20 mV and gave no figure, and
the other 28 read a worst DNL of 1.279 LSB (``signoff run`` of the merged
tree, outside CI). Offset runs of four seeds with the kit's draw left on in
one group of the master alone (doc/budgets.rst) read 5.51 mV for the latch
pair, 1.91 mV for the input pair and 1.30 mV for the loads. The latch pair's
Vbe difference of 3.66 mV acts at the master's outputs and reaches the input
through the track gain, which fell from 2.9 to 1.9 with the load.

The master now runs at 300 uA into the same 500 ohm, a 0.15 V swing and a
track gain of 2.9, with the same time constant of its drawn outputs. Four
seeds read a sigma of 3.28 mV over their 64 masters, and the aperture bench
at slow_cold read 0.674 LSB against 0.718, the capture bench setup margins
of 242 and 288 ps at slow_cold and fast_hot against 238 and 235 (``signoff
sim``, extracted). The 16 masters draw 1.6 mA more, 4.0 mW at typical. In
the CI run of this version the 30 seeds read a sigma of 3.54 mV over the 480
masters and a worst DNL of 1.008 LSB at seed 15, with 13 seeds above
0.7 LSB, and the sine at typical read 158.5 mW against the 160 mW row.


41. Hysteresis of the wrap masters
----------------------------------

With the hysteresis bench reading the masters (note 34), the extracted
columns read 1.5 mV at typical and fast_hot and 1 mV at slow_cold with the
masters of note 40 (``signoff run`` of the array's configuration outside CI),
and 1.5, 1 and 1 mV with those of note 38 in the same run of the merged
tree. Fourteen masters switched at +0.5 mV going up and 0 mV going down at
typical and slow_cold, and at +1 and 0 mV at fast_hot. Masters 0 and 15
switched half a step lower going down, at -0.5 mV, and master 0 half a step
higher going up at typical. Master 8, which stands beside the high dummy as
master 0 stands beside the low one, read as the other fourteen, so the
dummies are not the cause. Masters 0 and 15 are the two whose outputs the
wrap's slaves take inverted: with the bench's common input, slave 0's lower
vote and slave 15's upper vote change against the other two votes, which the
converter's inputs never do at those masters' transitions. The cause is not
traced further. Note 43 gives the bench that drives the masters as the
converter does.


42. Averaging fault on the extracted columns
--------------------------------------------

The first CI run of this version, on a clean clone of commit 5bae141, failed
only on the planted averaging_wrap fault, whose three averaging runs stopped
on an ``.ic`` line with no node behind it. The patch plants the missing
inversion in the schematic and the layout script alike, but the fault's entry
did not draw the layout again, so the fault run extracted the unchanged
drawing against the patched schematic. LVS then failed, the extraction kept
Magic's own net names, and the bench's held slave states named nodes that
were not there. The fault's entry now draws the layout again with ``make
layout``, as the missing-via fault's does. A ``signoff run`` of the faults
alone then matched the patched drawing by LVS and kept the schematic's net
names in the extraction.


43. Hysteresis bench with the converter's neighbours
----------------------------------------------------

The hysteresis bench gave every comparator the same input, so each master
changed state together with its own slave and with the two slaves that take
it as a neighbour's vote. At the wrap one of those three changed against the
other two, because slave 0 takes master 15 inverted and slave 15 takes
master 0. No input of the converter does either. At master q's transition
masters q - 1 and q + 1 stand about one LSB either side of their zero, so
slaves q - 1 and q + 1 keep their majority and only slave q changes.

The bench now steps the masters in six groups, masters g, g + 5 and g + 10
for g = 0 to 4 and master 15 alone. The two masters below a stepping master
in the ring stand one LSB high and the two above it one LSB low, with the
signs carried across the wrap, and a second pass inverts every neighbour, as
the odd folds hold them. One LSB is taken as 10 mV, the taps' smallest slope,
at fast_hot. The bench runs without mismatch, where no master's own offset
comes near that hold, so the objection of note 34 to held neighbours does not
arise. The window is +-1.75 mV in 0.5 mV steps, and the run covers 392 ns
against 60 ns.

The table below gives the figures of the array's configuration on the
extracted columns (``signoff sim``, outside CI). The first row is a version
of the bench with the even folds' pattern alone.

==================================== ========= ========= =========
Bench                                typical   slow_cold fast_hot
==================================== ========= ========= =========
Common input (note 41)               1.5 mV    1 mV      1.5 mV
Even folds' neighbours               0.5 mV    0.5 mV    0.5 mV
Even and odd folds' neighbours       0.5 mV    0.5 mV    0.5 mV
==================================== ========= ========= =========

With the neighbours in place, masters 0 and 15 read as the other fourteen,
and every master read 0 or 0.5 mV at every corner in both passes. The
odd folds' pattern put most switching levels half a step to a step lower than
the even folds', an offset of about 0.5 to 1 mV that the neighbours' held
slaves set, which the offset run of the static bench, with its common ramp,
does not see. A run took 9.1 to 10.7 minutes, against 2.3 to 2.7 minutes
for the common input.


44. Symmetry of the redrawn slice
---------------------------------

The slice is now two columns of devices facing one track field (Fine Array,
section 6). The first such drawing kept the slot order of the one-column
slice. Its extraction put 7 to 10 fF more wiring on every MASTERN than on its
MASTERP, 2 fF of it to the vote tails, because the N votes reached their
tracks from the right across the tail tracks. That drawing was not
simulated. The field was then made symmetric, with the P devices on the
left, the N devices on the right and each pair mirrored about the middle.

The hysteresis bench at typical on that symmetric drawing (``signoff sim``
of the array's configuration, extracted) read the masters switching at +0.5
to +1.5 mV going up and at +1 to +2.5 mV going down, and masters 5, 8, 10 and
13 did not switch inside the window. The extraction showed two causes. The
slave outputs stood two slots from the vote tracks, which coupled each master
output 3.6 fF to the slave outputs of its own sign and 0.6 fF to those of the
other sign, against 1.95 and 0.92 fF in the one-column drawing. Coupling of
the own sign acts as the neutralising devices do, so the excess moved each
level away from the last decision. The master's latch emitter stood at one
end of the field, which gave MASTERP 0.7 fF more coupling to it than
MASTERN, and a common offset at the latch edge. The slave outputs now stand
near the ends, mirrored, behind a VSS track at each end of the middle, and
the latch emitter in the middle slot. Every second vote stands upside down,
so no slave output stub runs beside a master output stub. The couplings are
now 1.9 to 2.0 fF and 0.2 to 0.3 fF to the slave outputs, and 3.5 and 3.3 fF
to the latch emitter.

With these changes and the slots of note 46, the ``signoff run`` of the
array's configuration read 1.5, 1 and 1.5 mV at typical, slow_cold and
fast_hot, as the one-column slice did in CI. Fourteen masters switched at
+0.5 mV in both directions at typical and slow_cold. At fast_hot twelve
switched at +0.5 mV going up and +1 mV going down, and masters 5 and 13 at
+1.5 and +1 mV. Masters 0 and 15 switched at +1 mV going up and -0.5 mV going
down at typical, as note 41 describes, which keeps the row open. The same
run before note 46 read 2, 1 and 1 mV.


45. Hysteresis bench stopped on the redrawn extraction
------------------------------------------------------

Three of the drawings on the way to note 44 stopped the hysteresis bench at
typical with a timestep too small, at 11.06, 13.06 and 15.06 ns, each in the
latch device of slave 5 just after a rising clock edge, while ngspice
reported a NaN in the temperature limiting of a self-heating device. The
extracted npn13G2 keep the model's thermal node, as note 32 describes. The
same drawings ran through at slow_cold and fast_hot. A copy of the stopped
typical deck, run outside the repository with its step capped at 5 ps, went
past 15.06 ns, and slave 5's outputs and its masters' outputs decided as the
input asked. The drawing of note 44 ran through at all three corners, but a
later drawing may meet the stop again. The drawing was not changed for it,
and its cause in the solver is not traced.


46. Capture setup on the redrawn slice
--------------------------------------

The drawing of note 44 first placed a vote tail beside each slave output, so
that both outputs saw the same surroundings, the converter's PBIAS beside
LEVEL and VDDD beside OUT. The capture bench on its extraction read a setup
margin of 265.7 ps at typical and 197.5 ps at slow_cold, under the 200 ps
row, against 300 and 242 ps on the one-column slice (``signoff sim`` of the
converter's configuration, extracted columns). The converter took 692 and
693 ps from the slave output to FINE8 at slow_cold, against 670 and 669 ps
in note 36. The extraction put 10 fF of each slave output on the vote tail
beside it, which took the slave outputs to 50.7 and 48.3 fF against 45.8 and
47.4 fF, LEVEL at 19.4 fF with 4.2 fF to PBIAS and 3.3 fF to HOLD, and OUT at
14.5 fF with 7.0 fF to VDDD. Each of these nets now has an empty slot or a
net of another section on both sides, VDDD stands at the right end and HOLD
three slots from LEVEL. The extraction then read 46.4 and 44.1 fF on the
slave outputs, 16.7 fF on LEVEL, 15.0 fF on HOLD and 11.1 fF on OUT, and the
capture bench setup margins of 303.3 ps at typical and 251.0 ps at
slow_cold.


47. Latch pair of the array's master in separate instances
----------------------------------------------------------

The masters of note 40 read a sigma of 3.54 mV over their own offsets in the
CI run of that version, where the row needs about 2.35 mV (doc/budgets.rst,
section 1.4). Their latch pair was one npn13G2 instance per device, and the
kit draws one area factor per instance, so the pair carried 3.66 mV of Vbe
difference at the master's outputs. Each device of the pair is now four
separate instances in parallel, which halves that difference. The split adds
no current, because the pair keeps the master's hold tail. The runs below
drew the pair interleaved P N N P P N N P in the one-column slice, above the
input devices. The slice of note 44 draws the four P devices in its left
column and the four N devices in its right one.

The six added rows make the master's column 46 um taller and the drawn columns
627 by 645 um, 0.404 mm2 against 0.375 mm2. Each master output carries 66 to
81 fF of extracted wiring against 54 to 69 fF, and fine_columns.wiring_fF
reads 12.70 pF against 11.92 pF. The earlier figures come from an LVS and
extraction run of the previous commit (array_before). The array's
configuration passed DRC and LVS, caught the missing-via fault and read a
hysteresis of 0, 0 and 0.5 mV at typical, slow_cold and fast_hot (``signoff
run``, array_latch4), against 1.5, 1 and 1.5 mV in note 41. Masters 0 and 15
read 0 mV at each corner, and the 0.5 mV at fast_hot came from masters 2, 5,
8, 11 and 13.

The table below sets the present master beside that of note 40. Every run of
the new master is a ``signoff sim`` outside CI, on the extracted columns,
named by its output folder. The earlier figures are those of the CI run of
that version, with the extracted columns, and the four seeds of note 40.

======================== ======================= ======================= ====================
Figure                   Single latch pair       Latch pair in four      Run
======================== ======================= ======================= ====================
Offset sigma, 4 seeds    3.28 mV                 2.62 mV                 static4_latch4
Offset sigma, 30 seeds   3.54 mV                 2.58 mV                 static30_latch4
dnl_mismatch             1.008 LSB at seed 15    0.945 LSB at seed 18    static30_latch4
Seeds above 0.7 LSB      13                      1                       static30_latch4
aperture_error           0.637, 0.674, 0.613 LSB 0.690, 0.719, 0.680 LSB aperture_*_latch4
coarse_skew              26.6, 24.4, 32.5 ps     40.1, 38.4, 41.7 ps     aperture_*_latch4
capture_setup            242, 288 ps             240, 284 ps             capture_*_latch4
capture_hold             1538, 1447 ps           1544, 1454 ps           capture_*_latch4
======================== ======================= ======================= ====================

Aperture figures are given at typical, slow_cold and fast_hot, and capture
figures at slow_cold and fast_hot. The 480 own offsets of static30_latch4
reach 10.1 mV, and 11 of them lie beyond 6 mV. Its worst INL is 2.21 LSB at
seed 1, against 2.41 LSB in that CI run. The coarse comparators' distance from
the median fine delay grew by 9 to 14 ps, well inside its 100 ps row. At seed
18 the worst code lies between transitions 8 and 9, which the front end alone
makes 1.26 LSB wide. Master 8 reads -7.9 mV there and master 9 +4.1 mV, which
widen the code by 0.43 and 0.22 LSB to 1.91 LSB. The next worst seed reads
0.651 LSB. The budget's sum gives an expected worst of 0.79 LSB for this
master, so the row needs a master sigma nearer 2.35 mV and stays open with
this record.

On the two-column slice of note 44 the latch pair takes 11.72 pF of wiring in
all and 0.340 mm2, against 10.96 pF and 0.320 mm2 without the split, and each
master output carries 76 to 87 fF. The runs of that drawing, each a
``signoff sim`` or ``signoff run`` outside CI on the extracted columns, read
an aperture_error of 0.607 and 0.643 LSB with coarse_skew of 38.1 and
37.0 ps at typical and slow_cold, a capture setup margin of 251.7 ps at
slow_cold, one slave transition in the averaging bench at typical, and a
hysteresis of 0.5, 0.5 and 1 mV at typical, slow_cold and fast_hot in the
bench of note 43. At fast_hot most masters switched half a step higher going
down than going up, which the split did not show on the slice of note 44.


48. Eight input instances per side on the extraction
----------------------------------------------------

With the latch pair of note 47 the row still asked for a smaller master sigma,
so each input device of the master was drawn as eight separate instances in
place of four, P N N P P N N P twice about the middle of the column. The
array's configuration passed DRC and LVS with 14.04 pF of wiring on 0.443 mm2
and read a hysteresis of 0, 0 and 0.5 mV at typical, slow_cold and fast_hot
(``signoff run``, array_input8).

The static bench did not go through on it (``signoff sim``, static4_input8).
Its offset run without mismatch stopped at 26.6 ns with 'timestep too small'
in the encoder clock's converter of the clock buffer after 10 minutes, and the
runs of four seeds each passed the bench's 12 minutes. In a hand copy of the
failed deck the saved clock and converter nodes followed those of the
four-instance master within 5 mV up to the stop, and master 3's track node
within 20 mV, so the circuit worked and the solver did not converge. It took
78,000 Newton iterations for 2,327 accepted points up to 26.6 ns, against
6,900 for 1,408 points over 30 ns on the four-instance master. The extraction
drops the instance parameter selft = 0, so every extracted npn13G2 of the
array keeps its thermal node, and the same deck with selft = 0 added to each
extracted npn13G2 ran 30 ns in 78 seconds. Hand copies of the offset runs of
seeds 1 to 4 with that change read a master sigma of 1.70 mV for eight input
instances against 2.60 mV for four. Those runs are hand copies of the bench's
decks outside the bench, and their figures serve this diagnosis only.

The aperture bench on the extraction then decided the route (``signoff sim``,
aperture_*_input8). aperture_error read 0.926, 1.021 and 0.929 LSB at typical,
slow_cold and fast_hot against its 0.75 LSB row, with a median fine delay of
191 ps against 164 ps, and coarse_skew 67, 66 and 69 ps. The sixteen input
devices double the master's device capacitance on its tap and add their
collectors to its outputs, which the smaller offsets do not repay. The master
keeps four input instances per side. Offset runs of any larger master need the
extraction's npn13G2 without their thermal node.


49. Master loads in a larger area
---------------------------------

The CI run of the version with the latch pair in four instances (design note
47) on the two-column slice read a worst DNL of 0.709 LSB at seed 18 over the
30 seeds, with a sigma of 2.44 mV over the 480 masters' own offsets. Of the
groups that the budget measured one at a time (doc/budgets.rst), the master's
loads gave 1.30 mV at the master of note 38 against 0.5 mV by hand, so like
the latch pair they weigh through the regeneration as well as through the
track gain. The loads were rppd of w = 1 um and l = 1.66 um, the smallest
resistors of the master.

Each load is now 2 um wide and 3.57 um long, four times the area at the same
496 ohm (an operating point of both sizes at typical), which halves its
drawn sigma. The extraction puts 0.2 fF more on each master output, 75.9 to
86.8 fF, 11.77 pF of wiring in all and 0.341 mm2. The static bench over the
30 seeds then read a worst DNL of 0.672 LSB at seed 13 and at most 0.7 LSB at
every seed, with a sigma of 2.33 mV over the 480 own offsets, the largest
6.08 mV, and a worst INL of 2.17 LSB at seed 1. aperture_error read 0.608,
0.645 and 0.607 LSB and coarse_skew 38.4, 37.4 and 39.9 ps at typical,
slow_cold and fast_hot. These are ``signoff sim`` runs outside CI on the
extracted columns. The margin under the row is 0.03 LSB, less than half of
one 2 mV step of the offset run at the taps' slope (0.11 LSB), so the row is
met on this bench by a margin that its reading does not resolve. The CI run
of this version read the same figures, and a typical power of 159.1 mW
against 158.4 mW in the CI run before the change.


50. Crossed corners on the extracted array
------------------------------------------

A ``make crossings`` run of the version of note 49, outside CI, read a
capture setup margin of 141.6 ps at slow_passive_fast (slow MOS with fast
passives, 2.5 V, 27 C), under the 200 ps row. The array's converter took
785 ps from the slave output to FINE8 on the rising edge and 589 ps on the
falling edge there, against 661 and 662 ps at slow_cold, so the rising edge
sets the margin, as the pull-up of note 36 trades one edge against the
other. The aperture bench stopped at fast_hot_low (fast MOS and passives at
2.25 V and 125 C), where the operating point of its transient failed with a
timestep too small, and gave no figure. Neither was traced further, and both
stay on the pending list (Crossed Corners, section 3).


51. Model transitions in the odd folds
--------------------------------------

The first model bench took the model's transition levels from a slow ramp
through the model and the encoder, and the comparators' hysteresis from an
offset run ramped up and then down in 2 mV steps. At fast_hot the model's
transitions 17 to 30 and 49 to 62 lay 0.15 to 0.21 LSB below the schematic's,
and the others within 0.04 LSB (``signoff sim``, model_fast_hot). Those are
the odd folds, where a rising input drives each master's signal down, so the
model's master meets its threshold from above, at its offset less half its
hysteresis. The static bench reads every master from below. The 2 mV steps
also read the fast_hot hysteresis as 1.86 mV on every master, one step, where
the hysteresis bench reads 1 mV.

The agreement row now compares the model's own static levels, each master
met from below as the static bench meets it, and the bench prints the ramp's
difference as ``ramp_error_lsb`` beside it. The offset run of the model bench
ramps over 5 mV either side in 0.5 mV steps, as fine as the hysteresis
bench's window, which read 0.54 and 1.04 mV of hysteresis at typical and
fast_hot, and -0.46 mV at slow_cold. A difference under zero, which the two
grids of ramp steps can give, now reads as none. The agreement then read 0.019, 0.019 and
0.025 LSB at the three corners, and the ramp 0.050, 0.043 and 0.131 LSB
(``signoff sim``, model_typ2, model_sc2 and model_fh2).


52. Model fault on the ring
---------------------------

The first planted fault for the model drew one ring segment, between taps 7
and 8 on the positive side, at twice its length. The model builds the ring
from equal segments of the simulated resistance, so only the schematic moves,
but the schematic's transitions moved by 0.23 LSB at most and the agreement
read 0.2295 LSB, under the 0.3 LSB row (``signoff sim`` on a patched copy,
model_fault). The ring's loads hold each driven node, so a segment changes
only the three taps beside it, by a fraction of its own share.

The fault is now a folding block's reference taken from the neighbouring
ladder tap, tap 56 in place of tap 58 for the third CDP of folding block 1,
a slip of one tap name in the top level. It moves that threshold by one LSB
and read 0.8414 LSB of agreement (model_fault2).


53. Masters' common offset under the static bench's step
--------------------------------------------------------

The model bench's offset run in 0.5 mV steps reads every master's switching
level from below at +1.02 mV at typical, masters 0 and 15 at +0.52 mV, where
the static bench's 2 mV steps read +0.07 mV for all (``signoff sim``,
model_typ2 and the static bench of the same version). A common offset moves
the transitions of even folds one way and of odd folds the other, so the
same front-end sweep with the finer offsets reads a DNL and INL of 0.175 and
0.406 LSB at typical, 0.120 and 0.286 LSB at slow_cold and 0.347 and
0.613 LSB at fast_hot, against 0.126 and 0.331, 0.125 and 0.289, and 0.204
and 0.494 LSB with the static bench's offsets (model_typ2, model_sc3 and
model_fh2 against the CI run of commit 7e29f5b).

A copy of the static bench ramped over its 40 mV in 80 periods, 0.5 mV a
period, was then run over the 30 mismatch seeds at typical (``signoff sim``
of a patched copy outside CI, static_fine, 9 CPU-minutes a seed). Its worst
DNL is 0.696 LSB at seed 16, every seed at most 0.7 LSB, against 0.672 LSB at
seed 13 in 2 mV steps, and its worst INL 2.13 LSB. Every row stays met with
the finer steps, by 0.004 LSB for dnl_mismatch. The static bench in CI keeps
its 2 mV steps, which its 33 runs can afford, so its figures carry up to one
step of offset, about 0.1 LSB, and the figures above are the finer reading.
