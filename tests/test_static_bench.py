# ==============================================================================
# test_static_bench.py        Known answers for master offsets and transitions
# ==============================================================================
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import nectar_measure as measure  # noqa: E402
import static_bench as bench  # noqa: E402

SWING_V = 0.15
TRACK_GAIN = 2.7
TAP_V = 0.01


def write_columns(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


# ------------------------------------------------------------------------------
# Master offsets
# ------------------------------------------------------------------------------
class Offsets(unittest.TestCase):
    def clocked_run(self, offsets, stop_cycles=0):
        """Clock, ramp and master outputs of the offset deck, 50 ps after the source's edges."""
        step = 10e-12
        start = bench.SETTLE_CYCLES * bench.CLOCK_S
        stop = start + bench.RAMP_CYCLES * bench.CLOCK_S
        time = np.arange(0, stop + bench.CLOCK_S / 2 - stop_cycles * bench.CLOCK_S, step)
        phase = np.mod(time - 50e-12, bench.CLOCK_S)
        clock = np.where(phase >= bench.CLOCK_S / 2, 0.3, -0.3)
        ramp = np.interp(time, [0, start, stop], [-bench.RAMP_V, -bench.RAMP_V, bench.RAMP_V])

        # latched sign of the level at the last edge, or the tracked input
        edges = bench.rising_edges(time, clock)
        index = np.searchsorted(edges, time, side="right") - 1
        latched = (clock > 0) & (index >= 0)
        held = np.interp(edges[index.clip(0)], time, ramp)
        outputs = []
        for offset in offsets:
            tracked = np.clip(TRACK_GAIN * (ramp - offset), -SWING_V, SWING_V)
            outputs.append(np.where(latched, SWING_V * np.sign(held - offset), tracked))
        return time, [clock, ramp] + outputs

    def offsets_of(self, offsets, **run):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "offsets.txt")
            time, vectors = self.clocked_run(offsets, **run)
            write_columns(path, time, vectors)
            return bench.master_offsets(path)

    def test_known_offsets_both_signs(self):
        offsets = np.linspace(-0.012, 0.015, bench.COMPARATORS)[::-1]
        found = self.offsets_of(offsets)
        resolution = 2 * bench.RAMP_V / bench.RAMP_CYCLES
        self.assertLessEqual(resolution, 0.002)
        self.assertLess(np.max(np.abs(found - offsets)), resolution / 2 + 1e-4)
        self.assertGreater(found[0], 0.013)
        self.assertLess(found[-1], -0.010)

    def test_offset_beyond_ramp_fails(self):
        offsets = np.zeros(bench.COMPARATORS)
        offsets[3] = 1.2 * bench.RAMP_V
        with self.assertRaises(bench.BenchError):
            self.offsets_of(offsets)
        offsets[3] = -1.2 * bench.RAMP_V
        with self.assertRaises(bench.BenchError):
            self.offsets_of(offsets)

    def test_short_run_fails(self):
        with self.assertRaises(bench.BenchError):
            self.offsets_of(np.zeros(bench.COMPARATORS), stop_cycles=2)

    def test_missing_master_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "offsets.txt")
            time, vectors = self.clocked_run(np.zeros(bench.COMPARATORS))
            write_columns(path, time, vectors[:-1])
            with self.assertRaises(bench.BenchError):
                bench.master_offsets(path)

    def test_garbled_master_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "offsets.txt")
            time, vectors = self.clocked_run(np.zeros(bench.COMPARATORS))
            vectors[2 + 7] = 0.01 * vectors[2 + 7]
            write_columns(path, time, vectors)
            with self.assertRaises(bench.BenchError):
                bench.master_offsets(path)

            vectors[2 + 7] = np.full(time.size, np.nan)
            write_columns(path, time, vectors)
            with self.assertRaises(bench.BenchError):
                bench.master_offsets(path)

            with open(path, "w") as handle:
                handle.write("0 0 0\nno numbers here\n")
            with self.assertRaises(bench.BenchError):
                bench.master_offsets(path)

    def test_read_in_track_fails(self):
        # Read on the falling edge, every master is still near its input
        original = bench.READ_DELAY_S
        bench.READ_DELAY_S = original + bench.CLOCK_S / 2
        try:
            with self.assertRaises(bench.BenchError):
                self.offsets_of(np.zeros(bench.COMPARATORS), stop_cycles=-1)
        finally:
            bench.READ_DELAY_S = original


# ------------------------------------------------------------------------------
# Transitions, median of three masters
# ------------------------------------------------------------------------------
def offset_of_shift(lsb):
    """Master offset that moves its even-fold crossing by lsb in the sweep below."""
    return TAP_V * np.sin(np.pi * lsb / bench.COMPARATORS)


