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

The table below gives what one ``make crossings`` run gave on the first
converter, with the cells that the converter's fix changed (design note 22)
run again by ``signoff sim`` at their corner: capture at all four corners,
averaging at slow_cold and the two passive crossings, hysteresis and static at
slow_passive_fast.

======================= ============== ============== ================= =================
Bench and figure        slow_cold      fast_hot_low   fast_passive_slow slow_passive_fast
======================= ============== ============== ================= =================
ref_start, ns           44.3           34.6           35.1              35.2
ref_loop, dB            9.33           9.62           9.66              9.34
hysteresis, mV          0              0              0                 0
averaging, transitions  1              1              1                 1
capture setup, ps       803            855            817               704
capture hold, ps        1085           1077           1070              1083
aperture error, LSB     0.932          0.820          0.902             0.884
coarse skew, ps         28.9           42.1           42.8              29.8
static DNL, LSB         0.117          0.215          0.138             0.105
static INL, LSB         0.281          0.470          0.389             0.262
======================= ============== ============== ================= =================

The ref_start figure is the worse of -40 C and 125 C. The slow_cold column of
the static bench comes from the CI run of the previous version. The capture
runs take 100 ps clock edges (design note 19).

3. Findings
-----------

On the first converter the encoder clock never toggled at slow_passive_fast,
because the converter's level reached only 0.97 V against the level NMOS's
pull-up (design note 17). The converter now mirrors its pair current into the
level NMOS (design note 22), and every bench runs at that corner. Its rising
edge there is the slowest of all corners at 422 ps, and the capture bench still
holds 704 ps of setup margin.

The averaging bench found no operating point at fast_passive_slow while its
slave outputs were clamped with .ic. With a 1 Tohm shunt on every node it
finds it (design note 23), and reads one transition at both passive
crossings.

The aperture error misses its 0.75 LSB at every crossing, as it does at the
three corners of the limits. The reference, the coarse skew and the static
linearity meet their rows at every corner.

These runs were made before the master loads went to 1 kohm (design note 28)
and before the hysteresis bench started from a supply ramp and read before
the next latch edge (design note 29). They have not been run again since,
and in particular not with the extracted fine columns, which the crossed
corners' configuration now takes through signoff/nectar.toml, nor with the
array's own master and converter of design notes 36 and 40.
