"""Model trim tests: the run's values, the draw and the valley error"""

import os
import re
import statistics
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_trim  # noqa: E402
import valley  # noqa: E402

VALUES = os.path.join(HERE, "cases", "model_trim_values.csv")
PERIOD = 10e-9


def edited(drop=None, replace=None, add=None):
    """Path of a copy of the test values with lines dropped, changed or added."""
    with open(VALUES) as handle:
        lines = handle.read().splitlines()
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    if replace:
        lines = [line.replace(*replace) for line in lines]
    if add:
        lines.append(add)
    handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
    handle.write("\n".join(lines) + "\n")
    handle.close()
    return handle.name


def load(path):
    limits = model_trim.read_limits()
    values = model_trim.read_values(path)
    return model_trim.model_figures(values, limits), model_trim.sample_spreads(values, limits)


class Values(unittest.TestCase):
    def test_reads_the_test_run(self):
        print("values: block figures and sample spreads of the test run")
        blocks, spreads = load(VALUES)
        self.assertAlmostEqual(blocks["slow_cold"]["r_ssl"], 11.3e3)
        self.assertAlmostEqual(blocks["fast_hot"]["c_total"], 29.4e-12)
        self.assertAlmostEqual(blocks["typical"]["i_div"], 4.0e-6)
        self.assertAlmostEqual(blocks["typical"]["vth"][8], 3.0042, places=6)
        self.assertEqual(len(blocks["typical"]["vth"]), 16)
        mean, sigma, shift_mean, shift_sigma = spreads["vth8"]["slow_cold"]
        self.assertTrue(3005 < mean < 3010 and 1 < sigma < 5)
        self.assertTrue(7 < shift_mean < 10 and 0 < shift_sigma < 1)
        self.assertAlmostEqual(mean - shift_mean, spreads["vth8"]["typical"][0], places=6)

    def assertFails(self, path, words):
        with self.assertRaises(model_trim.TrimError) as caught:
            load(path)
        self.assertIn(words, str(caught.exception))
        os.unlink(path)

    def test_missing_row(self):
        print("values: a missing row fails")
        self.assertFails(edited(drop="model_vth_3,"), "no row model_vth_3")

    def test_missing_corner(self):
        print("values: a row without one corner fails")
        self.assertFails(edited(drop="model_v_oc,fast_hot"), "no value at fast_hot")

    def test_missing_sample_row(self):
        print("values: a missing sample row fails")
        self.assertFails(edited(drop="divider_vth8_each,"), "no row divider_vth8_each")

    def test_missing_sample_corner(self):
        print("values: a sample row without one corner fails")
        self.assertFails(edited(drop="divider_vth8_each,fast_hot"), "0 samples at fast_hot")

    def test_garbled_value(self):
        print("values: a value that is not a number fails")
        self.assertFails(edited(replace=("model_delay,slow_cold,2.4", "model_delay,slow_cold,2.4ns")),
                         "not a number")

    def test_wrong_unit(self):
        print("values: a figure in another unit fails")
        self.assertFails(edited(replace=("model_c_total,typical,31.2,pF", "model_c_total,typical,31.2,F")),
                         "expected pF")

    def test_second_value(self):
        print("values: two values of one row at one place fail")
        self.assertFails(edited(add="model_i_div,typical,4.1,uA,configured"), "second value")

    def test_second_sample_value(self):
        print("values: two values of one sample of a sample row fail")
        self.assertFails(edited(add="divider_vth8_each,slow_cold sample 3,3001.0,mV,layout"),
                         "second value at slow_cold sample 3")

    def test_second_value_elsewhere(self):
        print("values: two values at one place of a row that the trim does not read are kept apart")
        path = edited(add="post_trim_valley_error,typical sample 1,-3.0,mV,layout\n"
                          "post_trim_valley_error,typical sample 1,4.0,mV,layout")
        blocks, _ = load(path)
        self.assertAlmostEqual(blocks["typical"]["i_div"], 4.0e-6)

    def test_statistic_alone(self):
        print("values: a sample row that holds only its sigma fails")
        path = edited(drop="comparator_offset_each,slow_cold",
                      add="comparator_offset_each,\"slow_cold, sigma of 10 samples\",2.9,mV,layout")
        self.assertFails(path, "only a statistic")

    def test_samples_differ(self):
        print("values: a corner whose samples are not those of typical fails")
        self.assertFails(edited(drop="comparator_offset_each,fast_hot sample 4,"), "differ")


