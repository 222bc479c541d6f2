# ==============================================================================
# test_model_bench.py        Tests of the model bench's fits and figures
# ==============================================================================
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import model_bench as bench  # noqa: E402
import nectar_measure as measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
LSB = measure.LSB_V
THRESHOLDS = np.array([bench.threshold_k(0, i) - 32 for i in range(bench.CDPS)]) * LSB
VOLTS = np.arange(-0.55, 0.55001, 0.0025)


def folding_curve(amplitude, scale, offset):
    return offset + amplitude * (bench.POLARITY * np.tanh((VOLTS[:, None] - THRESHOLDS) / scale)).sum(axis=1)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
class FoldingFit(unittest.TestCase):

    def test_known_curve(self):
        amplitude, scale, offset, error = bench.fit_folding(VOLTS, folding_curve(0.05, 0.11, 0.05), THRESHOLDS)
        self.assertAlmostEqual(amplitude, 0.05, delta=1e-4)
        self.assertAlmostEqual(scale, 0.11, delta=2e-4)
        self.assertAlmostEqual(offset, 0.05, delta=1e-4)
        self.assertLess(error, 1e-5)

    def test_doubled_scale_is_seen(self):
        _, scale, _, _ = bench.fit_folding(VOLTS, folding_curve(0.05, 0.055, 0.05), THRESHOLDS)
        self.assertAlmostEqual(scale, 0.055, delta=2e-4)

    def test_inverted_polarity_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.fit_folding(VOLTS, -folding_curve(0.05, 0.11, 0.0), THRESHOLDS)


class PostFit(unittest.TestCase):

    def test_known_curve(self):
        folding = np.linspace(-0.1, 0.1, 201)
        current, scale, offset, _ = bench.fit_post(folding, 1.9e-3 * np.tanh((folding - 0.004) / 0.068))
        self.assertAlmostEqual(current, 1.9e-3, delta=1e-6)
        self.assertAlmostEqual(scale, 0.068, delta=5e-4)
        self.assertAlmostEqual(offset, 0.004, delta=2e-4)

    def test_falling_current_fails(self):
        folding = np.linspace(-0.1, 0.1, 201)
        with self.assertRaises(bench.BenchError):
            bench.fit_post(folding, -1e-3 * np.tanh(folding / 0.05))


class TimeConstant(unittest.TestCase):

    def test_first_order(self):
        frequency = np.logspace(7, 11, 81)
        magnitude = 1e-2 / np.sqrt(1 + (2 * np.pi * frequency * 30e-12) ** 2)
        self.assertAlmostEqual(bench.time_constant(frequency, magnitude), 30e-12, delta=0.5e-12)

    def test_no_corner_in_sweep_fails(self):
        frequency = np.logspace(7, 8, 11)
        with self.assertRaises(bench.BenchError):
            bench.time_constant(frequency, np.ones_like(frequency))

    def test_falling_frequency_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.time_constant(np.array([3e9, 2e9, 1e9]), np.array([1.0, 0.5, 0.2]))


class Hysteresis(unittest.TestCase):

    def test_known_difference(self):
        found = bench.hysteresis([1.0e-3, 0.5e-3], [0.5e-3, 0.6e-3])
        self.assertAlmostEqual(found[0], 0.5e-3)
        self.assertEqual(found[1], 0.0)

    def test_mismatched_lengths_fail(self):
        with self.assertRaises(measure.MeasurementError):
            bench.hysteresis([1e-3, 2e-3], [1e-3])


# ------------------------------------------------------------------------------
# Aperture log
# ------------------------------------------------------------------------------
def aperture_log(skip=None, median=True):
    lines = []
    for k in range(1, 64):
        if k != skip:
            lines.append(f"transition {k} master {k % 16} level_mv {12.5 * (k - 32):.2f} "
                         f"delay_up_ps {50 + k:.3f} delay_down_ps {80 - k:.3f}")
    for k in bench.COARSE_K:
        lines.append(f"coarse k {k} level_mv 0 delay_up_ps {100 + k} delay_down_ps {200 - k}")
    if median:
        lines += ["median_delay_up_ps = 82", "median_delay_down_ps = 48"]
    return "\n".join(lines) + "\n"


class ApertureSkews(unittest.TestCase):

    def test_known_skews(self):
        fine, coarse = bench.aperture_skews(aperture_log())
        self.assertAlmostEqual(fine[1][0], (51 - 82) * 1e-12)
        self.assertAlmostEqual(fine[1][1], (79 - 48) * 1e-12)
        self.assertAlmostEqual(fine[63][0], (113 - 82) * 1e-12)
        self.assertAlmostEqual(coarse[0][0], (100 - 82) * 1e-12)
        self.assertAlmostEqual(coarse[5][1], (136 - 48) * 1e-12)

    def test_missing_transition_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.aperture_skews(aperture_log(skip=17))

    def test_missing_median_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.aperture_skews(aperture_log(median=False))


# ------------------------------------------------------------------------------
# Transitions and agreement
# ------------------------------------------------------------------------------
def ramp(levels, samples=6801):
    volts = np.linspace(-34 * LSB, 34 * LSB, samples)
    codes = np.searchsorted(np.asarray(levels), volts / LSB + 32, side="right")
    return volts, np.clip(codes, 0, 63)


