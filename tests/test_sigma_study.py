"""Sigma study by device family"""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import sigma_study  # noqa: E402
import trim_bench  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class Header(unittest.TestCase):
    def test_one_family_draws_mismatch(self):
        print("lv MOS mismatch only, with the seed replaced")
        text = sigma_study.mismatch_header(case("header_typical.spice"), "lv_mos", 7)
        self.assertIn("cornerMOSlv.lib mos_tt_mismatch", text)
        self.assertIn("cornerMOShv.lib mos_tt\n", text)
        self.assertIn("cornerRES.lib res_typ\n", text)
        self.assertIn("cornerCAP.lib cap_typ\n", text)
        self.assertIn(".option seed=7 method=gear", text)
        self.assertNotIn("seed=1", text)
        self.assertEqual(text.count("_mismatch"), 1)

    def test_resistors_only(self):
        print("resistor mismatch only")
        text = sigma_study.mismatch_header(case("header_typical.spice"), "resistors", 2)
        self.assertIn("cornerRES.lib res_typ_mismatch", text)
        self.assertIn("cornerMOSlv.lib mos_tt\n", text)

    def test_header_with_mismatch_fails(self):
        print("a header that already draws mismatch fails")
        with self.assertRaises(sigma_study.StudyError):
            sigma_study.mismatch_header(case("header_slow_cold.spice"), "lv_mos", 1)

    def test_header_without_option_fails(self):
        print("a header without an .option line fails")
        text = "\n".join(line for line in case("header_typical.spice").splitlines()
                         if not line.startswith(".option"))
        with self.assertRaises(sigma_study.StudyError):
            sigma_study.mismatch_header(text, "capacitors", 1)

    def test_header_without_family_fails(self):
        print("a header without the family's library fails")
        text = case("header_typical.spice").replace("cornerCAP.lib", "cornerXXX.lib")
        with self.assertRaises(sigma_study.StudyError):
            sigma_study.mismatch_header(text, "capacitors", 1)


class Figures(unittest.TestCase):
    def test_sigma_of_known_values(self):
        print("sigma of 2.97, 2.98 and 2.99 V is 10 mV")
        figures = sigma_study.summary([2.99, 2.97, 2.98])
        self.assertAlmostEqual(figures["sigma"], 10.0, places=6)
        self.assertAlmostEqual(figures["mean"], 2980.0, places=6)
        self.assertAlmostEqual(figures["least"], 2970.0, places=6)
        self.assertAlmostEqual(figures["greatest"], 2990.0, places=6)

    def test_too_few_samples_fail(self):
        print("two samples give no sigma")
        with self.assertRaises(sigma_study.StudyError):
            sigma_study.summary([2.99, 2.97])

    def test_root_sum_of_squares(self):
        print("families of 6 and 8 mV add to 10 mV")
        results = {"lv_mos": sigma_study.summary([3.000, 3.006, 2.994]),
                   "resistors": sigma_study.summary([3.000, 3.008, 2.992])}
        self.assertAlmostEqual(results["lv_mos"]["sigma"], 6.0, places=6)
        self.assertAlmostEqual(results["resistors"]["sigma"], 8.0, places=6)
        self.assertIn("root sum of squares of the families is 10.00 mV", sigma_study.table(results))


class Reuse(unittest.TestCase):
    def setUp(self):
        self.top = tempfile.mkdtemp()
        netlist = os.path.join(self.top, "cells.spice")
        with open(netlist, "w") as handle:
            handle.write("* cells\n")
        self.environment = os.environ.get("SIGNOFF_NETLIST")
        os.environ["SIGNOFF_NETLIST"] = netlist
        self.runs = []
        self.fail = False
        self.saved = trim_bench.simulate, trim_bench.untrimmed_valley
        trim_bench.simulate = self.fake_simulate
        trim_bench.untrimmed_valley = lambda folder, target: {"mean": 2.97}

    def tearDown(self):
        trim_bench.simulate, trim_bench.untrimmed_valley = self.saved
        if self.environment is None:
            os.environ.pop("SIGNOFF_NETLIST")
        else:
            os.environ["SIGNOFF_NETLIST"] = self.environment

    def fake_simulate(self, folder, name, deck):
        # ngspice writes its waveform even when the run fails
        self.runs.append(folder)
        with open(os.path.join(folder, f"{name}.data"), "w") as handle:
            handle.write("time v(vout)\n")
        if self.fail:
            raise trim_bench.TrimError("ngspice failed")
        return ""

    def test_finished_run_is_reused(self):
        print("a finished run of the same deck is not simulated again")
        header = case("header_typical.spice")
        self.assertEqual(sigma_study.run_one(self.top, header, "lv_mos", 1), 2.97)
        sigma_study.run_one(self.top, header, "lv_mos", 1)
        self.assertEqual(len(self.runs), 1)
        sigma_study.run_one(self.top, header, "lv_mos", 2)
        self.assertEqual(len(self.runs), 2)

    def test_failed_run_is_simulated_again(self):
        print("a run that failed is simulated again")
        header = case("header_typical.spice")
        self.fail = True
        with self.assertRaises(trim_bench.TrimError):
            sigma_study.run_one(self.top, header, "resistors", 1)
        self.fail = False
        sigma_study.run_one(self.top, header, "resistors", 1)
        self.assertEqual(len(self.runs), 2)


if __name__ == "__main__":
    unittest.main()