class Transitions(unittest.TestCase):
    def levels(self, shifts=None, vectors=None):
        volts = np.arange(-0.55, 0.55 + 1e-9, 0.0025)
        k = volts / measure.LSB_V + 32
        taps = [TAP_V * np.sin(np.pi * (k - p) / bench.COMPARATORS) for p in range(bench.COMPARATORS)]
        offsets = np.zeros(bench.COMPARATORS)
        for p, lsb in (shifts or {}).items():
            offsets[p] = offset_of_shift(lsb)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sweep.txt")
            write_columns(path, volts, taps[:vectors])
            return bench.transitions(path, offsets)

    def test_ideal_transitions(self):
        levels = self.levels()
        self.assertEqual(levels.size, measure.CODES - 1)
        self.assertLess(np.max(np.abs(levels - np.arange(1, 64))), 0.01)

    def test_own_offset_inside_its_neighbours(self):
        # comparator 5 rises in even folds and falls in odd ones
        levels = self.levels({5: 0.5})
        self.assertAlmostEqual(levels[5 - 1], 5.5, delta=0.02)
        self.assertAlmostEqual(levels[21 - 1], 20.5, delta=0.02)
        self.assertAlmostEqual(levels[4 - 1], 4.0, delta=0.02)
        self.assertAlmostEqual(levels[6 - 1], 6.0, delta=0.02)
        levels = self.levels({5: -0.5})
        self.assertAlmostEqual(levels[5 - 1], 4.5, delta=0.02)
        self.assertAlmostEqual(levels[21 - 1], 21.5, delta=0.02)

    def test_offset_beyond_one_lsb_is_bounded(self):
        levels = self.levels({5: 1.5})
        self.assertAlmostEqual(levels[4 - 1], 4.0, delta=0.02)
        self.assertAlmostEqual(levels[5 - 1], 6.0, delta=0.02)
        self.assertAlmostEqual(levels[6 - 1], 6.5, delta=0.02)
        self.assertAlmostEqual(levels[19 - 1], 19.0, delta=0.02)
        self.assertAlmostEqual(levels[20 - 1], 19.5, delta=0.02)
        self.assertAlmostEqual(levels[21 - 1], 20.0, delta=0.02)
        self.assertTrue(np.all(np.diff(levels) > 0))

    def test_unequal_offsets_both_orders(self):
        levels = self.levels({4: 0.9, 5: -0.4})
        self.assertAlmostEqual(levels[4 - 1], 4.6, delta=0.02)
        self.assertAlmostEqual(levels[5 - 1], 4.9, delta=0.02)
        self.assertAlmostEqual(levels[6 - 1], 6.0, delta=0.02)
        levels = self.levels({5: 0.4, 6: -0.9})
        self.assertAlmostEqual(levels[4 - 1], 4.0, delta=0.02)
        self.assertAlmostEqual(levels[5 - 1], 5.1, delta=0.02)
        self.assertAlmostEqual(levels[6 - 1], 5.4, delta=0.02)

    def test_ends_take_comparator_zero(self):
        levels = self.levels({0: 1.5})
        self.assertAlmostEqual(levels[1 - 1], 1.5, delta=0.02)
        levels = self.levels({0: -1.5})
        self.assertAlmostEqual(levels[63 - 1], 62.5, delta=0.02)
        self.assertAlmostEqual(levels[1 - 1], 1.0, delta=0.02)

    def test_known_linearity(self):
        dnl, inl = measure.linearity(self.levels({5: 0.5}))
        self.assertAlmostEqual(abs(measure.worst(dnl)), 0.5, delta=0.03)
        self.assertAlmostEqual(abs(measure.worst(inl)), 0.5, delta=0.03)

    def test_missing_comparator_fails(self):
        with self.assertRaises(bench.BenchError):
            self.levels(vectors=bench.COMPARATORS - 1)

    def test_garbled_offsets_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sweep.txt")
            volts = np.arange(-0.55, 0.55 + 1e-9, 0.0025)
            write_columns(path, volts, [np.sin(volts + p) for p in range(bench.COMPARATORS)])
            with self.assertRaises(bench.BenchError):
                bench.transitions(path, np.zeros(bench.COMPARATORS - 1))
            offsets = np.zeros(bench.COMPARATORS)
            offsets[2] = np.nan
            with self.assertRaises(bench.BenchError):
                bench.transitions(path, offsets)


# ------------------------------------------------------------------------------
# Offsets file
# ------------------------------------------------------------------------------
class OffsetsFile(unittest.TestCase):
    def test_written_in_millivolts_in_order(self):
        offsets = np.array([0.0042, -0.0105] + [0.0] * (bench.COMPARATORS - 2))
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, bench.OFFSETS_FILE)
            bench.write_offsets(path, offsets)
            table = np.loadtxt(path, ndmin=2)
        self.assertEqual(table.shape, (bench.COMPARATORS, 2))
        self.assertEqual(list(table[:2, 0]), [0, 1])
        self.assertAlmostEqual(table[0, 1], 4.2, places=3)
        self.assertAlmostEqual(table[1, 1], -10.5, places=3)

    def test_read_back_in_volts(self):
        offsets = np.linspace(-0.0121, 0.0087, bench.COMPARATORS)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, bench.OFFSETS_FILE)
            bench.write_offsets(path, offsets)
            read = bench.read_offsets(path)
        self.assertTrue(np.allclose(read, offsets, atol=1e-6))
        self.assertAlmostEqual(read[0], -0.0121, places=6)

    def test_missing_or_garbled_file_fails(self):
        rows = [f"{p} 1.0" for p in range(bench.COMPARATORS)]
        garbled = {"missing": None,
                   "short": rows[:-1],
                   "swapped": [rows[1], rows[0]] + rows[2:],
                   "text": rows[:3] + ["3 x"] + rows[4:],
                   "nan": rows[:3] + ["3 nan"] + rows[4:],
                   "empty": []}
        with tempfile.TemporaryDirectory() as folder:
            for name, lines in garbled.items():
                path = os.path.join(folder, name)
                if lines is not None:
                    with open(path, "w") as handle:
                        handle.write("# master  offset_mv\n" + "\n".join(lines) + "\n")
                with self.subTest(name), self.assertRaises(bench.BenchError):
                    bench.read_offsets(path)


if __name__ == "__main__":
    unittest.main()
