# ==============================================================================
# test_measure.py        Known answers for the converter measurements
# ==============================================================================
import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import nectar_measure as measure  # noqa: E402

LSB = measure.LSB_V


class IdealCode(unittest.TestCase):
    def test_known_codes(self):
        volts = [-0.5, -0.4, -1e-9, 0.0, 5 * LSB + 1e-9, 0.4 - 1e-9, 0.6]
        self.assertEqual(list(measure.ideal_code(volts)), [0, 0, 31, 32, 37, 63, 63])

    def test_code_error_either_order(self):
        volts = np.array([0.0, 0.1, -0.1])
        codes = measure.ideal_code(volts)
        off = codes.copy()
        off[1] += 2
        self.assertEqual(measure.code_error(off, volts), 2)
        self.assertEqual(measure.code_error(off[::-1], volts[::-1]), 2)
        off[1] -= 4
        self.assertEqual(measure.code_error(off, volts), 2)

    def test_garbled_input_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.code_error([32, 64], [0.0, 0.0])
        with self.assertRaises(measure.MeasurementError):
            measure.code_error([32], [0.0, 0.1])
        with self.assertRaises(measure.MeasurementError):
            measure.ideal_code([float("nan")])
        with self.assertRaises(measure.MeasurementError):
            measure.code_error([], [])


class Linearity(unittest.TestCase):
    def ideal(self):
        return np.arange(1, 64, dtype=float)

    def test_ideal_is_zero(self):
        dnl, inl = measure.linearity(self.ideal())
        self.assertLess(np.max(np.abs(dnl)), 1e-12)
        self.assertLess(np.max(np.abs(inl)), 1e-12)

    def test_moved_transition_sign_and_size(self):
        levels = self.ideal()
        levels[20] += 0.3
        dnl, inl = measure.linearity(levels)
        self.assertAlmostEqual(dnl[19], 0.3, places=9)
        self.assertAlmostEqual(dnl[20], -0.3, places=9)
        self.assertAlmostEqual(inl[20], 0.3, places=9)
        self.assertAlmostEqual(measure.worst(dnl), 0.3, places=9)

    def test_end_point_gain(self):
        dnl, inl = measure.linearity(2.0 * self.ideal() + 7.0)
        self.assertLess(np.max(np.abs(dnl)), 1e-12)

    def test_crossings_sorted_and_counted(self):
        crossings = np.concatenate([self.ideal()[::-1], [-3.0, 66.0]])
        self.assertTrue(np.all(measure.sort_crossings(crossings) == self.ideal()))
        with self.assertRaises(measure.MeasurementError):
            measure.sort_crossings(self.ideal()[:-1])

    def test_zero_crossings(self):
        x = np.linspace(0, 10, 101)
        found = measure.zero_crossings(x, np.sin(x))
        self.assertEqual(len(found), 3)
        self.assertAlmostEqual(found[0], math.pi, places=2)

    def test_garbled_input_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.linearity(self.ideal()[:-1])
        with self.assertRaises(measure.MeasurementError):
            measure.linearity(self.ideal()[::-1])
        levels = self.ideal()
        levels[5] = float("nan")
        with self.assertRaises(measure.MeasurementError):
            measure.linearity(levels)
        with self.assertRaises(measure.MeasurementError):
            measure.linearity("garbled")


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(measure.worst([0.1, -0.5, 0.3]), -0.5)
        self.assertEqual(measure.worst([0.3, -0.5, 0.1]), -0.5)
        self.assertEqual(measure.worst([0.6, -0.2]), 0.6)
        self.assertEqual(measure.worst([-0.2, 0.6]), 0.6)

    def test_empty_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.worst([])


