.. ==============================================================================
.. design_review.rst        Plan review findings and their cover
.. ==============================================================================

NECTAR plan review
==================

1. Scope
--------

The plan was reviewed before any circuit existed by reviewers who had only the
specification and the plan. They worked concrete cases by hand and with
one-device ngspice checks of the kit, and no circuit was simulated. A second
set of cases was found later by reading the plan and the specification. The
plan was fixed after the first review, and the second set was taken with the
first landing of transistors. A third set, findings 12 to 16, comes from
reruns of four benches of the first landed converter and three diagnostic
decks of its blocks, and was taken with the corner and mismatch work. A
fourth set, findings 17 to 27, comes from reruns of the converter with the
drawn fine columns extracted, the offset bench with the masters' outputs
saved, and a reading of that work with hand arithmetic. It was taken with the
converter's move onto the extracted array.

2. Findings
-----------

The table below lists every finding, its fix in the plan or the design, and the
bench or run that covers it. A bench named here runs in CI unless the pending
list says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - S0 and S1 come from inverted FB0 and rise in odd folds while S2 to S15
       fall, so 63 of 64 codes decode wrongly.
     - serious
     - The interpolator takes S0 and S1 with their sides swapped, so every S
       rises in even folds and the twist of the cyclic code sits between
       positions 15 and 0.
     - function, encoder_bench
   * - 2
     - The outer CDPs of a folder have a neighbour on one side only, which
       moves folds 0 and 3 by up to 1.5 LSB at 125 C.
     - serious
     - One dummy CDP 16 LSB beyond each end of every folder, fed from a
       96-segment ladder with full scale on taps 16 to 80.
     - static (dnl, inl), function
   * - 3
     - The merge f = n - [p >= 8] switches where a fold-centre comparator
       trips, so a coarse lag of 100 ps gives 16-LSB errors in the sine.
     - serious
     - The fold parity comes from the cyclic code, and f is whichever of n - 1
       and n has that parity.
     - encoder_bench (coarse thresholds moved by 4 LSB), function, sine
   * - 4
     - An npn pair fed from an emitter follower sees 1.9 V collector-emitter
       at 2.75 V and -40 C, and the x8 device of the reference core 2.07 V.
     - serious
     - Every pair fed from an emitter follower is cascoded, and the reference
       core has a cascode or an rsil drop.
     - vce
   * - 5
     - Folder gain near 0.55 and a single-instance preamplifier give a worst
       DNL of 1.6 to 2.1 LSB over 30 seeds.
     - serious
     - A cascoded post-amplifier per folding block ahead of the interpolator,
       and separate parallel instances of the matched devices.
     - static at 30 seeds (dnl_mismatch)
   * - 6
     - Above k = 63 all fine bits have crossed and the fold count wraps, so
       code 63 and OVR never appear.
     - serious
     - Range comparators at k = 0 and 64 take priority, and the fold number is
       carried in three bits and saturated.
     - function (ramp to 1.25 FS), encoder_bench
   * - 7
     - The bias lines hold tens of picocoulombs of tail gate charge and slew
       too slowly from the reference alone, so wake-up reaches 111 to 126 ns.
     - serious
     - A one-shot drives the bias lines from a low-impedance replica for about
       10 ns after power-down is released.
     - wake, ref_start
   * - 8
     - Eighteen whole-converter runs per CI pass at 15 minutes each exceed the
       CI time.
     - serious
     - The vce bench takes short points, the averaging fault reruns only its
       own bench, and one whole run was timed at the first landing.
     - CI time of the first landing
   * - 9
     - A 5-to-1 extrapolation for codes 1 and 62 reads a folder in its
       compressed region.
     - minor
     - Removed with the dummy CDPs of finding 2.
     - static
   * - 10
     - In power-down the comparator and clock converters conduct no current,
       so their CMOS outputs float and the standard-cell inputs they drive can
       draw current from VDDD that no row reads.
     - serious
     - Every converter output, the encoder clock included, is held low while
       PD is high. The sleep bench reports the VDDD current and the largest
       distance of any converter output from its rail.
     - sleep (iddd_ua, output_float_mv)
   * - 11
     - An extraction of capacitance alone cannot show clock skew along the
       fine array's spine, so the sine row reads the same for a resistive
       spine as for an ideal one.
     - serious
     - The spine is drawn in one segment per column, and the layout script
       writes fine_array, which joins the segments through their resistance
       computed from the drawn geometry. The sine bench reports the largest
       clock skew between any two comparator columns against 3 ps.
     - sine (spine_skew), on the schematic of the columns until the converter
       takes their extraction
   * - 12
     - The slaves turn transparent on the rising clock edge, and their
       collapsing outputs couple back through the voting devices into the
       masters with the sign of the old decision, so every comparator
       switches about 6 mV late in both directions and DNL reads 1.1 LSB.
     - serious
     - An off npn13G2 beside each voting device cancels the coupling. The
       master runs at 1 kohm and 150 uA so that its drawn outputs recover
       within the track half, and the drawn slices keep each pair of master
       tracks clear of switching nets on both sides (design note 28).
     - hysteresis (hysteresis) on the schematic and on the extracted columns
       in the array's configuration, static (dnl, inl)
   * - 13
     - The sine misses at fast_hot by 4 LSB of aperture spread and one
       18 LSB merge error, with interpolator delays of 73 to 152 ps against
       50 to 63 ps in the coarse preamplifiers.
     - serious
     - Post-amplifier current, degeneration and load scaled by three, ring
       segments cut to 90 ohm and then 45 ohm, coarse preamplifier devices
       split into four instances, which brings the coarse path within 55 ps
       of the fine. Later
       sine errors at typical were comparator changes that the encoder's
       co-simulation dropped at the clock edge (design note 21), and its
       output delay is now 200 ps. The reviewed version's 18 LSB error was not
       run again to see whether it had the same cause.
     - aperture (aperture_error, coarse_skew), sine
   * - 14
     - No code at slow_cold, because the encoder clock's converter does not
       complete its swing in half a period.
     - serious
     - The reference core was starved at slow_cold by its power-down switch,
       which now sits in its own well, and the converter was rebuilt with a
       shorter chain after its HV PMOS pair.
     - function, capture (capture_setup, capture_hold), ref_start
   * - 15
     - CI took 97 of its 120 minutes, with 27 CPU-minutes a whole-converter
       run and 5 a static run.
     - serious
     - KLU, a converter of 12 MOS instead of 19, a bench bias and a shorter
       ramp in the offset bench, one clock period a step in the averaging
       bench, shorter wake runs and earlier records in the sine and function
       benches.
     - CI time in the verification notes
   * - 16
     - The converter and master are copied into three blocks, 12 of 30
       mismatch runs stop, the averaging bench stops at fast_hot, and the
       reference loop bench finds the zero-current state at slow_cold.
     - moderate
     - The master and converter are leaf cells of their own, the averaging
       bench sets the held slave states, the hysteresis bench ramps its
       supplies from zero, and the reference core runs at slow_cold with no
       nodeset.
     - static at 30 seeds (dnl_mismatch), averaging, ref_loop
   * - 17
     - The offset bench gives every comparator the same ramp, so each slave
       switches at the median of its three masters' offsets and not at its own
       master's. The DNL over 30 seeds read 0.752 LSB where each master's own
       offset gives about 1.2 LSB.
     - serious
     - The offset run reads every master's decision at its latch edges on one
       ramp of plus and minus 20 mV, and each transition takes the median of
       its master's and its two neighbours' transitions, as the slaves form it.
     - static at 30 seeds (dnl_mismatch), unit tests of the static bench
   * - 18
     - The matching budget divided each master's offset by a gain of about 3.5
       ahead of it, where the taps carry 13.7 to 14.5 mV per LSB, and it left
       out the master's latch pair.
     - serious
     - A budget of every matched group in doc/budgets.rst, and the post-
       amplifier without degeneration, which raises the taps' slope to 18.9 mV
       per LSB. The row is still open.
     - static at 30 seeds (dnl_mismatch)
   * - 19
     - With the extracted columns the sine reads 2 LSB at slow_cold, and its
       SINAD falls to 29.8 dB, which the largest code error hides.
     - serious
     - The converter's configuration simulates the extracted columns in every
       bench, the sine benches print SINAD and effective bits, and the capture
       and aperture fixes of finding 20.
     - sine, sine750
   * - 20
     - The extracted array is too slow for its capture. The setup margin is 83
       ps at slow_cold, FINE7 misses a transition at fast_hot, and
       aperture_error reads 0.87 to 0.91 LSB.
     - serious
     - The array has its own master (200 uA into about 500 ohm) and converter
       (two-to-one level mirror, wider pull-up and inverter), and the capture
       bench drives the columns through the spine and steps its input after the
       far columns latch.
     - capture (capture_setup, capture_hold), aperture (aperture_error,
       coarse_skew)
   * - 21
     - The drawing's wiring comes from its shape. Every device of a slice
       stands in one column beside 32 track slots, which gives 12.0 pF of
       wiring and 55 to 72 fF on each master output.
     - moderate
     - Not fixed. The slice is not yet redrawn in several columns with local
       wiring, and the master's load was lowered instead (finding 20).
     - fine_columns.wiring_fF in the array's configuration, pending list
   * - 22
     - With power-down held 300 ns at slow_cold, wake-up might take longer than
       after the bench's 5 ns power-down.
     - minor
     - None needed. The review's run read 17 ns, as the bench does.
     - wake
   * - 23
     - Restoring the masters' gain and aiming at 0.6 LSB could not reach the
       row by the budget's own arithmetic.
     - serious
     - The budget in doc/budgets.rst names the groups and the gain that the row
       needs.
     - static at 30 seeds (dnl_mismatch)
   * - 24
     - A larger master load raises the time constant that sets hysteresis and
       aperture on the extraction.
     - moderate
     - The master's load went down, to about 500 ohm at 200 uA.
     - hysteresis, aperture
   * - 25
     - Holding the neighbours at one LSB does not give a master's own offset,
       because a neighbour whose offset passes the hold votes the wrong way and
       the held pattern reverses in odd folds.
     - moderate
     - The offset run reads the masters themselves and forms the medians from
       their own offsets (finding 17).
     - static, unit tests of the static bench
   * - 26
     - Every run on the extraction puts CI near 70 minutes.
     - moderate
     - The times of each bench and the cuts tried are in doc/verification.rst.
     - CI time in the verification notes
   * - 27
     - The current that the spine and the masters need has no source inside a
       3.3 mW margin, except the dummy columns.
     - moderate
     - The dummy columns are drawn but unbiased, which frees 1.8 mA, and the
       current table in doc/budgets.rst sums every change.
     - sine (power)
