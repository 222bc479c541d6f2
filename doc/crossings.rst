.. ==============================================================================
.. crossings.rst        Blocks at the crossed corners of the specification
.. ==============================================================================

NECTAR crossed corners
======================

1. Corners
----------

The three corners of the limits pair slow transistors with slow passives, cold
and low supply, and fast transistors with fast passives, hot and high supply.
The specification's ranges also allow the crossings below, which
``make crossings`` runs outside CI through crossings/nectar_crossings.toml.
That configuration includes signoff/nectar.toml and adds three corners, and
slow_cold is run again beside them.

================= ======= ========= ====== ============ ======= =====
Corner            MOS     npn13G2   R, C   VCCA (V)     T (C)   VDDD
================= ======= ========= ====== ============ ======= =====
slow_cold         ss      wcs       wcs    2.25         -40     1.08
fast_hot_low      ff      bcs       bcs    2.25         125     1.08
fast_passive_slow ff      bcs       wcs    2.5          27      1.2
slow_passive_fast ss      wcs       bcs    2.5          27      1.2
================= ======= ========= ====== ============ ======= =====

Each block's shortest bench runs once at each corner on the schematic,
without mismatch: ref_start and ref_loop for the bias reference, hysteresis
and averaging for the fine comparators, capture for the converter and the
encoder clock, aperture for the front end, and static for the DC sweep with
the comparator offsets.

2. Results
----------

The table below gives what one ``make crossings`` run gave. A dash means that
the bench did not run at that corner in this version, and the reason follows
the table.

======================= ============== ============== ================= =================
Bench and figure        slow_cold      fast_hot_low   fast_passive_slow slow_passive_fast
======================= ============== ============== ================= =================
ref_start, ns           44.3           34.6           35.1              35.2
ref_loop, dB            9.33           9.62           9.66              9.34
hysteresis, mV          0              0              0                 no figure
averaging, transitions  1              1              no figure         no figure
capture setup, ps       818            702            873               no figure
capture hold, ps        1079           1075           1067              no figure
aperture error, LSB     0.932          0.820          0.902             0.884
coarse skew, ps         28.9           42.1           42.8              29.8
static DNL, LSB         0.117          0.215          0.138             no figure
static INL, LSB         0.281          0.470          0.389             no figure
======================= ============== ============== ================= =================

The ref_start figure is the worse of -40 C and 125 C. The slow_cold column of
the static bench comes from the CI run of this version, and the capture runs
were made with 60 ps clock edges, before the capture bench took 100 ps edges
(design note 19).

3. Findings
-----------

The converter does not switch where slow transistors meet fast passives
(slow_passive_fast). Its PMOS tail sits 73 mV from VCCA, deep in triode, and
its level node reaches 0.97 V, where the level NMOS needs more to beat the
pull-up. The encoder clock then never toggles, so the capture, hysteresis,
averaging and static benches give no figure there. This is design note 17,
and the case is listed in signoff/pending as converter_crossing.

The averaging bench finds no operating point at fast_passive_slow, where its
transient operating point stopped on a timestep too small. The other benches
run there and meet their rows, so this is taken as a convergence failure of
the bench's held slave states and is listed with the converter case.

The aperture error misses its 0.75 LSB at every crossing, as it does at the
three corners of the limits. The reference, the coarse skew and the static
linearity meet their rows at every corner where they ran.
