.. ==============================================================================
.. verification.rst        Sign-off runs and their time in CI
.. ==============================================================================

NECTAR verification
===================

1. Flow
-------

The continuous-integration script installs what it uses, checks that the
machine's tools are there, runs ``make`` (the encoder for co-simulation and
the fine array's GDS) and ``make test``. That target runs the unit tests of
the project's measurements and then ``signoff run`` on signoff/nectar.toml and
signoff/fine_array.toml side by side, each into its own log, and prints both
logs. The script then draws the datasheet's plots from the converter's run
folder into build/plots and prints the pending list. The converter's
configuration simulates every analog block as a schematic at the three
corners of the limits, with the encoder in Icarus, runs the model bench and
the encoder benches, and the array's configuration checks the drawn array by
DRC and LVS and simulates its extraction.

2. Time of each bench
---------------------

The table below gives the minutes of each run in the CI run of commit
a0f6a9b on a clean clone with 8 cores, beside the totals of the CI run of
commit 60cd106, the first with the model, and of commit 7e29f5b, the last
before it. They are read from the run folders that each run left, as the
time from the deck's writing to the last write in its folder, so they are
wall minutes on a machine with every core busy, which is close to the CPU
minutes of each run. The ``minutes`` key of each bench in signoff/nectar.toml
and signoff/fine_array.toml is set from these times with room for a slower
machine.

================== ==== ============= ======= ======= ======= ==========
Bench              Runs Minutes a run Total   Total,  Total,  ``minutes``
                                              60cd106 7e29f5b
================== ==== ============= ======= ======= ======= ==========
sine               3    17.9 to 18.3  54.3    53.0    58.2    60
sine750            3    14.9 to 15.5  45.7    41.2    44.3    60
function           3    16.0 to 16.5  49.0    48.2    52.5    60
vce                3    6.4 to 7.0    20.3    19.9    20.7    35
wake               3    5.6 to 7.3    19.8    18.9    21.3    30
sleep              1    1.6           1.6     1.5     1.5     10
static             33   2.1 to 2.8    79.9    81.0    101.8   12
model              3    7.8 to 9.3    25.1    22.3    none    30
averaging          3    3.5 to 4.3    11.6    11.4    11.9    15
aperture           3    3.0 to 3.7    9.8     8.9     10.2    15
hysteresis         3    12.9 to 15.1  42.5    38.6    42.1    40
capture            3    1.0 to 1.3    3.4     3.2     3.3     8
encoder_flow       1    1.7           1.7     1.4     1.3     20
encoder_bench      1    1.7           1.7     1.7     0.0     5
ref_start          6    0.1           0.6     0.7     0.6     default
ref_loop           3    under 0.1     0.1     0.1     0.1     default
encoder_reset      1    under 0.1     0.0     0.0     0.0     default
hysteresis, array  3    17.3 to 19.5  54.4    54.0    64.9    40
================== ==== ============= ======= ======= ======= ==========

Every bench that holds the fine array simulates its extraction. The array's
configuration checked DRC, extraction and LVS and ran its hysteresis bench at
its three corners and its planted fault, side by side with the converter's
configuration. The converter's planted faults took 7.0 minutes after its
rows. They rerun the averaging bench at three corners on a drawing made again
with the slip, the encoder bench once, and the model bench at typical, which
sets that time.

The run of commit a0f6a9b took 56.9 minutes of wall time, with 422 minutes of
runs by the table's measure, and exited 0 with SIGNOFF PASS for both
configurations and every planted fault caught. Every figure of its
values.csv equals that of the run of commit 60cd106, which took 56.3 minutes
with 406 minutes of runs, and both drew the same plots. The run of commit
7e29f5b took 54.1 minutes with 435 minutes of runs, two to three further
ngspice runs sharing the machine for its first 25 minutes. The model bench
adds 22 to 25 minutes of runs at the three corners and its fault 7 minutes
at the end of the run, which keeps the run under the hour by only 3 minutes.
A machine with fewer cores would take longer in proportion to the runs'
minutes. The signoff command starts the rows in the order of the limits
file, so the 33 static runs come first and the three sine750 runs, the
converter's hysteresis runs and the faults last.

3. Where the time went
----------------------

The first landing took 97 minutes in CI. The changes below were measured
while they were made, outside CI and on a loaded machine unless a line says
otherwise.

- KLU as the linear solver cut a 20 ns whole-converter run from 120 s to
  80 s. Device evaluation is 76 percent of a whole-converter run, and the
  25 CML-to-CMOS converters were more than half of it: stubbed out, a 12 ns
  run took 12.4 s instead of 26.9 s.
- The rebuilt converter has 12 MOS instead of 19, which took 15 to 25
  percent off a run of the 25 converters alone.
- The offset run of the static bench takes its bias from a bench bias
  instead of the reference's start-up and ramps over 20 clock periods from
  10 ns instead of 30 from 50 ns. A run went from 4.0 to 3.0 minutes.
- The averaging bench steps once a clock period instead of twice, so its
  transient is 93 ns instead of 184 ns.
- The wake bench releases power-down at 10 ns instead of 30 ns and ends at
  138 ns instead of 160 ns.

The version after that shortened the runs again. Every simulated nanosecond
of a whole-converter run costs about the same once the reference has started
(71 accepted time points a nanosecond at typical from 20 ns on), so only a
shorter run or a looser tolerance saves time there.

- The wake bench ends 60 ns after the release instead of 128 ns.
- The sine records begin at 36 ns and the function ramp at 30 ns, where the
  codes are right from about 20 ns at typical.
- The offset run of the static bench ramps over 12 periods instead of 20, at
  the same 2 mV a period, which covers three times the largest offset of the
  mismatch draws. A typical run with three mismatch draws took 1.8
  CPU-minutes a run and read the same DNL and INL as before at typical.
- reltol = 3e-4 cut a typical sine run from 22.3 to 16.3 CPU-minutes and read
  the same codes, but stopped at fast_hot with a timestep too small in the
  reference core's diode at 11 ns, and reltol = 2e-4 stopped there at 48 ns.
  A copy of the fast_hot deck at 3e-4 with a 10 ps largest step ran past that
  point to 11.2 ns, where it was ended. The cause is not found, so the
  tolerance stays at 1e-4. trtol = 20 at reltol = 1e-4 saved nothing (23.9
  CPU-minutes for 190 ns).
- In the next version a 14 ns copy of the fast_hot sine deck at 3e-4 stopped
  at 13.01 ns in the same diode with rshunt = 1e12, itl4 = 50, maxord = 2 or a
  co-simulation delay of 300 ps, and at 11.02 ns with trap integration. It ran
  through with xtrtol = 2 or without xtrtol, which ngspice otherwise sets to 1
  for the co-simulation's XSPICE device. Those runs took 40.4 and 40.9 s
  against 43.6 s at 1e-4 with xtrtol = 7, so the looser tolerance would save
  about 7 percent there and stays out.

The matched devices, now separate parallel instances, raised the npn13G2
count of the whole converter from 669 to 1,433, which took back much of what
the changes above gave. A function run at typical took 18.8 CPU-minutes
outside CI, against 27 on the first landing.

4. Not run in CI
----------------

``make crossings`` runs outside CI (doc/crossings.rst). The mismatch of the
static bench runs only at the typical corner, as the limits ask. The model
bench runs at the three corners without mismatch, and its planted fault
reruns it at typical alone, where its agreement row is judged.
