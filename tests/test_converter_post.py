# ==============================================================================
# test_converter_post.py        Known answers for whole-converter figures
# ==============================================================================
import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import converter_post as post  # noqa: E402
import nectar_measure as measure  # noqa: E402
import vce_post  # noqa: E402

VDDD = 1.2
PERIOD = 2e-9
STEP = 10e-12


def synthetic_run(inputs_of_time, latency=3, samples=80, codes_of=None):
    """A run whose encoder is an ideal quantizer read latency cycles late."""
    time = np.arange(0, (samples + latency + 2) * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    clock = np.where((phase >= PERIOD / 2) & (phase < PERIOD), 0.2, -0.2)
    run = {"time": time, "clock": clock, "input": inputs_of_time(time),
           "dclk": np.zeros_like(time), "ovr": np.zeros_like(time),
           "icca": np.full_like(time, -0.05), "iddd": np.full_like(time, -0.002)}
    for bit in range(6):
        run[f"d{bit}"] = np.zeros_like(time)
    for n in range(samples):
        sampled = PERIOD / 2 + n * PERIOD
        code = measure.ideal_code(inputs_of_time(np.array([sampled])))[0]
        if codes_of is not None:
            code = codes_of(n, code)
        shown = (time >= sampled + latency * PERIOD - 0.6e-9) & (time < sampled + (latency + 1) * PERIOD - 0.6e-9)
        readout = sampled + latency * PERIOD + 0.5e-9
        run["dclk"][(time >= readout) & (time < readout + PERIOD / 2)] = VDDD
        for bit in range(6):
            run[f"d{bit}"][shown] = VDDD * ((code >> bit) & 1)
    return run


def ramp(time):
    return -0.5 + time / 64e-9


class Ramp(unittest.TestCase):
    def test_ideal_converter(self):
        figures = post.ramp_figures(synthetic_run(ramp), VDDD, 5e-9, 60e-9, 3)
        self.assertEqual(figures["code_error_lsb"], 0)
        self.assertEqual(figures["latency_cycles"], 3)

    def test_other_latency_is_an_error(self):
        figures = post.ramp_figures(synthetic_run(ramp, latency=4), VDDD, 5e-9, 60e-9, 3)
        self.assertEqual(figures["latency_cycles"], 4)
        self.assertGreaterEqual(figures["code_error_lsb"], 2)

    def test_wrong_code_either_sign(self):
        for step in (2, -2):
            run = synthetic_run(ramp, codes_of=lambda n, code: code + step if n == 12 else code)
            self.assertEqual(post.ramp_figures(run, VDDD, 5e-9, 60e-9, 3)["code_error_lsb"], 2)

    def test_undecided_bit_fails(self):
        run = synthetic_run(ramp)
        run["d2"][len(run["time"]) // 2:] = 0.5 * VDDD
        with self.assertRaises(measure.MeasurementError):
            post.ramp_figures(run, VDDD, 5e-9, 60e-9, 3)


class Sine(unittest.TestCase):
    def sine(self, time):
        return 0.4 * np.sin(2 * math.pi * 31 / (64 * PERIOD) * time + 0.3)

    def test_ideal_converter(self):
        run = synthetic_run(self.sine)
        figures = post.sine_figures(run, VDDD, 10e-9, 64, 31, 3)
        self.assertLessEqual(figures["code_error_lsb"], 1)
        self.assertAlmostEqual(figures["icca_ma"], 50.0, places=6)
        self.assertAlmostEqual(figures["iddd_ma"], 2.0, places=6)
        self.assertGreater(figures["enob"], 5.5)
        self.assertAlmostEqual(figures["enob"], (figures["sinad_db"] - 1.76) / 6.02, places=9)

    def test_wrong_code_lowers_sinad(self):
        clean = post.sine_figures(synthetic_run(self.sine), VDDD, 10e-9, 64, 31, 3)["sinad_db"]
        for step in (3, -3):
            run = synthetic_run(self.sine, codes_of=lambda n, code: min(max(code + step, 0), 63) if n == 20 else code)
            self.assertLess(post.sine_figures(run, VDDD, 10e-9, 64, 31, 3)["sinad_db"], clean - 2)

    def test_wrong_code(self):
        run = synthetic_run(self.sine, codes_of=lambda n, code: min(code + 3, 63) if n == 20 else code)
        self.assertGreaterEqual(post.sine_figures(run, VDDD, 10e-9, 64, 31, 3)["code_error_lsb"], 2)


class Wake(unittest.TestCase):
    def test_bad_codes_before_release_time(self):
        slow = lambda time: 0.3 * np.sin(2 * math.pi * 20e6 * time)  # noqa: E731
        run = synthetic_run(slow, codes_of=lambda n, code: 0 if n < 20 else code)
        release = 10e-9
        figures = post.wake_figures(run, VDDD, release, 3)
        first_good = PERIOD / 2 + 20 * PERIOD
        self.assertAlmostEqual(figures["time_ns"], (first_good - release) * 1e9, places=1)

    def test_never_settles_fails(self):
        slow = lambda time: 0.3 * np.sin(2 * math.pi * 20e6 * time)  # noqa: E731
        run = synthetic_run(slow, codes_of=lambda n, code: 0 if n % 2 else code)
        with self.assertRaises(measure.MeasurementError):
            post.wake_figures(run, VDDD, 10e-9, 3)


class RunFile(unittest.TestCase):
    def test_missing_and_short_files_fail(self):
        with self.assertRaises(measure.MeasurementError):
            post.read_run("/nonexistent/converter_run.txt", power=False)
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write("0 1 0 2\n")
        with self.assertRaises(measure.MeasurementError):
            post.read_run(handle.name, power=False)
        os.unlink(handle.name)


LISTING = """ VBIC: Vertical Bipolar Inter-Company Model
     device q.a q.b
      model a:npn b:npn
        vbe  {a_vbe} {b_vbe}
        vbc  {a_vbc} {b_vbc}
"""


class Vce(unittest.TestCase):
    def write(self, folder, name, values):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(LISTING.format(**values))

    def test_worst_in_either_order(self):
        for first, second in ((1.3, 0.9), (0.9, 1.3)):
            with tempfile.TemporaryDirectory() as folder:
                self.write(folder, "vce_point_1.txt", {"a_vbe": 0.8, "a_vbc": 0.8 - first, "b_vbe": 0.8, "b_vbc": 0.5})
                self.write(folder, "vce_point_2.txt", {"a_vbe": 0.8, "a_vbc": 0.8 - second, "b_vbe": 0.8, "b_vbc": 0.5})
                listing = vce_post.read_show(os.path.join(folder, "vce_point_1.txt"))
                self.assertAlmostEqual(max(listing)[0], max(first, 0.3), places=9)

    def test_sign_of_vce(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "vce_point_1.txt", {"a_vbe": 0.8, "a_vbc": -0.6, "b_vbe": 0.7, "b_vbc": 0.2})
            vce = sorted(value for value, _ in vce_post.read_show(os.path.join(folder, "vce_point_1.txt")))
            self.assertAlmostEqual(vce[0], 0.5, places=9)
            self.assertAlmostEqual(vce[1], 1.4, places=9)

    def test_garbled_listing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "vce_point_1.txt")
            with open(path, "w") as handle:
                handle.write("     device q.a q.b\n        vbe 0.8\n        vbc 0.1 0.2\n")
            with self.assertRaises(ValueError):
                vce_post.read_show(path)


if __name__ == "__main__":
    unittest.main()