class Draw(unittest.TestCase):
    SPREADS = {"offset": {"typical": (2.0, 3.0, 0.0, 0.0), "slow_cold": (2.0, 3.0, 1.5, 0.5),
                          "fast_hot": (2.0, 3.0, -4.0, 1.0)},
               "vth8": {"typical": (3000.0, 2.0, 0.0, 0.0), "slow_cold": (3000.0, 2.0, 8.0, 0.5),
                        "fast_hot": (3000.0, 2.0, -6.0, 0.4)}}
    CORNERS = ["typical", "slow_cold", "fast_hot"]

    def test_seed_reproduces(self):
        print("draw: a known seed and instance give the same draw, another instance another")
        first = model_trim.draw(1, 17, self.SPREADS, self.CORNERS)
        self.assertEqual(first, model_trim.draw(1, 17, self.SPREADS, self.CORNERS))
        self.assertNotEqual(first, model_trim.draw(1, 18, self.SPREADS, self.CORNERS))
        self.assertNotEqual(first, model_trim.draw(2, 17, self.SPREADS, self.CORNERS))

    def test_spread_and_shift(self):
        print("draw: 4000 instances keep the mean, sigma and the sign of each shift")
        draws = [model_trim.draw(1, instance, self.SPREADS, self.CORNERS) for instance in range(4000)]
        typical = [one["offset"]["typical"] for one in draws]
        self.assertAlmostEqual(statistics.fmean(typical), 2.0, delta=0.2)
        self.assertAlmostEqual(statistics.stdev(typical), 3.0, delta=0.2)
        shifts = [one["offset"]["fast_hot"] - one["offset"]["typical"] for one in draws]
        self.assertAlmostEqual(statistics.fmean(shifts), -4.0, delta=0.1)
        self.assertAlmostEqual(statistics.stdev(shifts), 1.0, delta=0.1)
        shifts = [one["vth8"]["slow_cold"] - one["vth8"]["typical"] for one in draws]
        self.assertAlmostEqual(statistics.fmean(shifts), 8.0, delta=0.1)

    def test_spread_of_samples(self):
        print("draw: sample spreads and shifts, corner minus typical")
        typical = {1: 1.0, 2: 3.0, 3: 2.0}
        corner = {1: 2.0, 2: 5.0, 3: 2.0}
        mean, sigma, shift_mean, shift_sigma = model_trim.spread(typical, corner)
        self.assertAlmostEqual(mean, 3.0)
        self.assertAlmostEqual(sigma, 3 ** 0.5)
        self.assertAlmostEqual(model_trim.spread(typical, typical)[0], 2.0)
        self.assertAlmostEqual(model_trim.spread(typical, typical)[1], 1.0)
        self.assertAlmostEqual(shift_mean, 1.0)
        self.assertAlmostEqual(shift_sigma, 1.0)
        self.assertAlmostEqual(model_trim.spread(corner, typical)[2], -1.0)

    def test_parameters(self):
        print("draw: the code-8 threshold scales every tap, the offset goes to volts")
        block = {"v_oc": 4.0, "r_ssl": 1e4, "r_fsl": 3e3, "c_total": 3e-11, "delay": 2e-9, "i_div": 4e-6,
                 "vth": [2.9 + 0.015 * tap for tap in range(16)]}
        figures = model_trim.parameters(block, 0.6, 2.5, 3030.0, 3000.0, 3.0)
        self.assertAlmostEqual(figures["offset"], 2.5e-3)
        for tap in (0, 8, 15):
            self.assertAlmostEqual(figures[f"ratio{tap}"], 0.6 / (block["vth"][tap] * 1.01))
        self.assertEqual(figures["f_clk"], 100e6)


