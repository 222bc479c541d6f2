# ==============================================================================
# test_plots.py        Known answers for the plots' readers
# ==============================================================================
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

SCRIPTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import nectar_measure as measure  # noqa: E402
import plots  # noqa: E402

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model_sine_test.txt")


def model_rows(cycles=plots.MODEL_CYCLES, amplitude=0.3):
    n = np.arange(plots.MODEL_SAMPLES)
    volts = amplitude * np.sin(2 * math.pi * cycles * n / plots.MODEL_SAMPLES + 0.2)
    return [f"{i} {v:.6f} {c}" for i, v, c in zip(n, volts, measure.ideal_code(volts))]


def write(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("# sample  input_v  code\n" + "\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Model record
# ------------------------------------------------------------------------------
class ModelRecord(unittest.TestCase):
    def test_known_rows(self):
        with tempfile.TemporaryDirectory() as folder:
            volts, codes = plots.read_model_sine(write(folder, "sine.txt", model_rows()))
        self.assertEqual(codes.size, plots.MODEL_SAMPLES)
        self.assertEqual(codes[0], measure.ideal_code(0.3 * math.sin(0.2))[0])
        self.assertAlmostEqual(volts[0], 0.3 * math.sin(0.2), places=6)

    def test_garbled_records_fail(self):
        rows = model_rows()
        garbled = {"short": rows[:-1],
                   "long": rows + [f"{plots.MODEL_SAMPLES} 0.0 32"],
                   "swapped": [rows[1], rows[0]] + rows[2:],
                   "code_high": rows[:5] + ["5 0.0 64"] + rows[6:],
                   "code_real": rows[:5] + ["5 0.0 32.5"] + rows[6:],
                   "input_nan": rows[:5] + ["5 nan 32"] + rows[6:],
                   "two_fields": rows[:5] + ["5 32"] + rows[6:],
                   "text": rows[:5] + ["5 x 32"] + rows[6:]}
        with tempfile.TemporaryDirectory() as folder:
            for name, lines in garbled.items():
                with self.subTest(name), self.assertRaises(plots.PlotError):
                    plots.read_model_sine(write(folder, name, lines))
            with self.assertRaises(plots.PlotError):
                plots.read_model_sine(os.path.join(folder, "missing.txt"))

    def test_test_input_draws(self):
        with tempfile.TemporaryDirectory() as folder:
            path = plots.plot_model(folder, folder, CASE)
            self.assertGreater(os.path.getsize(path), 10000)

    def test_tone_in_another_bin_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "sine.txt", model_rows(cycles=1021))
            with self.assertRaises(plots.PlotError):
                plots.plot_model(folder, folder, path)
            self.assertFalse(os.path.exists(os.path.join(folder, "model_spectrum.png")))

    def test_missing_run_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(plots.PlotError):
                plots.plot_model(folder, folder)
            self.assertEqual(os.listdir(folder), [])


# ------------------------------------------------------------------------------
# Run decks and waveforms
# ------------------------------------------------------------------------------
class RunDeck(unittest.TestCase):
    deck = "* run at ss, 2.25 V, -40 C\n.temp -40\n.param vdd=2.25\n.param vddd=1.08\n.param tclk=2n tpd=10n\n"

    def test_known_settings(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "run.sp", [self.deck])
            self.assertEqual(plots.deck_number(path, "vddd"), 1.08)
            self.assertEqual(plots.deck_number(path, "temp"), -40.0)

    def test_missing_setting_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "run.sp", [self.deck.replace(".param vddd=1.08\n", "")])
            with self.assertRaises(plots.PlotError):
                plots.deck_number(path, "vddd")
            path = write(folder, "garbled.sp", [self.deck.replace("1.08", "high")])
            with self.assertRaises(plots.PlotError):
                plots.deck_number(path, "vddd")
            with self.assertRaises(plots.PlotError):
                plots.deck_number(os.path.join(folder, "missing.sp"), "vddd")

    def test_printed_figures(self):
        log = ["settle_ns           =  1.0 from=  2.5e-07", "settle_ramp_ns = 3.4208970048e+01",
               "settle_wake_ns = 2.6981430366e+01", "unit_ua = 5.1e+01"]
        names = ["settle_ramp_ns", "settle_wake_ns"]
        with tempfile.TemporaryDirectory() as folder:
            printed = plots.read_printed(write(folder, "run.log", log), names)
            self.assertEqual(printed, {"settle_ramp_ns": 34.208970048, "settle_wake_ns": 26.981430366})
            garbled = {"missing": log[:2], "twice": log + [log[1]], "text": log[:2] + ["settle_wake_ns = fast"],
                       "nan": log[:2] + ["settle_wake_ns = nan"]}
            for name, lines in garbled.items():
                with self.subTest(name), self.assertRaises(plots.PlotError):
                    plots.read_printed(write(folder, name, lines), names)
            with self.assertRaises(plots.PlotError):
                plots.read_printed(os.path.join(folder, "none.log"), names)

    def test_ref_start_waves(self):
        time = np.linspace(0, 9e-7, 50)
        columns = []
        for index in range(len(plots.REF_WAVES)):
            columns += [time, (index + 1) * np.ones_like(time)]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ref_start_run.txt")
            np.savetxt(path, np.column_stack(columns))
            _, waves = plots.read_ref_start(path)
            self.assertEqual(waves["nbias"][0], 1.0)
            self.assertEqual(waves["iload"][0], -3.0)
            np.savetxt(path, np.column_stack(columns[:-2]))
            with self.assertRaises(plots.PlotError):
                plots.read_ref_start(path)


class CommandLine(unittest.TestCase):
    def test_missing_run_exits_nonzero(self):
        with tempfile.TemporaryDirectory() as folder:
            for run in (os.path.join(folder, "missing"), folder):
                result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "plots.py"), "--run", run,
                                         "--out", folder], capture_output=True, text=True)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("plots:", result.stderr)
            self.assertEqual([name for name in os.listdir(folder) if name.endswith(".png")], [])


if __name__ == "__main__":
    unittest.main()
