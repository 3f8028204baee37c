"""Controller testbench and reset test on copies of the controller"""

import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CONTROLLER = os.path.join(ROOT, "logic", "trim_controller.sv")


def run(script, source_text):
    """Run a bench script on a copy of the controller; return exit status and figures."""
    with tempfile.TemporaryDirectory() as directory:
        copy = os.path.join(directory, "trim_controller.sv")
        with open(copy, "w") as handle:
            handle.write(source_text)
        result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script),
                                 "--controller", copy, "--out", os.path.join(directory, "run")],
                                cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}
    return result.returncode, figures


def controller(old="", new=""):
    with open(CONTROLLER) as handle:
        text = handle.read()
    if old:
        if text.count(old) != 1:
            raise AssertionError(f"the controller no longer holds exactly one '{old.strip()}'")
        text = text.replace(old, new)
    return text


class ResetTest(unittest.TestCase):
    def test_clean_controller(self):
        print("reset test: the controller has no unknown output after reset")
        status, figures = run("reset_test.py", controller())
        self.assertEqual(status, 0)
        self.assertEqual(figures, {"unknown_outputs": 0})

    def test_result_left_out_of_reset(self):
        print("reset test: a result register left out of the reset shows as unknown CODE and SEL")
        status, figures = run("reset_test.py", controller("            result <= 4'b0000;\n"))
        self.assertEqual(status, 0)
        self.assertEqual(figures["unknown_outputs"], 8)

    def test_done_left_out_of_reset(self):
        print("reset test: DONE left out of the reset counts one unknown output")
        status, figures = run("reset_test.py", controller("            done   <= 1'b0;\n"))
        self.assertEqual(status, 0)
        self.assertEqual(figures["unknown_outputs"], 1)

    def test_compile_error_fails(self):
        print("reset test: a controller that does not compile fails without a count")
        status, figures = run("reset_test.py", controller("if (!decide)", "if (!decide_typo)"))
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})


class LogicBench(unittest.TestCase):
    def test_clean_controller(self):
        print("controller testbench: no failed check on the controller")
        status, figures = run("logic_bench.py", controller())
        self.assertEqual(status, 0)
        self.assertEqual(figures["failures"], 0)
        self.assertGreaterEqual(figures["cases"], 16)

    def test_sel_without_minus_one(self):
        print("controller testbench: SEL on the trial code itself fails checks")
        status, figures = run("logic_bench.py", controller("sel = trial - 4'd1;", "sel = trial;"))
        self.assertEqual(status, 0)
        self.assertGreater(figures["failures"], 0)

    def test_search_runs_outside_test_mode(self):
        print("controller testbench: a search that runs on with TEST low fails checks")
        status, figures = run("logic_bench.py", controller("else if (test && !done)", "else if (!done)"))
        self.assertEqual(status, 0)
        self.assertGreater(figures["failures"], 0)

    def test_compile_error_fails(self):
        print("controller testbench: a controller that does not compile fails without figures")
        status, figures = run("logic_bench.py", controller("if (!decide)", "if (!decide_typo)"))
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