def write_loops(path, loops):
    """Table of loops, each a list of valleys; one pump pulse ends each skip cycle.

    A loop's output falls by 1 mV per ns from 30 mV above each valley, and the
    pump half cycle that follows restores it.
    """
    names = list(loops)
    rows = {}
    for name, valleys in loops.items():
        now = 0.0
        for level in valleys:
            for step in range(8):
                rows.setdefault(now, {})[name] = (level + 0.030 - 0.00375 * step, 0)
                now += PERIOD / 2
            rows.setdefault(now - 1e-12, {})[name] = (level, 0)
            rows.setdefault(now + 1e-12, {})[name] = (level + 0.030, 1)
            now += PERIOD / 2
            rows.setdefault(now - 1e-12, {})[name] = (level + 0.030, 1)
            rows.setdefault(now + 1e-12, {})[name] = (level + 0.030, 0)
    times = sorted(rows)
    with open(path, "w") as handle:
        handle.write("time " + " ".join(f"v({name}) m({name})" for name in names) + "\n")
        last = {name: (3.0, 0) for name in names}
        for moment in times:
            last.update(rows[moment])
            handle.write(f"{moment:.12e} " + " ".join(f"{last[name][0]:.7f} {last[name][1]}" for name in names)
                         + "\n")


class LoopErrors(unittest.TestCase):
    def test_furthest_valley_in_mv(self):
        print("loop error: the valley furthest from 3.000 V, in mV, in both orders")
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "loop.data")
            write_loops(path, {"first": [3.010, 3.005, 2.992, 3.004, 3.006],
                               "second": [2.992, 3.010, 3.005, 2.996, 3.004],
                               "above": [3.030, 3.020, 3.012, 3.025, 3.015]})
            errors = model_trim.loop_errors(path, 3.0)
        self.assertAlmostEqual(errors["first"], -8.0, places=3)
        self.assertAlmostEqual(errors["above"], 25.0, places=3)
        # The first valley comes before the first burst end, so it is not a whole skip cycle.
        self.assertAlmostEqual(errors["second"], 10.0, places=3)

    def test_too_few_cycles(self):
        print("loop error: a loop with fewer than two skip cycles fails")
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "loop.data")
            write_loops(path, {"short": [3.0, 3.01]})
            with self.assertRaises(valley.WaveformError):
                model_trim.loop_errors(path, 3.0)

    def test_missing_marker(self):
        print("loop error: a table without a loop's pump marker fails")
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "loop.data")
            with open(path, "w") as handle:
                handle.write("time v(lonely)\n0 3.0\n1e-9 3.0\n")
            with self.assertRaises(valley.WaveformError):
                model_trim.loop_errors(path, 3.0)