class RampTransitions(unittest.TestCase):

    def test_known_levels(self):
        levels = np.arange(1, 64) + 0.3 * np.sin(np.arange(1, 64))
        found = bench.ramp_transitions(*ramp(levels))
        self.assertLess(np.max(np.abs(found - levels)), 0.006)

    def test_falling_input_fails(self):
        volts, codes = ramp(np.arange(1, 64))
        with self.assertRaises(bench.BenchError):
            bench.ramp_transitions(volts[::-1], codes[::-1])

    def test_transition_outside_ramp_fails(self):
        volts, codes = ramp(np.arange(1, 64))
        with self.assertRaises(bench.BenchError):
            bench.ramp_transitions(volts[:3000], codes[:3000])


class TransitionError(unittest.TestCase):

    def test_worst_in_both_orders(self):
        schematic = np.arange(1, 64, dtype=float)
        model = schematic.copy()
        model[9] += 0.25
        model[40] -= 0.4
        for pair in ((model, schematic), (schematic, model)):
            error, worst = bench.transition_error(*pair)
            self.assertAlmostEqual(error, 0.4)
            self.assertEqual(worst, 41)
        model[40] = schematic[40]
        error, worst = bench.transition_error(model, schematic)
        self.assertAlmostEqual(error, 0.25)
        self.assertEqual(worst, 10)

    def test_wrong_length_fails(self):
        with self.assertRaises(measure.MeasurementError):
            bench.transition_error(np.arange(62.0), np.arange(63.0))


class Levels(unittest.TestCase):

    def write(self, rows):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("# transition level_v\n" + "".join(f"{k} {v}\n" for k, v in rows))
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_known_levels(self):
        rows = [(k, (k - 32) * LSB + 0.001 * k) for k in range(1, 64)]
        levels = bench.read_levels(self.write(rows))
        self.assertAlmostEqual(levels[0], 1 + 0.08)
        self.assertAlmostEqual(levels[62], 63 + 63 * 0.08)

    def test_missing_transition_fails(self):
        rows = [(k, (k - 32) * LSB) for k in range(1, 64) if k != 40]
        with self.assertRaises(bench.BenchError):
            bench.read_levels(self.write(rows))

    def test_not_finite_fails(self):
        rows = [(k, "nan" if k == 7 else (k - 32) * LSB) for k in range(1, 64)]
        with self.assertRaises(bench.BenchError):
            bench.read_levels(self.write(rows))


class Record(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_record(self):
        path = self.write("# sample input_v code\n0 -0.1 20\n1 0.0 32\n2 0.1 40\n")
        volts, codes = bench.read_record(path, 3)
        self.assertEqual(list(codes), [20, 32, 40])
        self.assertAlmostEqual(volts[2], 0.1)

    def test_short_record_fails(self):
        path = self.write("0 -0.1 20\n1 0.0 32\n")
        with self.assertRaises(bench.BenchError):
            bench.read_record(path, 3)

    def test_garbled_record_fails(self):
        path = self.write("0 -0.1 20\n1 x 32\n2 0.1 40\n")
        with self.assertRaises(bench.BenchError):
            bench.read_record(path, 3)

    def test_input_not_finite_fails(self):
        path = self.write("0 -0.1 20\n1 nan 32\n2 0.1 40\n")
        with self.assertRaises(bench.BenchError):
            bench.read_record(path, 3)

    def test_code_out_of_range_fails(self):
        path = self.write("0 -0.1 20\n1 0.0 64\n2 0.1 40\n")
        with self.assertRaises(measure.MeasurementError):
            bench.read_record(path, 3)


# ------------------------------------------------------------------------------
# Model's parameter file
# ------------------------------------------------------------------------------
class ParameterFile(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.binary = os.path.join(cls.folder, "run.vvp")
        subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", cls.binary,
                        os.path.join(ROOT, "model", "nectar_model_run.sv"),
                        os.path.join(ROOT, "model", "nectar_model.sv"),
                        os.path.join(ROOT, "rtl", "nectar_encoder.sv")], check=True)
        with open(os.path.join(CASES, "model_parameters_typical.txt")) as handle:
            cls.lines = handle.read().splitlines(keepends=True)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def levels(self, lines):
        parameters = os.path.join(self.folder, "parameters.txt")
        output = os.path.join(self.folder, "levels.txt")
        with open(parameters, "w") as handle:
            handle.writelines(lines)
        result = subprocess.run(["vvp", "-n", self.binary, f"+model_parameters={parameters}",
                                 "+mode=levels", f"+output={output}"], capture_output=True, text=True)
        return result.returncode, output

    def test_typical_file_gives_rising_levels(self):
        status, output = self.levels(self.lines)
        self.assertEqual(status, 0)
        levels = bench.read_levels(output)
        self.assertTrue(np.all(np.diff(levels) > 0))
        self.assertLess(np.max(np.abs(levels - np.arange(1, 64))), 1.0)

    def test_repeated_line_fails(self):
        repeated = [line for line in self.lines if line.startswith("offset ")][3]
        self.assertNotEqual(self.levels(self.lines + [repeated])[0], 0)

    def test_missing_line_fails(self):
        self.assertNotEqual(self.levels([line for line in self.lines if not line.startswith("post_tau")])[0], 0)

    def test_garbled_value_fails(self):
        garbled = ["cdp_scale 0 abc\n" if line.startswith("cdp_scale") else line for line in self.lines]
        self.assertNotEqual(self.levels(garbled)[0], 0)

    def test_unknown_name_fails(self):
        self.assertNotEqual(self.levels(self.lines + ["colour 0 1.0\n"])[0], 0)


if __name__ == "__main__":
    unittest.main()
