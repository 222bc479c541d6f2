# ==============================================================================
# test_static_bench.py        Known answers for offsets and transitions
# ==============================================================================
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import nectar_measure as measure  # noqa: E402
import static_bench as bench  # noqa: E402

VDDD = 1.2


def write_columns(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


class Offsets(unittest.TestCase):
    def clocked_run(self, offsets):
        step = 10e-12
        stop = (bench.SETTLE_CYCLES + bench.RAMP_CYCLES + 2) * bench.CLOCK_S
        time = np.arange(0, stop, step)
        phase = np.mod(time, bench.CLOCK_S)
        clock = np.where(phase >= bench.CLOCK_S / 2, 0.2, -0.2)
        # the encoder clock trails the clock by 0.8 ns, as the converter does
        encoder_clock = np.where(np.mod(time - 0.8e-9, bench.CLOCK_S) >= bench.CLOCK_S / 2, VDDD, 0.0)
        start = bench.SETTLE_CYCLES * bench.CLOCK_S
        ramp = np.interp(time, [0, start, start + bench.RAMP_CYCLES * bench.CLOCK_S],
                         [-bench.RAMP_V, -bench.RAMP_V, bench.RAMP_V])
        # a decision appears 0.8 ns after its edge and holds until the next one
        edges = time[np.nonzero((clock[:-1] < 0) & (clock[1:] > 0))[0] + 1]
        index = np.searchsorted(edges + 0.8e-9, time, side="right") - 1
        held = np.where(index >= 0, np.interp(edges[index.clip(0)], time, ramp), -bench.RAMP_V)
        outputs = [np.where(held > offset, VDDD, 0.0) for offset in offsets]
        return time, [clock, ramp, encoder_clock] + outputs

    def test_known_offsets_both_signs(self):
        offsets = np.linspace(-0.008, 0.008, bench.COMPARATORS)[::-1]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "offsets.txt")
            time, vectors = self.clocked_run(offsets)
            write_columns(path, time, vectors)
            found = bench.comparator_offsets(path, VDDD)
        resolution = 2 * bench.RAMP_V / bench.RAMP_CYCLES
        self.assertLess(np.max(np.abs(found - offsets)), resolution)
        self.assertGreater(found[0], found[-1])

    def test_uncovered_offset_fails(self):
        offsets = np.zeros(bench.COMPARATORS)
        offsets[3] = 2 * bench.RAMP_V
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "offsets.txt")
            time, vectors = self.clocked_run(offsets)
            write_columns(path, time, vectors)
            with self.assertRaises(bench.BenchError):
                bench.comparator_offsets(path, VDDD)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "offsets.txt")
            write_columns(path, np.arange(10.0), [np.zeros(10)] * 4)
            with self.assertRaises(bench.BenchError):
                bench.comparator_offsets(path, VDDD)


class Transitions(unittest.TestCase):
    def sweep(self, shift_lsb=0.0):
        volts = np.arange(-0.55, 0.55 + 1e-9, 0.0025)
        k = volts / measure.LSB_V + 32
        signals = []
        for p in range(bench.COMPARATORS):
            position = k - p - (shift_lsb if p == 5 else 0.0)
            signals.append(0.01 * np.sin(np.pi * position / 16))
        return volts, signals

    def test_ideal_transitions(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sweep.txt")
            volts, signals = self.sweep()
            write_columns(path, volts, signals)
            levels = bench.transitions(path, np.zeros(bench.COMPARATORS))
        self.assertLess(np.max(np.abs(levels - np.arange(1, 64))), 0.01)

    def test_offset_moves_its_transitions(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sweep.txt")
            volts, signals = self.sweep()
            write_columns(path, volts, signals)
            offsets = np.zeros(bench.COMPARATORS)
            offsets[5] = 0.01 * np.sin(np.pi * 0.25 / 16)
            levels = bench.transitions(path, offsets)
        # comparator 5 rises in even folds and falls in odd ones
        self.assertAlmostEqual(levels[4] - 5, 0.25, delta=0.02)
        self.assertAlmostEqual(levels[20] - 21, -0.25, delta=0.02)


if __name__ == "__main__":
    unittest.main()