class Noise(unittest.TestCase):
    def assertFails(self, path, words):
        with self.assertRaises(model_trim.TrimError) as caught:
            model_trim.decision_noise(model_trim.read_values(path))
        self.assertIn(words, str(caught.exception))
        os.unlink(path)

    def test_reads_and_adds_at_the_input(self):
        print("noise: comparator and TAP figures add in quadrature, TAP not divided by the ratio")
        noise = model_trim.decision_noise(model_trim.read_values(VALUES))
        self.assertAlmostEqual(noise["comparator"], 430.0)
        self.assertAlmostEqual(noise["tap"], 80.0)
        self.assertAlmostEqual(noise["sigma"], 437.379, places=3)
        path = edited(replace=("comparator_noise,typical,430.0", "comparator_noise,typical,300.0"))
        noise = model_trim.decision_noise(model_trim.read_values(path))
        os.unlink(path)
        self.assertAlmostEqual(noise["sigma"], 310.483, places=3)
        path = edited(replace=("tap_noise,typical,80.0", "tap_noise,typical,400.0"))
        noise = model_trim.decision_noise(model_trim.read_values(path))
        os.unlink(path)
        self.assertAlmostEqual(noise["sigma"], 587.282, places=3)

    def test_missing_row(self):
        print("noise: a missing noise row fails and names what needs it")
        self.assertFails(edited(drop="comparator_noise,"), "no row comparator_noise in the run, which the noisy search")

    def test_missing_typical(self):
        print("noise: a noise row without typical fails")
        self.assertFails(edited(drop="tap_noise,typical"), "row tap_noise has no value at typical")

    def test_garbled_value(self):
        print("noise: a noise value that is not a number fails")
        path = edited(replace=("tap_noise,typical,80.0,", "tap_noise,typical,80.0 uV,"))
        with self.assertRaises(model_trim.TrimError) as caught:
            model_trim.read_values(path)
        self.assertIn("not a number", str(caught.exception))
        os.unlink(path)

    def test_wrong_unit(self):
        print("noise: a noise figure in mV fails")
        self.assertFails(edited(replace=("comparator_noise,typical,430.0,uV", "comparator_noise,typical,0.43,mV")),
                         "expected uV")

    def test_negative(self):
        print("noise: a negative noise figure fails")
        self.assertFails(edited(replace=("tap_noise,typical,80.0", "tap_noise,typical,-80.0")), "negative")

    def test_code_changes(self):
        print("noise: code changes, noisy minus noiseless, in both orders")
        pairs = [(8, 9), (9, 8), (5, 5), (3, 5), (12, 12)]
        self.assertEqual(model_trim.code_changes(pairs), {-1: 1, 0: 2, 1: 1, 2: 1})
        self.assertEqual(model_trim.code_changes(list(reversed(pairs))), {-1: 1, 0: 2, 1: 1, 2: 1})
        self.assertEqual(model_trim.code_changes([(noisy, noiseless) for noiseless, noisy in pairs]),
                         {-2: 1, -1: 1, 0: 2, 1: 1})

    def test_seed(self):
        print("noise: the noisy search's seed is fixed by the run's seed and the instance")
        self.assertEqual(model_trim.noise_seed(1, 7), model_trim.noise_seed(1, 7))
        self.assertNotEqual(model_trim.noise_seed(1, 7), model_trim.noise_seed(1, 8))
        self.assertNotEqual(model_trim.noise_seed(1, 7), model_trim.noise_seed(2, 7))
        self.assertTrue(0 < model_trim.noise_seed(3, 499) < 2 ** 31)


PROBE_BENCH = """
`timescale 1ns / 1ps
module probe_bench;
    logic clk = 1'b0;
    logic decide;
    real  vout;
    integer lows = 0;
    integer decisions = 0;
    always #5 clk = ~clk;
    chargepump_model #(.PARAMS("probe.params")) model (
        .clk(clk), .en(1'b0), .test(1'b1), .sel(4'd8), .vforce(3.0), .iload(0.0), .decide(decide), .vout(vout));
    always @(negedge clk) begin
        if ($realtime > 20) begin
            decisions = decisions + 1;
            lows = lows + decide;
        end
    end
    initial begin
        #20010;
        $display("lows = %0d of %0d", lows, decisions);
        $finish;
    end
endmodule
"""


