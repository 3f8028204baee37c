"""Measurements and parameter file of the model bench"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import model_bench  # noqa: E402


def figures(**changes):
    values = {"v_oc": 4.0, "r_ssl": 3e3, "r_fsl": 4e3, "c_total": 20e-12, "f_clk": 1e8, "vref": 0.6,
              "offset": 0.0, "delay": 1.5e-9, "i_div": 0.0}
    values.update({f"ratio{tap}": 0.2 + 0.001 * (8 - tap) for tap in range(16)})
    values.update(changes)
    return values


class WindowMean(unittest.TestCase):
    time = [0.0, 1.0, 3.0, 4.0]
    values = [0.0, 2.0, 2.0, 0.0]

    def test_trapezoid(self):
        print("mean of a trapezoid over the whole record and inside it")
        self.assertAlmostEqual(model_bench.window_mean(self.time, self.values, 0.0, 4.0), 1.5)
        self.assertAlmostEqual(model_bench.window_mean(self.time, self.values, 0.5, 3.5), 5.5 / 3)

    def test_uneven_samples(self):
        print("mean of a ramp is its midpoint, however the samples fall")
        time = [0.0, 0.1, 0.15, 0.6, 1.0]
        ramp = [2.0 * moment for moment in time]
        self.assertAlmostEqual(model_bench.window_mean(time, ramp, 0.2, 0.8), 1.0)
        self.assertAlmostEqual(model_bench.window_mean(time, ramp, 0.0, 0.5), 0.5)

    def test_time_weighted(self):
        print("a short spike counts by its time, not by its samples")
        time = [0.0, 0.9, 0.9001, 0.9002, 1.0]
        values = [1.0, 1.0, 11.0, 1.0, 1.0]
        self.assertAlmostEqual(model_bench.window_mean(time, values, 0.0, 1.0), 1.001)

    def test_bad_windows_fail(self):
        print("reversed, empty or outside windows fail")
        for start, stop in ((3.0, 1.0), (2.0, 2.0), (-1.0, 2.0), (1.0, 5.0)):
            with self.assertRaises(model_bench.ModelError):
                model_bench.window_mean(self.time, self.values, start, stop)

    def test_bad_records_fail(self):
        print("unequal lengths, one sample or time running back fail")
        with self.assertRaises(model_bench.ModelError):
            model_bench.window_mean(self.time, self.values[:3], 0.0, 1.0)
        with self.assertRaises(model_bench.ModelError):
            model_bench.window_mean([0.0], [1.0], 0.0, 0.0)
        with self.assertRaises(model_bench.ModelError):
            model_bench.window_mean([0.0, 2.0, 1.0, 3.0], self.values, 0.0, 3.0)


class TwoLevelFit(unittest.TestCase):
    def test_known_line(self):
        print("two points of I = (4.5 V - V) / 10 kOhm give back the line, in both orders")
        high = (3.1, (4.5 - 3.1) / 10e3)
        low = (2.9, (4.5 - 2.9) / 10e3)
        for first, second in ((high, low), (low, high)):
            resistance, open_circuit = model_bench.two_level_fit(first, second)
            self.assertAlmostEqual(resistance, 10e3, places=6)
            self.assertAlmostEqual(open_circuit, 4.5, places=9)

    def test_rising_current_fails(self):
        print("a current that rises with the level fails")
        with self.assertRaises(model_bench.ModelError):
            model_bench.two_level_fit((3.1, 140e-6), (2.9, 125e-6))

    def test_equal_levels_fail(self):
        print("two equal levels fail")
        with self.assertRaises(model_bench.ModelError):
            model_bench.two_level_fit((3.0, 140e-6), (3.0, 125e-6))

    def test_split(self):
        print("R_FSL from R_OUT = 5 and R_SSL = 3 is 4, and no split below R_SSL")
        self.assertAlmostEqual(model_bench.split_resistance(5e3, 3e3), 4e3)
        with self.assertRaises(model_bench.ModelError):
            model_bench.split_resistance(3e3, 5e3)
        with self.assertRaises(model_bench.ModelError):
            model_bench.split_resistance(3e3, 3e3)


class FlyingCapacitors(unittest.TestCase):
    PUMP = """* pump
