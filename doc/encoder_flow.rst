.. ==============================================================================
.. encoder_flow.rst        Encoder place and route, timing and power
.. ==============================================================================

1. Encoder implementation
=========================

1.1 Flow
--------

The encoder is placed and routed by the stock OpenROAD-flow-scripts platform
ihp-sg13g2, driven by one script (``scripts/encoder_flow.sh``, or ``make
flow``) with its work under build/flow. Yosys reads the RTL through its slang
frontend and maps it onto the typical library. The flow then repairs timing at
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners together, with
0.1 ns of margin on setup and hold so that the 5% derate of the sign-off timing
is covered. The clock tree has at most 8 sinks per cluster, because the
Liberty fanout limit of 8 binds the tree too. Routing tracks follow the cell
pin grid, 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and global
routing reduces every layer's capacity by 30%. Empty sites take filler cells
and no decap cells. At 35% core utilization the die is 140.7 um square and
the placed cells cover 4443 um2.

1.2 Constraints
---------------

The clock is 500 MHz on CLK. DCLK is declared as a clock generated from CLK
through combinational logic only, so D and OVR are timed against the DCLK edge
that reads them. The port constraints are as follows.

=============== ============= ========== ========== ================================
Port            Reference     Max (ns)   Min (ns)   Basis
=============== ============= ========== ========== ================================
FINE, COARSE    CLK rising    0.5        0.3        Comparators switch 0.4 ns after
                                                    CLK rises
D, OVR          DCLK rising   0.2        -0.2       0.1 ns setup or hold at the
                                                    receiver, 0.1 ns skew
PD              none          2.0        no check   Asynchronous clear, release
                                                    synchronised inside
=============== ============= ========== ========== ================================

Inputs are driven by sg13g2_buf_4 and outputs carry 10 fF.

1.3 Timing and routing results
------------------------------

After the flow the script times the routed netlist in OpenSTA, one corner per
session, with the flow's extracted parasitics, propagated clocks and a derate
of 0.95 early and 1.05 late. The figures below come from ``signoff sim
signoff/nectar.toml encoder_flow --corner typical``, which took about 3 minutes
on two cores. Recovery and removal of the internal reset are part of the setup
and hold figures.

=============================== ========== ========== =================================
Figure                          Slow       Fast       Worst path
=============================== ========== ========== =================================
Setup slack (ns)                0.202      0.569      fine_q[15] to even_fold_q, slow
Hold slack (ns)                 0.277      0.117      coarse_q[5] to above_range_q, fast
Router DRC violations           0                     after detailed routing
Antenna violations              0                     after detailed routing
=============================== ========== ========== =================================

The flow's ``make lvs`` fails as installed and was not run, nor was a KLayout
DRC of the GDS. The typical corner is not timed.

1.4 Power
---------

``scripts/encoder_power.sh`` gives the encoder power from OpenSTA at the
typical corner (1.20 V, 25 C). It takes a file of input activities, one line
per input port other than CLK with its toggles per clock cycle, and the clock
period in ns. It reads the flow's synthesised netlist while that is newer than
the RTL, and otherwise synthesises one with Yosys on the typical library. The
clock is ideal, so the clock tree and the wires of the routed block are not
counted.

The hand-written activity file in tests/cases (0.42 on each fine bit, 0.20 to
0.25 on the fold centres, 0.02 on the range bits, PD still) gives the following
figures at 2.0 ns.

=============================== ==================
Netlist                         Power (mW)
=============================== ==================
Flow synthesis                  2.015
Yosys run in the script         1.839
=============================== ==================

The two netlists hold 212 and 214 cells. The flow's synthesis maps against the
clock period and adds 14 buffers on nets of high fanout (up to sg13g2_buf_16),
which the script's own run, with no delay target, leaves out.
