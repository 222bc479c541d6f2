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
circuit, and each record begins 40 ns or more after the ramp.

4. Bias reference settling
--------------------------

The bias reference settles within the 50 ns limit at every corner and at both
temperature extremes, but not within the 30 ns budget at slow_cold and at
typical 125 C (up to 44.7 ns at slow_cold, 125 C). The wake boost mirror is
ratioed by its count against short-channel output conductance, so at 2.25 V
the boost ends about 5 percent low and the 12-unit bias master takes about
15 ns to correct it. The limit is met, so the budget miss stays open until the
boost mirror is given longer channels.
