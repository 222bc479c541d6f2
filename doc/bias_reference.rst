.. ==============================================================================
.. bias_reference.rst        Bias reference design and bench results
.. ==============================================================================

==============
Bias Reference
==============

1. Design
=========

The bias reference sets the current of every HV NMOS tail in the converter.
Its core is a delta-Vbe cell of one npn13G2 against eight separate npn13G2
instances, closed by an HV PMOS mirror, so each branch carries VT ln(8) over
an rsil resistor of about 1.1 kohm. The 3100 ppm/K coefficient of rsil nearly
cancels the PTAT rise of VT, and the unit tail current stays within 3 percent
from -40 to 125 C at the typical process. An rppd drop of 8 kohm in the
collector of the eight-fold device keeps its Vce at or below 1.36 V at 2.75 V
and its base-collector junction reverse-biased at 2.25 V.

The mirror feeds twelve diode-connected unit tails (the bias master) on NBIAS,
so a unit tail (``sg13_hv_nmos`` w=10u l=0.5u) at NBIAS sinks the core
current of 50 uA. A thirteenth copy feeds one unit diode, the replica
reference, which settles within a few nanoseconds because it carries no line
load. A start-up device pulls the mirror gate down until the replica carries
about 10 uA, and then rests with about 5 uA of static current.

PD is level-shifted to VCCA by a cross-coupled HV latch. In power-down the
mirror gate is pulled to VCCA, and the npn bases, NBIAS and the replica are
pulled to VSS, which leaves no DC path from VCCA.

The wake boost is needed because NBIAS carries about 30 pC of gate charge for
1,100 unit tails. A one-shot from the level shifter (an rppd and MOS-gate
timer behind a NOR gate) raises BOOST for about 16 ns after PD is released,
and also during a supply ramp with PD low. While BOOST is high, 100 replica
units join the master on NBIAS and a PMOS mirror, fed from the replica
reference, drives 4.7 mA into their drains. The line then settles through
about 1/(112 gm) instead of 1/(12 gm). Gate and drain of the replica units
leave the line together, so the hand-over to the master moves NBIAS by only a
few millivolts. No boost branch conducts once the timer has charged.

The block draws about 0.75 mA from VCCA at the typical corner, about 9 mA
during the boost, and 6 to 77 nA in power-down.

2. Ports
========

The block has the following ports.

======== ========= ==========================================================
Port     Direction Description
======== ========= ==========================================================
VCCA     supply    Analog supply, 2.25 to 2.75 V
VDDD     supply    Logic supply, 1.08 to 1.32 V, for the PD input stage
VSS      ground    Common ground
PD       input     VDDD CMOS, high is power-down
NBIAS    output    Gate line of every unit tail, 0 V in power-down
======== ========= ==========================================================

3. Results
==========

The figures below come from the schematic, with every bench loading NBIAS by
1,100 unit tails whose drains sit at 1.0 V. The start-up bench ramps both
supplies from 0 in 10 ns with PD low, asserts PD at 300 ns and releases it at
600 ns. Its settling time is the later of the two events, taken as the last
moment at which the core current (read as the Q2 emitter voltage) or the load
current lies outside 1 percent of its final value. The loop bench opens the
self-bias loop at the gate of the mirror device that feeds Q1 with a 1 MH
inductor and reports the margin of the peak loop gain below unity. The
ref_start row runs at -40 and 125 C at each corner, as the limits ask.

============ ====== ========= ========= ======= ======= ======= ===========
Corner       Temp   settle_ns gain      unit    load    PD      Q2 Vce
                              margin dB uA      mA      uA      V
============ ====== ========= ========= ======= ======= ======= ===========
typical      -40 C  22.7                48.9    53.8    0.004   1.08
typical      27 C   26.6      9.5       50.1    55.1    0.006   1.08
typical      125 C  34.1                51.5    56.6    0.034   1.09
slow_cold    -40 C  37.1      9.3       42.0    46.2    0.001   0.79
slow_cold    125 C  44.7                44.3    48.7    0.019   0.82
fast_hot     -40 C  30.4                57.7    63.5    0.006   1.35
fast_hot     125 C  26.0      9.7       60.8    66.9    0.077   1.35
============ ====== ========= ========= ======= ======= ======= ===========

The loop bench ran at each corner's own temperature. The typical row at
27 C comes from the start-up deck run at the corner's nominal temperature.
The table above was run before the power-down switches of the core were
added (section 4).

4. Power-down switches of the core
==================================

The vce bench of the whole converter found 2.75 V across the eight-fold core
device in power-down, because the mirror gate sat at VCCA and the bases at
VSS. An HV PMOS in series with the 8 kohm collector drop now opens in
power-down, and an HV NMOS holds the collectors at VSS. The table below comes
from the schematic in the continuous-integration run of commit 60cd106.

============ ====== ========= =========
Corner       Temp   settle_ns gain
                              margin dB
============ ====== ========= =========
typical      -40 C  22.8
typical      125 C  34.2
typical      27 C             9.52
slow_cold    -40 C  38.3
slow_cold    125 C  44.3
slow_cold    -40 C            9.33
fast_hot     -40 C  30.7
fast_hot     125 C  26.1
fast_hot     125 C            9.71
============ ====== ========= =========

Every start-up run meets the specification's limit of 50 ns, and the loop
bench gives a margin at every corner. The start-up budget of 30 ns is missed
in four of the six runs. The whole-converter vce bench reads 1.307 V at
typical, 1.410 V at slow_cold and 1.290 V at fast_hot at 2.75 V, with
power-down among its points, in the same run.
