"""Typical header of the trim bench"""

import os
import shutil
import sys
import tempfile
import unittest
from unittest import mock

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

    def test_supply_header(self):
        print("second supply replaces the one supply line and keeps the corner")
        text = trim_bench.supply_header(case(), 1.32)
        self.assertIn(".param vdd=1.32\n", text)
        self.assertNotIn("vdd=1.08", text)
        self.assertIn("mos_ss_mismatch", text)
        self.assertIn(".temp -40", text)

    def test_supply_header_needs_one_line(self):
        print("header without a supply line, or with two, fails")
        for text in (case().replace(".param vdd=1.08\n", ""), case() + ".param vdd=1.2\n"):
            with self.assertRaises(trim_bench.TrimError):
                trim_bench.supply_header(text, 1.32)

    def test_second_supply_only_at_its_corner(self):
        print("second supply applies at its corner alone")
        self.assertEqual(trim_bench.second_supply("slow_cold=1.32", "slow_cold"), 1.32)
        self.assertIsNone(trim_bench.second_supply("slow_cold=1.32", "typical"))
        self.assertIsNone(trim_bench.second_supply("slow_cold=1.32", "fast_hot"))

    def test_second_supply_garbled_fails(self):
        print("garbled second supply fails")
        for setting in ("slow_cold", "slow_cold=", "slow_cold=high", "=1.32", "slow_cold=13.2"):
            with self.assertRaises(trim_bench.TrimError):
                trim_bench.second_supply(setting, "slow_cold")

    def test_flip_needs_decide(self):
        print("flip waveform without DECIDE fails")
        with tempfile.TemporaryDirectory() as directory:
            with open(os.path.join(directory, "flip.data"), "w") as handle:
                handle.write("time v(vout) v(xdut.cmpclk)\n0 3.0 0\n1e-9 3.0 1.2\n")
            with self.assertRaises(trim_bench.valley.WaveformError):
                trim_bench.settled_flip(directory)

    def test_flip_waveform_missing_fails(self):
        print("flip run without its waveform fails")
        with tempfile.TemporaryDirectory() as directory:
            with self.assertRaises(trim_bench.valley.WaveformError):
                trim_bench.settled_flip(directory)

    def deck(self, name, values, code):
        with tempfile.TemporaryDirectory() as directory:
            netlist = os.path.join(directory, "netlist.spice")
            with open(netlist, "w") as handle:
                handle.write("* netlist\n")
            with mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": netlist}):
                path = trim_bench.write_deck(directory, name, "* header", values, code)
            with open(path) as handle:
                return handle.read()

    def test_flip_deck_holds_the_fused_code(self):
        print("flip deck holds SEL at the code XOR 1000 with the fixed-code controller")
        deck = self.deck("flip", trim_bench.FLIP, 3)
        for line in (".param selbit0=1", ".param selbit1=1", ".param selbit2=0", ".param selbit3=1",
                     "VSEL0 asel0 VSS {selbit0*vdd}", "v(decide) v(xdut.cmpclk)", "tran 0.1n 0.77u"):
            self.assertIn(line, deck)
        self.assertNotIn("d_cosim", deck)

    def test_check_deck_windows(self):
        print("check deck reads the sink in its loaded window and halts after 0.5 us")
        deck = self.deck("check", trim_bench.CHECK, 5)
        for line in ("FROM=1.5e-07 TO=4.5e-07", "stop when time > 5e-07", ".param loadoff=0.45u",
                     "tran 0.1n 1.0u", "check.data"):
            self.assertIn(line, deck)

    def test_second_check_deck_windows(self):
        print("second check deck keeps the load to 0.6 us and halts after 0.65 us")
        deck = self.deck("check_supply", trim_bench.CHECK_SUPPLY, 5)
        for line in ("FROM=1.5e-07 TO=6e-07", "stop when time > 6.5e-07", ".param loadoff=0.6u",
                     "tran 0.1n 2.0u", "check_supply.data"):
            self.assertIn(line, deck)

    def test_search_deck_keeps_the_controller(self):
        print("search deck runs the controller in d_cosim and no ramp")
        deck = self.deck("search", trim_bench.SEARCH, 0)
        self.assertIn("d_cosim", deck)
        self.assertIn(".param rampstart=1", deck)
        self.assertNotIn("selbit", deck)
        self.assertNotIn("v(decide)", deck)

