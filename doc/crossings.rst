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

RESULTS_TABLE

3. Findings
-----------

FINDINGS
