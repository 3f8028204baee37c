"""Typical header of the trim bench"""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import trim_bench  # noqa: E402


def case():
    with open(os.path.join(HERE, "cases", "header_slow_cold.spice")) as handle:
        return handle.read()


class TypicalHeader(unittest.TestCase):
    def test_slow_cold_to_typical(self):
        print("slow_cold header becomes typical with the same seed")
        text = trim_bench.typical_header(case())
        for line in ("cornerMOSlv.lib mos_tt_mismatch", "cornerMOShv.lib mos_tt_mismatch",
                     "cornerRES.lib res_typ_mismatch", "cornerCAP.lib cap_typ_mismatch",
                     "cornerHBT.lib hbt_typ_mismatch", "cornerDIO.lib dio_tt",
                     ".temp 27", ".param vdd=1.2", ".option seed=3 method=gear reltol=1e-4",
                     ".param vforce=3.0"):
            self.assertIn(line, text)
        self.assertNotIn("_ss", text)
        self.assertNotIn("wcs", text)
        self.assertNotIn("-40", text)

    def test_missing_line_fails(self):
        print("header without its temperature line fails")
        text = case().replace(".temp -40\n", "")
        with self.assertRaises(trim_bench.TrimError):
            trim_bench.typical_header(text)

    def test_garbled_corner_fails(self):
        print("header with an unknown corner section fails")
        text = case().replace("mos_ss_mismatch\n.lib", "mos_xx_mismatch\n.lib", 1)
        with self.assertRaises(trim_bench.TrimError):
            trim_bench.typical_header(text)

    def test_code_needs_done(self):
        print("search output without DONE fails")
        with self.assertRaises(trim_bench.TrimError):
            trim_bench.read_code("code_bit0 = 1.2\ncode_bit1 = 0\ncode_bit2 = 0\ncode_bit3 = 0\n")

    def test_code_bits(self):
        print("code bits read LSB first")
        output = "code_bit0 = 1.19\ncode_bit1 = 0.01\ncode_bit2 = 0.0\ncode_bit3 = 1.2\ndone_level = 1.2\n"
        self.assertEqual(trim_bench.read_code(output), 9)

    def test_sink_figure(self):
        print("sink figure read from the check's output, sign kept")
        self.assertAlmostEqual(trim_bench.read_sink("done_level = 1.2\nsink_error_pct = -0.0312\n"), -0.0312)

    def test_sink_figure_missing_or_twice_fails(self):
        print("check output without one sink figure fails")
        for output in ("done_level = 1.2\n", "sink_error_pct = 0.1\nsink_error_pct = 0.2\n"):
            with self.assertRaises(trim_bench.TrimError):
                trim_bench.read_sink(output)

    def test_sink_garbled_fails(self):
        print("garbled sink figure fails")
        for output in ("sink_error_pct = 0.1%\n", "sink_error_pct = nan\n"):
            with self.assertRaises(trim_bench.TrimError):
                trim_bench.read_sink(output)

    def test_sink_lines_only_in_check(self):
        print("sink lines name the loaded window")
        lines = trim_bench.sink_lines(0.15e-6, 0.45e-6)
        self.assertIn("FROM=1.5e-07 TO=4.5e-07", lines)
        self.assertIn("sink_error_pct", lines)


if __name__ == "__main__":
    unittest.main(verbosity=2)
