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

Each block's shortest bench runs once at each corner without mismatch, with
the fine columns extracted as in the converter's configuration. The benches
are ref_start and ref_loop for the bias reference, hysteresis and averaging
for the fine comparators, capture for the converter and the encoder clock,
aperture for the front end, and static for the DC sweep with the comparator
offsets.

2. Results
----------

The table below gives what one ``make crossings`` run gave on the version of
the CI run of commit 7e29f5b, with the extracted fine columns, outside CI.
The hysteresis run at slow_passive_fast was made by ``signoff sim`` of the
same configuration beside it, to finish sooner. A dash means that the run
gave no figure.

======================= ============== ============== ================= =================
Bench and figure        slow_cold      fast_hot_low   fast_passive_slow slow_passive_fast
======================= ============== ============== ================= =================
ref_start, ns           44.3           34.6           35.1              35.2
ref_loop, dB            9.33           9.62           9.66              9.34
hysteresis, mV          0.5            1              0.5               0.5
averaging, transitions  1              1              1                 1
capture setup, ps       251            272            355               142
capture hold, ps        1529           1411           1446              1491
aperture error, LSB     0.645          \-             0.625             0.605
coarse skew, ps         37.4           \-             38.8              38.6
static DNL, LSB         0.125          0.206          0.143             0.112
static INL, LSB         0.289          0.487          0.396             0.272
======================= ============== ============== ================= =================

The ref_start figure is the worse of -40 C and 125 C.

3. Findings
-----------

The capture setup margin misses its 200 ps at slow_passive_fast, with
141.6 ps. There the array's converter took 785 ps from its slave output to
FINE8 on the rising edge and 589 ps on the falling edge, against 661 and
662 ps at slow_cold. The rising edge is the slower one there, and design
note 36 chose the converter's 0.9 um pull-up between the rising and falling
edges at the three corners of the limits. The cause at this crossing was not
traced further. The aperture bench gave no figure at
fast_hot_low, where the operating point of its transient failed with a
timestep too small. Both stay on the pending list, with design note 50.

The reference, the averaging, the hysteresis, the coarse skew and the static
linearity meet their rows at every crossing, and the aperture error at the
three crossings that ran. The crossings run without mismatch and only these
benches, so the whole-converter rows of sine, function, wake, vce and power
have not been run there.