class SineFit(unittest.TestCase):
    samples = 64
    cycles = 31

    def sine(self, amplitude=20.0, offset=31.5, phase=0.4):
        n = np.arange(self.samples)
        return amplitude * np.sin(2 * math.pi * self.cycles * n / self.samples + phase) + offset

    def test_known_amplitude_and_offset(self):
        a, b, c, w = measure.sine_fit(self.sine(), self.cycles)
        self.assertAlmostEqual(math.hypot(a, b), 20.0, places=6)
        self.assertAlmostEqual(c, 31.5, places=6)
        self.assertAlmostEqual(w, 2 * math.pi * self.cycles / self.samples, places=9)

    def test_code_error_of_ideal_quantizer(self):
        # The fit to quantized codes can put a sample across a threshold, so an
        # ideal quantizer may read 1 but never 2.
        for amplitude in (20.0, 31.9, 33.0):
            codes = np.clip(np.floor(self.sine(amplitude=amplitude)), 0, 63).astype(int)
            self.assertLessEqual(measure.sine_code_error(codes, self.cycles), 1)

    def test_code_error_either_sign(self):
        codes = np.clip(np.floor(self.sine()), 0, 63).astype(int)
        for step in (2, -2):
            wrong = codes.copy()
            wrong[10] += step
            self.assertEqual(measure.sine_code_error(wrong, self.cycles), 2)

    def test_enob_of_ideal_quantizer(self):
        n = np.arange(4096)
        x = 32 * np.sin(2 * math.pi * 1021 * n / 4096 + 0.3) + 32
        codes = np.clip(np.floor(x), 0, 63)
        self.assertAlmostEqual(measure.enob(codes, 1021), 6.0, delta=0.1)
        halved = np.floor(x / 2)
        self.assertAlmostEqual(measure.enob(halved, 1021), 5.0, delta=0.1)

    def test_sinad_known_residual(self):
        # An alternating residual is orthogonal to the sine and the offset
        residual = 0.5 * (-1.0) ** np.arange(self.samples)
        expected = 20 * math.log10(20.0 / math.sqrt(2) / 0.5)
        self.assertAlmostEqual(measure.sinad(self.sine() + residual, self.cycles), expected, places=6)
        halved = measure.sinad(self.sine(amplitude=10.0) + residual, self.cycles)
        self.assertAlmostEqual(halved, expected - 20 * math.log10(2), places=6)

    def test_sinad_of_ideal_quantizer(self):
        n = np.arange(4096)
        x = 32 * np.sin(2 * math.pi * 1021 * n / 4096 + 0.3) + 32
        codes = np.clip(np.floor(x), 0, 63) + 0.5
        self.assertAlmostEqual(measure.effective_bits(measure.sinad(codes, 1021)), 6.0, delta=0.1)

    def test_sinad_garbled_input_fails(self):
        for samples in ([1.0, 2.0], ["x"] * 64, [float("nan")] * 64, self.sine()):
            with self.assertRaises(measure.MeasurementError):
                measure.sinad(samples, self.cycles)

    def test_garbled_input_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.sine_fit([1.0, 2.0], self.cycles)
        with self.assertRaises(measure.MeasurementError):
            measure.sine_code_error([1.5] * 64, self.cycles)
        with self.assertRaises(measure.MeasurementError):
            measure.sine_fit(["x"] * 64, self.cycles)


class Spectrum(unittest.TestCase):
    def test_exact_tone_bin_and_level(self):
        # A tone at a quarter of the rate takes the exact codes 48, 32, 16, 32
        n = np.arange(256)
        codes = 32 + np.round(16 * np.cos(math.pi * n / 2)).astype(int)
        bins = measure.spectrum(codes)
        self.assertEqual(bins.size, 129)
        self.assertEqual(int(np.argmax(bins[1:])) + 1, 64)
        self.assertAlmostEqual(bins[64], 20 * math.log10(0.5), places=9)
        self.assertAlmostEqual(bins[0], 0.0, places=9)
        self.assertLess(np.max(np.delete(bins, [0, 64])), -200)

    def test_quantized_tone_level(self):
        n = np.arange(4096)
        codes = np.floor(16 * np.sin(2 * math.pi * 1987 * n / 4096 + 0.3) + 32).astype(int)
        bins = measure.spectrum(codes)
        self.assertEqual(int(np.argmax(bins[1:])) + 1, 1987)
        self.assertAlmostEqual(bins[1987], 20 * math.log10(0.5), delta=0.1)

    def test_wrong_length_or_garbled_fails(self):
        for codes in ([32] * 100, [32] * 8, [32] * 255 + [64], [32] * 255 + [1.5], ["x"] * 256, []):
            with self.assertRaises(measure.MeasurementError):
                measure.spectrum(codes)


class Bits(unittest.TestCase):
    def test_bit_order(self):
        rows = [[1.2, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 1.2], [1.2] * 6]
        self.assertEqual(list(measure.codes_from_bits(rows, 1.2)), [1, 32, 63])

    def test_undecided_level_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.codes_from_bits([[0.6, 0, 0, 0, 0, 0]], 1.2)
        with self.assertRaises(measure.MeasurementError):
            measure.codes_from_bits([[0, 0, 0]], 1.2)


if __name__ == "__main__":
    unittest.main()