if __name__ == "__main__":
    unittest.main(verbosity=2)


class Breakpoint(unittest.TestCase):
    def test_break_lines(self):
        print("check halts at the first CK1 pulse after 0.5 us and runs 60 ns on")
        before, after = trim_bench.break_lines(0.5e-6, 60e-9, 1.0e-6)
        self.assertEqual(before, "stop when time > 5e-07 when v(xdut.ck1) > 0.6\n")
        self.assertIn("let resumeto = halted + 6e-08", after)
        self.assertIn("if halted lt 9.99999e-07", after)
        self.assertIn("resume", after)

    def test_break_outside_run_fails(self):
        print("breakpoint after the end of the run, or without a tail, fails")
        for arguments in ((1.2e-6, 60e-9, 1.0e-6), (0.0, 60e-9, 1.0e-6), (0.5e-6, 0.0, 1.0e-6)):
            with self.assertRaises(trim_bench.TrimError):
                trim_bench.break_lines(*arguments)

    def test_break_lines_only_in_check(self):
        print("only the check deck carries the breakpoint")
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        netlist = os.path.join(folder, "netlist.spice")
        with open(netlist, "w") as handle:
            handle.write("* empty\n")
        with mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": netlist}):
            for name in ("search", "check", "untrimmed"):
                with open(trim_bench.write_deck(folder, name, "* header\n", {}, 0)) as handle:
                    deck = handle.read()
                self.assertNotIn("@BREAK@", deck)
                self.assertNotIn("@RESUME@", deck)
                self.assertEqual("stop when time" in deck, name == "check")
            with open(trim_bench.write_deck(folder, "check", "* header\n", {}, 0, halt=False)) as handle:
                self.assertNotIn("stop when time", handle.read())

    def test_halt_at_breakpoint_passes(self):
        print("a halt at each met breakpoint is no fault")
        text = ("9 : condition met: stop  when time > 5e-07\ntran simulation interrupted\n"
                "10: condition met: stop  when time > 6.4e-07\nsimulation interrupted\n")
        self.assertIsNone(trim_bench.ngspice_problem(0, text))

    def test_halt_without_breakpoint_fails(self):
        print("an interrupted run without a met breakpoint fails")
        text = "9 : condition met: stop  when time > 5e-07\nsimulation interrupted\nsimulation interrupted\n"
        self.assertIsNotNone(trim_bench.ngspice_problem(0, text))
        self.assertEqual(trim_bench.ngspice_problem(0, "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n"),
                         trim_bench.STALLED)
        self.assertEqual(trim_bench.ngspice_problem(0, "tran simulation(s) aborted\n"), "ngspice failed")
        self.assertIsNotNone(trim_bench.ngspice_problem(1, ""))


class TighterDeck(unittest.TestCase):
    def test_reltol_tightened(self):
        print("the repeated run takes reltol=1e-4 and keeps the other options")
        text = ".title x\n.option seed=3 method=gear reltol=1e-3 xtrtol=7 klu\n.param reltol=5\n"
        tight = trim_bench.tighter_deck(text)
        self.assertIn(".option seed=3 method=gear reltol=1e-4 xtrtol=7 klu\n", tight)
        self.assertIn(".param reltol=5\n", tight)

    def test_no_or_two_reltol_lines_fail(self):
        print("a deck without one reltol option line fails")
        for text in (".option seed=3 method=gear\n",
                     ".option reltol=1e-3\n.option reltol=1e-3\n"):
            with self.assertRaises(trim_bench.TrimError):
                trim_bench.tighter_deck(text)