.subckt other A B
XC1 A B cap_cmim w=9u l=9u
.ends
.subckt pump VDD VSS CK1 CK2 VOUT
XC1 N1 CK1 cap_cmim w=48u l=48u
XC2 N2 CK2 cap_cmim w=58u l=58u ; 5.0 pF, w=1u in a comment
XC3 N3 CK1 cap_cmim l=26u w=52u
CB1 CK1 VSS 60f
.ends pump
"""

    def test_sizes_of_the_pump_alone(self):
        print("flying capacitors: three unequal plates of the pump, none of another cell")
        self.assertEqual(model_bench.flying_capacitors(self.PUMP),
                         [("XC1", "48u", "48u"), ("XC2", "58u", "58u"), ("XC3", "52u", "26u")])

    def test_wrong_count_or_size_fails(self):
        print("flying capacitors: a missing plate or a plate without l fails")
        with self.assertRaises(model_bench.ModelError):
            model_bench.flying_capacitors(self.PUMP.replace("XC3 N3 CK1 cap_cmim l=26u w=52u\n", ""))
        with self.assertRaises(model_bench.ModelError):
            model_bench.flying_capacitors(self.PUMP.replace("l=26u ", ""))

    def test_deck_holds_each_plate(self):
        print("flying capacitors: the capacitance deck ramps each plate on its own source")
        deck = model_bench.capacitance_deck("* header", self.PUMP)
        self.assertIn("XCFLY2 fly2 0 cap_cmim w=58u l=58u", deck)
        self.assertIn("XCFLY3 fly3 0 cap_cmim w=52u l=26u", deck)


class RampCapacitance(unittest.TestCase):
    def test_resistive_current_drops_out(self):
        print("31 pF beside a 750 kOhm divider reads 31 pF from the two ramps")
        up, down = model_bench.RAMP_UP, model_bench.RAMP_DOWN
        slope = model_bench.RAMP / (up[1] - up[0])
        corners = [edge + shift for edge in (*up, *down) for shift in (-1e-15, 1e-15)]
        grid = [0.5e-9 * step for step in range(300)]
        time, current = [], []
        for moment in sorted(set(grid + corners)):
            if up[0] <= moment <= up[1]:
                level, rate = 3.0 + slope * (moment - up[0]), slope
            elif up[1] < moment < down[0]:
                level, rate = 3.0 + model_bench.RAMP, 0.0
            elif down[0] <= moment <= down[1]:
                level, rate = 3.0 + model_bench.RAMP - slope * (moment - down[0]), -slope
            else:
                level, rate = 3.0, 0.0
            time.append(moment)
            current.append(31e-12 * rate + level / 750e3)
        self.assertAlmostEqual(model_bench.ramp_capacitance(time, current) * 1e12, 31.0, places=6)

    def test_unequal_ramps_fail(self):
        print("ramps of unequal length fail")
        time = [1e-9 * step for step in range(200)]
        with self.assertRaises(model_bench.ModelError):
            model_bench.ramp_capacitance(time, [0.0] * 200, (10e-9, 50e-9), (60e-9, 90e-9))


class ParameterFile(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "model.params")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write_text(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)

    def test_round_trip(self):
        print("written figures read back equal, v_start included")
        written = figures(v_start=2.95, offset=-1.234e-4)
        model_bench.write_params(self.path, written)
        read = model_bench.read_params(self.path)
        self.assertEqual(set(read), set(written))
        for name, value in written.items():
            self.assertAlmostEqual(read[name], value, delta=abs(value) * 1e-9)

    def test_missing_figure_fails(self):
        print("a missing figure fails on writing and on reading")
        values = figures()
        del values["ratio15"]
        with self.assertRaises(model_bench.ModelError):
            model_bench.write_params(self.path, values)
        model_bench.write_params(self.path, figures())
        with open(self.path) as handle:
            lines = [line for line in handle if not line.startswith("i_div")]
        self.write_text("".join(lines))
        with self.assertRaises(model_bench.ModelError):
            model_bench.read_params(self.path)

    def test_unknown_or_nan_fails(self):
        print("an unknown or non-finite figure fails")
        with self.assertRaises(model_bench.ModelError):
            model_bench.write_params(self.path, figures(r_total=1.0))
        with self.assertRaises(model_bench.ModelError):
            model_bench.write_params(self.path, figures(r_fsl=float("nan")))

    def test_garbled_file_fails(self):
        print("garbled, doubled or non-numeric lines fail")
        model_bench.write_params(self.path, figures())
        with open(self.path) as handle:
            good = handle.read()
        for bad in (good + "v_oc 4.0\n", good + "v_oc = 4.0\n", good.replace("c_total = ", "c_total = x"),
                    good + "r_total = 1.0\n", good.replace("vref = ", "vref = inf ")):
            self.write_text(bad)
            with self.assertRaises(model_bench.ModelError):
                model_bench.read_params(self.path)

    def test_model_reads_the_file(self):
        print("the model takes one step of 1.1 V / (5 kOhm f C) from the written file")
        self.assertEqual(self.run_model(figures(v_start=2.9)), (2.9, 3.01))

    def test_offset_sign(self):
        print("a positive offset lowers the threshold, so 2.95 V asks for no step")
        self.assertEqual(self.run_model(figures(v_start=2.95)), (2.95, 3.055))
        self.assertEqual(self.run_model(figures(v_start=2.95, offset=0.02)), (2.95, 2.95))

    def run_model(self, values):
        """Output before the first enabled clock and at 100 ns, with no load."""
        model_bench.write_params(self.path, values)
        binary = os.path.join(self.folder, "model.vvp")
        wave = os.path.join(self.folder, "model.data")
        subprocess.run(["iverilog", "-g2012", "-s", "chargepump_model_tb", "-o", binary,
                        f'-DMODEL_FIGURES="{self.path}"'] + model_bench.MODEL, check=True)
        subprocess.run(["vvp", "-n", binary, "+iload=0", "+stop=100", f"+wave={wave}"], check=True,
                       capture_output=True)
        vout = model_bench.column(model_bench.read_wave(wave), "v(vout)")
        return round(vout[0], 6), round(vout[-1], 6)


class Printed(unittest.TestCase):
    def test_figures(self):
        print("printed figures are found among other output")
        output = "Note: ok\noffset_mv = -0.25\nresolve_ns = 1.6\n"
        self.assertEqual(model_bench.printed(output, ["offset_mv", "resolve_ns"]),
                         {"offset_mv": -0.25, "resolve_ns": 1.6})

    def test_missing_or_garbled_fails(self):
        print("a missing or non-numeric figure fails")
        with self.assertRaises(model_bench.ModelError):
            model_bench.printed("offset_mv = 1\n", ["offset_mv", "resolve_ns"])
        with self.assertRaises(model_bench.ModelError):
            model_bench.printed("offset_mv = nan\n", ["offset_mv"])
        with self.assertRaises(model_bench.ModelError):
            model_bench.printed("offset_mv = 1.2.3\n", ["offset_mv"])


if __name__ == "__main__":
    unittest.main()
