# ==============================================================================
# test_hysteresis_bench.py        Hysteresis deck's reading on a stub array
# ==============================================================================
import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DECK = os.path.join(ROOT, "benches", "hysteresis.sp")
COMPARATORS = 16

# Each stub master tracks while CKP is low and holds while it is high. Its
# positive feedback moves its threshold by width against its last decision.
STUB_HEAD = """
.param vdd = 2.5
.param vddd = 1.2

.subckt sg13_hv_nmos d g s b w=1 l=1 ng=1 m=1 as=0 ad=0 ps=0 pd=0
r_stub d s 10k
.ends sg13_hv_nmos

.subckt fine_output_load vddd vss in
r_stub in vss 1meg
.ends fine_output_load
"""


def tap(p):
    """A comparator's input, the ring's sign change included."""
    sign = "-" if p in (-1, COMPARATORS) else ""
    p %= COMPARATORS
    return f"{sign}(v(SP{p}) - v(SN{p}))"


def stub_array(thresholds, widths, missing=None, pulls=None, width_pulls=None):
    clocks = " ".join(f"CKP{c}" for c in range(COMPARATORS + 2)) + " " + \
        " ".join(f"CKN{c}" for c in range(COMPARATORS + 2))
    inputs = " ".join(f"SP{p} SN{p}" for p in range(COMPARATORS))
    outputs = " ".join(f"FINE{p}" for p in range(COMPARATORS))
    lines = [f".subckt fine_columns VCCA VDDD VSS NBIAS PD {clocks} {inputs} {outputs}"]
    for p in range(COMPARATORS):
        positive = "master7q" if missing == p else f"master{p}p"
        pull = (pulls or {}).get(p, 0.0)
        threshold = f"{thresholds[p]:.6g} + {pull:.6g}*({tap(p - 1)} - {tap(p + 1)})"
        width = f"{widths[p]:.6g} + {(width_pulls or {}).get(p, 0.0):.6g}*({tap(p - 1)} - {tap(p + 1)})"
        lines += [f"b_state{p} next{p} 0 v = v(CKP1) > v(CKN1) ? v(state{p}) :"
                  f" tanh((v(SP{p}) - v(SN{p}) - ({threshold}) + ({width})*v(state{p}))/10u)",
                  f"r_state{p} next{p} state{p} 1k",
                  f"c_state{p} state{p} 0 1f",
                  f"b_outp{p} {positive} 0 v = 2.2 + 0.075*v(state{p})",
                  f"b_outn{p} master{p}n 0 v = 2.2 - 0.075*v(state{p})",
                  f"r_fine{p} FINE{p} VSS 1meg"]
    lines.append(".ends fine_columns")
    return "\n".join(lines) + "\n"


def run_deck(thresholds, widths, missing=None, pulls=None, width_pulls=None):
    with open(DECK) as handle:
        title, body = handle.read().split("\n", 1)
    text = title + "\n" + STUB_HEAD + stub_array(thresholds, widths, missing, pulls, width_pulls) + body
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "hysteresis.sp")
        with open(path, "w") as handle:
            handle.write(text)
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=120)
    figures = re.findall(r"^hysteresis_mv = (\S+)", result.stdout, re.MULTILINE)
    levels = dict(((int(p), parity), (float(up), float(down))) for p, up, down, parity in re.findall(
        r"^master(\d+) switches at (\S+) mV going up and (\S+) mV going down in (even|odd) folds",
        result.stdout, re.MULTILINE))
    return result.returncode, figures, levels


