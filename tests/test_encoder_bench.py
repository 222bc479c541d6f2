# ==============================================================================
# test_encoder_bench.py        Figures and failures of the encoder bench script
# ==============================================================================
import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
PARAMETERS = os.path.join("tests", "cases", "model_parameters_typical.txt")

# A bench that prints a given figure and ends, in place of a real one
STUB = """`timescale 1ps / 1ps
module {name};
    initial begin
        $display("{name} stub");
        {body}
        $finish(0);
    end
endmodule
"""


class Script(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        for part in ("scripts", "rtl", "model", os.path.join("tests", "encoder"),
                     os.path.join("tests", "cases")):
            shutil.copytree(os.path.join(ROOT, part), os.path.join(self.folder, part))

    def stub(self, name, body):
        with open(os.path.join(self.folder, "tests", "encoder", f"{name}.sv"), "w") as handle:
            handle.write(STUB.format(name=name, body=body))

    def run_script(self, *arguments):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        return subprocess.run(["bash", os.path.join(self.folder, "scripts", "encoder_bench.sh")]
                              + list(arguments), capture_output=True, text=True,
                              env=environment, timeout=120)

    def test_sum_of_both_parts_in_order(self):
        self.stub("encoder_bench", '$display("failures = 2");')
        self.stub("model_bench", '$display("failures = 5");')
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.strip().splitlines()
        self.assertEqual(lines[-3:], ["digital_failures = 2", "model_failures = 5", "failures = 7"])

        self.stub("encoder_bench", '$display("failures = 5");')
        self.stub("model_bench", '$display("failures = 0");')
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.strip().splitlines()
        self.assertEqual(lines[-3:], ["digital_failures = 5", "model_failures = 0", "failures = 5"])

    def test_missing_parameter_file_fails(self):
        self.stub("encoder_bench", '$display("failures = 0");')
        self.stub("model_bench", '$display("failures = 0");')
        os.remove(os.path.join(self.folder, PARAMETERS))
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)

    def test_garbled_parameter_file_fails(self):
        self.stub("encoder_bench", '$display("failures = 0");')
        with open(os.path.join(self.folder, PARAMETERS), "a") as handle:
            handle.write("post_tau 0 fast\n")
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("\nfailures =", "\n" + result.stdout)

    def test_missing_or_garbled_figure_fails(self):
        self.stub("encoder_bench", '$display("failures = 0");')
        self.stub("model_bench", '$display("vectors = 10");')
        self.assertNotEqual(self.run_script().returncode, 0)
        self.stub("model_bench", '$display("failures = x");')
        self.assertNotEqual(self.run_script().returncode, 0)
        self.stub("encoder_bench", '$display("failures = -1");')
        self.stub("model_bench", '$display("failures = 0");')
        self.assertNotEqual(self.run_script().returncode, 0)

    def test_fatal_or_broken_bench_fails(self):
        self.stub("encoder_bench", '$display("failures = 0");')
        self.stub("model_bench", '$display("failures = 0"); $fatal(1, "stop");')
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("\nfailures =", "\n" + result.stdout)
        self.stub("model_bench", 'not verilog;')
        self.assertNotEqual(self.run_script().returncode, 0)

    def test_reset_test_keeps_its_figure(self):
        self.stub("encoder_reset", '$display("unknown_outputs = 3");')
        result = self.run_script("encoder_reset", "unknown_outputs")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.strip().splitlines()[-1], "unknown_outputs = 3")
        self.stub("encoder_reset", '$display("failures = 0");')
        self.assertNotEqual(self.run_script("encoder_reset", "unknown_outputs").returncode, 0)


if __name__ == "__main__":
    unittest.main()
