.. ==============================================================================
.. budgets.rst        Matching budget and current table
.. ==============================================================================

NECTAR budgets
==============

1. Matching
-----------

1.1 Kit draws
~~~~~~~~~~~~~

The kit draws mismatch once per instance. An npn13G2 takes an area factor of
1 with a sigma of 10 percent whatever its Nx, which moves its Vbe by 2.59 mV
of sigma at 27 C and a pair of single instances by 3.66 mV. Only separate
instances in parallel reduce it, as 1 over the root of their count. The
resistors and MOS scale with area. A deck of 200 separate instances of each
device at typical, with the kit's mismatch sections, gave the relative sigmas
below for the sizes that the matched groups use.

================================== =================
Device                             Sigma
================================== =================
rppd w = 1 um, l = 3.58 um         0.92 %
rppd w = 12 um, l = 1.8 um         0.33 %
rsil w = 2 um, l = 24 um           0.21 %
rsil w = 1.5 um, l = 70 um         0.14 %
HV NMOS w = 10 um, l = 0.5 um      2.1 % of current at 1 V gate
HV NMOS w = 20 um, l = 1 um        0.87 % of current at 1 V gate
npn13G2, Nx = 1                    10.7 % of current at equal Vbe
================================== =================

1.2 Front end
~~~~~~~~~~~~~

Each group of the front end was measured by the DC sweep of the static bench,
run at typical over 30 seeds with the kit's draw switched off (``mm_ok = 0``)
on every device outside the group. The sweeps ran outside CI. A transition's
sigma is taken over its 63 levels and 30 seeds after each run's mean is
removed, and the DNL sigma is that of the change in DNL against the matched
sweep. The first pair of columns holds the front end of the landed design
with its degenerated post-amplifier, and the second pair the present one
without degeneration (design note 35), where it was run.

=============================== ======== ========= ========= ========= =========
Group                           Per side Landed    Landed    Present   Present
                                         T (LSB)   DNL (LSB) T (LSB)   DNL (LSB)
=============================== ======== ========= ========= ========= =========
CDP input and reference devices 4        0.193     0.052     0.194     0.053
CDP tails                       6 units  0.080     0.018
Centring current                4        0.026     0.007
Folder loads                    1        0.074     0.018
Folder followers and sinks      8        0.242     0.057     0.243     0.058
Post-amplifier input pair       8        0.251     0.056     0.251     0.057
Post-amplifier tails, loads,    1        0.045     0.011
cascodes and degeneration
Ladder segments                 1        0.009     0.001
Interpolator ring segments      1        0.004     0.002
All groups together                      0.377     0.097     0.440     0.107
=============================== ======== ========= ========= ========= =========

The groups add in quadrature to 0.100 LSB of DNL, against 0.097 for all
drawn together. A CDP's offset by hand is the Vbe difference of a pair of
four instances against each of its two pairs, 2.59 mV or 0.21 LSB at the
input, where the sweep reads 0.19. The folder's followers and the
post-amplifier's pair sit behind the folder's gain of about 0.6 and weigh as
much as the CDPs. Front-end offsets move neighbouring transitions together,
through the ring's interpolation, so they reach the DNL at about a quarter of
their transition sigma. The front end alone gives a worst DNL of 0.34 LSB
(landed) and 0.44 LSB (present) over the 30 seeds.

1.3 Masters
~~~~~~~~~~~

A master's offset acts at its own tap, against the taps' slope at their
crossings, 18.9 mV per LSB at typical in the present front end (13.7 in the
landed one). Each transition of the converter is the median of its master's
and its two neighbours' levels, which equals its own master's level unless an
offset passes a neighbour's transition. The static bench reads every master's
decision at its latch edges in 2 mV steps, which adds 0.58 mV of sigma to
each reading. The groups below were measured by the offset run of the static
bench with the draw switched off outside the group, on the extracted columns,
outside CI.

The table below gives each group's sigma at the tap in mV. The hand column
takes the kit's Vbe draw of the group's instances. The measured columns are
the landed master of 150 uA into 1 kohm (design note 28), the master of
200 uA into about 500 ohm (design note 38), the master of 300 uA into the
same load (design note 40), the same master with its latch pair as four
separate instances per device (design note 47), and the present one, whose
loads have four times the area (design note 49). The rows of all groups are
the static bench's own offset runs with every draw on.

=========================== ======== ====== ========== ========== ========== ========== ==========
Group                       Per side Hand   150 uA,    200 uA,    300 uA,    300 uA,    300 uA,
                                            1 kohm     500 ohm    500 ohm    latch 4    loads 4x
=========================== ======== ====== ========== ========== ========== ========== ==========
Input pair                  4        1.83   1.80 (1)   1.91 (4)
Latch pair                  1        3.66   2.67 (2)   5.51 (4)
Latch pair                  4        1.83
Loads, w = 1 um             1        0.5    0.71 (1)   1.30 (4)
Loads, w = 2 um             1        0.25
All groups together                         3.14 (30)  5.74 (28)  3.54 (30)  2.58 (30)  2.33 (30)
=========================== ======== ====== ========== ========== ========== ========== ==========