class Hysteresis(unittest.TestCase):
    def setUp(self):
        self.thresholds = [0.0] * COMPARATORS
        self.widths = [0.0] * COMPARATORS

    def test_known_worst_both_orders(self):
        # master 9 from 1.5 mV up to -0.5 mV down, master 2 from -0.5 to -1.5 mV
        self.thresholds[9], self.widths[9] = 0.5e-3, 1.1e-3
        self.thresholds[2], self.widths[2] = -1.0e-3, 0.6e-3
        status, figures, levels = run_deck(self.thresholds, self.widths)
        self.assertEqual(status, 0)
        self.assertEqual([float(f) for f in figures], [2.0])
        self.assertEqual(levels[9, "even"], (1.5, -0.5))
        self.assertEqual(levels[9, "odd"], (1.5, -0.5))
        self.assertEqual(levels[2, "even"], (-0.5, -1.5))
        self.assertEqual(levels[2, "odd"], (-0.5, -1.5))
        self.assertEqual(levels[0, "even"], (0.0, 0.0))
        self.assertEqual(levels[0, "odd"], (0.0, 0.0))

        self.thresholds[9], self.widths[9] = -1.0e-3, 0.6e-3
        self.thresholds[2], self.widths[2] = 0.5e-3, 1.1e-3
        status, figures, levels = run_deck(self.thresholds, self.widths)
        self.assertEqual(status, 0)
        self.assertEqual([float(f) for f in figures], [2.0])
        self.assertEqual(levels[2, "even"], (1.5, -0.5))
        self.assertEqual(levels[2, "odd"], (1.5, -0.5))

    def test_wrap_masters_both_orders(self):
        # master 15 from 1 mV up to -0.5 mV down, master 0 from 0.5 to 0 mV
        self.thresholds[15], self.widths[15] = 0.25e-3, 0.6e-3
        self.thresholds[0], self.widths[0] = 0.25e-3, 0.1e-3
        status, figures, levels = run_deck(self.thresholds, self.widths)
        self.assertEqual(status, 0)
        self.assertEqual([float(f) for f in figures], [1.5])
        self.assertEqual(levels[15, "even"], (1.0, -0.5))
        self.assertEqual(levels[15, "odd"], (1.0, -0.5))
        self.assertEqual(levels[0, "even"], (0.5, 0.0))
        self.assertEqual(levels[0, "odd"], (0.5, 0.0))

        self.thresholds[0], self.widths[0] = 0.25e-3, 0.6e-3
        self.thresholds[15], self.widths[15] = 0.25e-3, 0.1e-3
        status, figures, levels = run_deck(self.thresholds, self.widths)
        self.assertEqual(status, 0)
        self.assertEqual([float(f) for f in figures], [1.5])
        self.assertEqual(levels[0, "even"], (1.0, -0.5))
        self.assertEqual(levels[0, "odd"], (1.0, -0.5))
        self.assertEqual(levels[15, "even"], (0.5, 0.0))
        self.assertEqual(levels[15, "odd"], (0.5, 0.0))

    def test_neighbours_stand_either_side(self):
        # 0.05 of the lower neighbour less the upper one, +1 mV when they stand
        # one LSB high and low in the even folds, -1 mV in the odd folds,
        # across the wrap too
        pulls = {0: 0.05, 7: 0.05, 15: 0.05}
        status, figures, levels = run_deck(self.thresholds, self.widths, pulls=pulls)
        self.assertEqual(status, 0)
        for p in pulls:
            self.assertEqual(levels[p, "even"], (1.0, 1.0))
            self.assertEqual(levels[p, "odd"], (-1.0, -1.0))
        self.assertEqual(levels[3, "even"], (0.0, 0.0))
        self.assertEqual(levels[3, "odd"], (0.0, 0.0))

    def test_worst_fold_both_orders(self):
        # master 4 holds 2 mV in the odd folds and none in the even folds
        self.widths[4] = 0.5e-3
        status, figures, levels = run_deck(self.thresholds, self.widths, width_pulls={4: -0.025})
        self.assertEqual(status, 0)
        self.assertEqual([float(f) for f in figures], [2.0])
        self.assertEqual(levels[4, "even"], (0.0, 0.0))
        self.assertEqual(levels[4, "odd"], (1.0, -1.0))

        status, figures, levels = run_deck(self.thresholds, self.widths, width_pulls={4: 0.025})
        self.assertEqual(status, 0)
        self.assertEqual([float(f) for f in figures], [2.0])
        self.assertEqual(levels[4, "even"], (1.0, -1.0))
        self.assertEqual(levels[4, "odd"], (0.0, 0.0))

    def test_master_outside_window_gives_no_figure(self):
        self.thresholds[5] = 4e-3
        status, figures, _ = run_deck(self.thresholds, self.widths)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, [])

    def test_master_on_first_step_gives_no_figure(self):
        self.thresholds[11] = -3e-3
        status, figures, _ = run_deck(self.thresholds, self.widths)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, [])

    def test_missing_master_gives_no_figure(self):
        status, figures, _ = run_deck(self.thresholds, self.widths, missing=7)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, [])


if __name__ == "__main__":
    unittest.main()