def probe_lows(directory, sigma, margin):
    """Share of low decisions of the model with the tap held margin (V) above VREF."""
    vout = 3.0 - 100.0 * 4e-6
    figures = {"v_oc": 4.0, "r_ssl": 1e4, "r_fsl": 3e3, "c_total": 3e-11, "f_clk": 1e8, "vref": 0.6,
               "offset": 0.0, "delay": 1e-9, "i_div": 4e-6, "noise": sigma, "noise_seed": 12345}
    figures.update({f"ratio{tap}": (0.6 + margin) / vout for tap in range(16)})
    model_trim.write_parameters(os.path.join(directory, "probe.params"), figures)
    with open(os.path.join(directory, "probe_bench.sv"), "w") as handle:
        handle.write(PROBE_BENCH)
    binary = os.path.join(directory, "probe.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(directory, "probe_bench.sv"),
                    os.path.join(ROOT, "model", "chargepump_model.sv")], check=True)
    result = subprocess.run(["vvp", "-n", binary], cwd=directory, capture_output=True, text=True, timeout=60)
    found = re.search(r"^lows = (\d+) of (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or not found:
        raise AssertionError(f"probe bench: {result.stdout}{result.stderr}")
    lows, decisions = int(found.group(1)), int(found.group(2))
    return lows / decisions, decisions


class ModelNoise(unittest.TestCase):
    def test_sigma_and_sign(self):
        print("model noise: the tap one sigma above VREF decides low in 15.9 % of 2000 decisions")
        with tempfile.TemporaryDirectory() as directory:
            share, decisions = probe_lows(directory, 1e-3, 1e-3)
            self.assertGreater(decisions, 1900)
            # A factor of 2 in sigma gives 30.9 % or 2.3 %, a wrong sign 84.1 %.
            self.assertAlmostEqual(share, 0.1587, delta=0.03)
            share, _ = probe_lows(directory, 1e-3, -2e-3)
            self.assertAlmostEqual(share, 0.9772, delta=0.015)

    def test_no_noise(self):
        print("model noise: without noise the tap 10 uV above VREF never decides low")
        with tempfile.TemporaryDirectory() as directory:
            share, _ = probe_lows(directory, 0.0, 10e-6)
        self.assertEqual(share, 0.0)


class Run(unittest.TestCase):
    def test_three_instances(self):
        print("model trim: three instances from the test values run and report")
        with tempfile.TemporaryDirectory() as directory:
            report = os.path.join(directory, "model_trim.rst")
            result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_trim.py"), VALUES, report,
                                     "--instances", "3", "--out", os.path.join(directory, "work")],
                                    cwd=ROOT, capture_output=True, text=True, timeout=120)
            self.assertEqual(result.returncode, 0, result.stderr)
            with open(report) as handle:
                text = handle.read()
        self.assertIn("3 model instances drawn with seed 1", text)
        self.assertEqual(text.count("   * - fast_hot\n     - 40 uA"), 2)
        self.assertIn("add in quadrature to 437.4 uV rms", text)

    def run_noise(self, comparator_uv, tap_uv, instances):
        path = edited(replace=("comparator_noise,typical,430.0", f"comparator_noise,typical,{comparator_uv}"))
        with open(path) as handle:
            text = handle.read().replace("tap_noise,typical,80.0", f"tap_noise,typical,{tap_uv}")
        with open(path, "w") as handle:
            handle.write(text)
        with tempfile.TemporaryDirectory() as directory:
            report = os.path.join(directory, "model_trim.rst")
            result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_trim.py"), path, report,
                                     "--instances", str(instances), "--out", os.path.join(directory, "work")],
                                    cwd=ROOT, capture_output=True, text=True, timeout=300)
            with open(report) as handle:
                text = handle.read()
        os.unlink(path)
        return result, text

    def test_zero_noise(self):
        print("model trim: with zero noise the noisy search finds every noiseless code")
        result, text = self.run_noise(0.0, 0.0, 8)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("found the same code as the noiseless one in all 8 instances", text)
        self.assertIn("another code in 0 of 8 instances", result.stdout)

    def test_large_noise(self):
        print("model trim: 20 mV of noise at the input, seven code steps, changes most codes")
        result, text = self.run_noise(20000.0, 0.0, 12)
        differ = int(result.stdout.split("found another code in ")[1].split()[0])
        self.assertGreaterEqual(differ, 8)
        self.assertIn(f"another code in {differ} of 12 instances", text)
        # Random codes miss the closed-loop limits, which fails the target after the report.
        self.assertEqual(result.returncode, 1)
        self.assertIn("with the noisy code", result.stdout)

    def test_missing_noise_row(self):
        print("model trim: values without the TAP noise row fail before any search")
        path = edited(drop="tap_noise,")
        with tempfile.TemporaryDirectory() as directory:
            result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_trim.py"), path,
                                     os.path.join(directory, "out.rst"), "--instances", "1",
                                     "--out", os.path.join(directory, "work")],
                                    cwd=ROOT, capture_output=True, text=True, timeout=60)
            self.assertFalse(os.path.exists(os.path.join(directory, "out.rst")))
        os.unlink(path)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no row tap_noise in the run, which the noisy search needs", result.stderr)

    def test_unreadable_values(self):
        print("model trim: a values file that is not there fails")
        with tempfile.TemporaryDirectory() as directory:
            result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_trim.py"),
                                     os.path.join(directory, "none.csv"), os.path.join(directory, "out.rst"),
                                     "--instances", "1", "--out", os.path.join(directory, "work")],
                                    cwd=ROOT, capture_output=True, text=True, timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)


if __name__ == "__main__":
    unittest.main()