The seeds of each run are given in brackets. The 30 seeds of the 300 uA
master with a single latch pair are those of the CI run of that version, and
the other runs were made outside CI. The 30 seeds of the master with the
latch pair in four come from the run static30_latch4 of design note 47 on
the slice of one device column, and its first four seeds alone read 2.62 mV.
The CI run of that master on the two-column slice read 2.44 mV. The present
master's 30 seeds come from the run static30_loads of design note 49. Neither
master's groups were measured one at a time. The latch pair's
hand figure is its Vbe difference at the master's outputs. Divided by the
track gain it would be 1.3 mV at 2.9 and 1.9 mV at 1.9, so the single latch
pair weighed about twice what the track gain alone explains, because it
starts to regenerate before the track output has settled to its full gain.
Its share rose with the smaller track gain of the 200 uA master and fell back
at 300 uA. Four instances per latch device took the masters' sigma from 3.54
to 2.58 mV, and loads of four times the area from 2.44 to 2.33 mV on the
two-column slice.

1.4 Sum
~~~~~~~

A transition carries its master's offset and the front end's share, so the
DNL of codes whose masters are independent has a sigma of the root of the
front end's DNL variance plus twice the master's variance in LSB. The worst
of 30 seeds times 63 codes, 1,890 draws, is expected at 3.56 sigma. The table
below sets that estimate beside the static bench.

==================================== ============ ========== ============ ============
Design                               Front end    Masters    Expected     Measured
                                     DNL (LSB)    (LSB)      worst (LSB)  worst (LSB)
==================================== ============ ========== ============ ============
Landed, 13.7 mV per LSB              0.097        0.229      1.20         1.122 (30)
200 uA masters, 18.9 mV per LSB      0.107        0.304      1.58         1.279 (28)
300 uA masters, 18.9 mV per LSB      0.107        0.187      1.02         1.008 (30)
Latch pair in four, 18.9 mV per LSB  0.107        0.137      0.79         0.945 (30)
Same on the two-column slice, CI     0.107        0.129      0.76         0.709 (30)
Loads of four times the area         0.107        0.123      0.73         0.672 (30)
==================================== ============ ========== ============ ============

The median of three bounds a master's offset where it passes a neighbour's
transition, which lowers the worst below the estimate where offsets are
large. The master with the latch pair in four lay above its estimate on the
slice of one device column. Its worst code, at seed 18, was 1.26 LSB wide
from the front end alone and was widened by two neighbouring masters at -7.9
and +4.1 mV, and the next worst seed read 0.651 LSB (run static30_latch4, a
``signoff sim`` of the static bench outside CI). On the two-column slice the
CI run of that version read 0.709 LSB at seed 18. With the loads of four
times the area (design note 49) every seed reads at most 0.7 LSB, the worst
0.672 LSB at seed 13, in the run static30_loads outside CI. The last row
comes from that run, and the CI run of commit 7e29f5b gives its own figure in
the README.

The row asks 0.7 LSB, which needs a DNL sigma of 0.197 LSB, so a master
sigma of 2.35 mV at 18.9 mV per LSB with the present front end. The present
master reads 2.33 mV, on that edge. Eight
separate instances per input device would take the masters to about 2.0 mV
by the hand figures and the expected worst to 0.66 LSB. That master was
drawn, and its aperture_error read 0.93 to 1.02 LSB against the 0.75 LSB row,
while the static bench's offset run did not go through on it (design
note 48). Each instance added to a master output brings about 7 fF, on
outputs that carry 76 to 87 fF of wiring with the present latch pair, so
these routes carry their cost in aperture and hysteresis.

2. Current
----------

The table below sums every change of current against the typical power of
the landed design. Counted currents take 50 uA per tail unit.

=============================================== ========== ========== ========================
Change                                          VCCA (mA)  Power (mW) Row served
=============================================== ========== ========== ========================
Landed design, CI of 53fb336                    61.6       156.7
Dummy columns unbiased, measured                -1.80      -4.50      power, tap loads
Array's masters from 3 to 4 units, counted      +0.80      +2.00      aperture_error
Array's converter, level mirror and pull-up     0          VDDD only  capture_setup
Post-amplifier without degeneration             0          0          dnl_mismatch
Tree with the changes above, sine at typical    60.67      154.7
Array's masters from 4 to 6 units, counted      +1.60      +4.00      dnl_mismatch, aperture
Previous version, sine at typical in CI         62.20      158.5
Latch pair in four and wider loads, counted     0          0          dnl_mismatch
Two-column slice                                0          0          aperture_error
This version, sine at typical in CI             62.43      159.1
=============================================== ========== ========== ========================

The dummies' current was measured by a 20 ns bench of the extracted columns
at typical, outside the repository, and the tree's total by the sine bench of
``signoff run`` outside CI. This version's total comes from the sine bench of
the CI run, with 0.91 mA of VDDD and 1.94 mW of encoder power, and leaves
0.9 mW under the 160 mW row. It draws 0.26 mA more from VCCA than the CI run
of the version before the wider loads, whose only change was the loads,
which was not traced. The fine clock buffer's followers stay at 1.5 mA each, so
the spine takes no current beyond the landed design (design note 37).
