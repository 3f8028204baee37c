"""Valley finder tests"""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import valley  # noqa: E402

PERIOD = 10e-9
STEP = 0.1e-9


def sawtooth(valleys, idle_periods=8, droop=1e-3 / 1e-9, vdd=1.2):
    """Output that droops between bursts of two pump cycles and jumps in each.

    Valley k is reached exactly where burst k starts (CK1 rises), and the
    output recovers during the burst, so the minima are the given valleys.
    """
    time, vout, ck1 = [], [], []
    now = 0.0
    for valley_level in valleys:
        idle = idle_periods * PERIOD
        top = valley_level + droop * idle
        samples = int(round(idle / STEP))
        for index in range(samples):
            time.append(now + index * STEP)
            vout.append(top - droop * index * STEP)
            ck1.append(0.0)
        now += idle
        burst = 2 * PERIOD
        samples = int(round(burst / STEP))
        for index in range(samples):
            phase = (index * STEP) % PERIOD
            time.append(now + index * STEP)
            vout.append(valley_level + (top - valley_level) * index / samples)
            ck1.append(vdd if phase < PERIOD / 2 else 0.0)
        now += burst
    return time, vout, ck1


def write_wave(directory, time, vout, ck1):
    path = os.path.join(directory, "wave.data")
    with open(path, "w") as handle:
        handle.write("time v(vout) v(ck1)\n")
        for row in zip(time, vout, ck1):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


class KnownAnswer(unittest.TestCase):
    def test_sawtooth_minima(self):
        print("sawtooth with alternating valleys")
        valleys = [2.990, 2.970, 2.990, 2.970, 2.990, 2.970]
        with tempfile.TemporaryDirectory() as directory:
            path = write_wave(directory, *sawtooth(valleys))
            result = valley.window_valley(path, 0.0, 1.0)
        # The first valley lies before the first burst end, so five cycles count.
        self.assertEqual(result["cycles"], 5)
        self.assertAlmostEqual(result["mean"], (2 * 2.990 + 3 * 2.970) / 5, delta=0.5e-3)
        self.assertAlmostEqual(result["lowest"], 2.970, delta=0.5e-3)

    def test_window_selects_cycles(self):
        print("window bounds drop the cycles outside")
        valleys = [2.990, 2.980, 2.960, 2.950, 2.940]
        with tempfile.TemporaryDirectory() as directory:
            time, vout, ck1 = sawtooth(valleys)
            path = write_wave(directory, time, vout, ck1)
            cycle = 10 * PERIOD
            result = valley.window_valley(path, 2 * cycle, 5 * cycle)
        self.assertEqual(result["cycles"], 2)
        self.assertAlmostEqual(result["mean"], (2.950 + 2.940) / 2, delta=0.5e-3)

    def test_burst_is_one_cycle(self):
        print("pulses closer than the gap form one burst")
        time, vout, ck1 = sawtooth([3.0, 3.0, 3.0])
        ends = valley.burst_ends(time, ck1, 0.6, 15e-9)
        self.assertEqual(len(ends), 3)


class Worst(unittest.TestCase):
    def test_lowest_both_orders(self):
        print("lowest valley in both orders")
        for minima in ([2.960, 3.010], [3.010, 2.960]):
            self.assertAlmostEqual(valley.summarise(minima, 3.0)["lowest"], 2.960)

    def test_furthest_both_orders(self):
        print("furthest valley from the target in both orders")
        for minima in ([2.970, 3.040], [3.040, 2.970]):
            self.assertAlmostEqual(valley.summarise(minima, 3.0)["furthest"], 3.040)
        for minima in ([2.940, 3.030], [3.030, 2.940]):
            self.assertAlmostEqual(valley.summarise(minima, 3.0)["furthest"], 2.940)


class Change(unittest.TestCase):
    def test_worst_change_both_orders(self):
        print("worst valley change in both orders")
        before, after = [3.000, 3.004], [2.970, 2.990]
        self.assertAlmostEqual(valley.worst_change(before, after), -0.034)
        self.assertAlmostEqual(valley.worst_change(after, before), 0.034)

    def test_worst_change_rise(self):
        print("a rise larger than the fall is kept")
        self.assertAlmostEqual(valley.worst_change([2.990, 2.995], [3.040, 2.985]), 0.050)

    def test_worst_change_empty(self):
        print("empty window fails")
        with self.assertRaises(valley.WaveformError):
            valley.worst_change([], [3.0])


class Drift(unittest.TestCase):
    def test_drift_rising(self):
        print("drift of rising valleys")
        self.assertAlmostEqual(valley.drift([2.989, 2.993, 2.996, 2.999]), 0.010)

    def test_drift_falling(self):
        print("drift of falling valleys keeps its sign")
        self.assertAlmostEqual(valley.drift([2.999, 2.996, 2.993, 2.989]), -0.010)

    def test_drift_from_waveform(self):
        print("drift of a sawtooth whose valleys climb")
        valleys = [2.980, 2.984, 2.988, 2.992]
        with tempfile.TemporaryDirectory() as directory:
            path = write_wave(directory, *sawtooth(valleys))
            time, vout, ends = valley.load(path)
            minima = valley.skip_cycle_minima(time, vout, ends, 0.0, 1.0)
        self.assertAlmostEqual(valley.drift(minima), 0.008)

    def test_drift_one_cycle(self):
        print("drift of a single valley fails")
        with self.assertRaises(valley.WaveformError):
            valley.drift([3.0])


class Settle(unittest.TestCase):
    def test_settle_known(self):
        print("settle time of a known valley sequence")
        valleys = [(1e-6, 2.90), (1.2e-6, 2.96), (1.4e-6, 3.06), (1.6e-6, 3.01), (1.8e-6, 3.00)]
        self.assertAlmostEqual(valley.settle_time(valleys, 3.0, 0.05), 1.6e-6)

    def test_settle_first(self):
        print("settled from the first valley")
        valleys = [(0.5e-6, 3.02), (0.7e-6, 2.99)]
        self.assertAlmostEqual(valley.settle_time(valleys, 3.0, 0.05), 0.5e-6)

    def test_settle_never(self):
        print("unsettled last valley fails")
        with self.assertRaises(valley.WaveformError):
            valley.settle_time([(1e-6, 3.0), (2e-6, 3.2)], 3.0, 0.05)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        print("missing file fails")
        with self.assertRaises(valley.WaveformError):
            valley.window_valley(os.path.join(HERE, "cases", "no_such_wave.data"), 0, 1)

    def test_garbled_number(self):
        print("garbled number fails")
        with self.assertRaises(valley.WaveformError):
            valley.window_valley(os.path.join(HERE, "cases", "garbled_wave.data"), 0, 1)

    def test_short_row(self):
        print("short row fails")
        with self.assertRaises(valley.WaveformError):
            valley.window_valley(os.path.join(HERE, "cases", "short_row_wave.data"), 0, 1)

    def test_missing_column(self):
        print("missing column fails")
        with tempfile.TemporaryDirectory() as directory:
            path = write_wave(directory, *sawtooth([2.99, 2.98, 2.97]))
            with self.assertRaises(valley.WaveformError):
                valley.window_valley(path, 0, 1, marker="v(ck2)")

    def test_too_few_cycles(self):
        print("window with one skip cycle fails")
        with tempfile.TemporaryDirectory() as directory:
            path = write_wave(directory, *sawtooth([2.99, 2.98]))
            with self.assertRaises(valley.WaveformError):
                valley.window_valley(path, 0, 1)

    def test_command_line_error(self):
        print("command line returns non-zero on bad input")
        status = valley.main([os.path.join(HERE, "cases", "garbled_wave.data"), "--window", "0", "1"])
        self.assertNotEqual(status, 0)


class FirstValleyAfter(unittest.TestCase):
    def cycles(self, valleys):
        time, vout, ck1 = sawtooth(valleys)
        return time, vout, valley.burst_ends(time, ck1, 0.6, 15e-9)

    def test_first_after(self):
        print("first valley after a time, cycles of 100 ns")
        time, vout, ends = self.cycles([2.990, 2.960, 2.975, 2.950])
        when, level = valley.first_valley_after(time, vout, ends, 185e-9, 1e-6)
        self.assertAlmostEqual(level, 2.975, places=6)
        self.assertAlmostEqual(when, 280e-9, delta=0.2e-9)

    def test_straddling_cycle_counts(self):
        print("a cycle that starts before the time counts when its valley lies after it")
        time, vout, ends = self.cycles([2.990, 2.960, 2.975, 2.950])
        when, level = valley.first_valley_after(time, vout, ends, 100e-9, 1e-6)
        self.assertAlmostEqual(level, 2.960, places=6)
        self.assertAlmostEqual(when, 180e-9, delta=0.2e-9)

    def test_unequal_both_orders(self):
        print("the first valley is taken, not the lowest, in both orders")
        for valleys, expected in (([2.990, 2.960, 2.975], 2.960), ([2.990, 2.975, 2.960], 2.975)):
            time, vout, ends = self.cycles(valleys)
            self.assertAlmostEqual(valley.first_valley_after(time, vout, ends, 150e-9, 1e-6)[1], expected, places=6)

    def test_cycle_past_stop_fails(self):
        print("no valley closes before the stop")
        time, vout, ends = self.cycles([2.990, 2.960, 2.975])
        with self.assertRaises(valley.WaveformError):
            valley.first_valley_after(time, vout, ends, 185e-9, 250e-9)

    def test_no_ends_fails(self):
        print("a waveform without bursts fails")
        with self.assertRaises(valley.WaveformError):
            valley.first_valley_after([0.0, 1e-9], [3.0, 2.9], [], 0.0, 1e-6)


def flip_ramp(levels, decisions, vdd=1.2):
    """Clock, output and DECIDE where the sampling edge k sees levels[k].

    The output steps linearly between the levels of neighbouring edges, and
    DECIDE takes decisions[k] 2 ns after edge k and holds it until the next
    decision, as the SR latch does.
    """
    time, vout, clock, decide = [], [], [], []
    steps = int(round(PERIOD / STEP))
    for edge, (level, high) in enumerate(zip(levels, decisions)):
        following = levels[edge + 1] if edge + 1 < len(levels) else level
        held = decisions[edge - 1] if edge else False
        for index in range(steps):
            offset = index * STEP
            time.append(edge * PERIOD + offset)
            vout.append(level + (following - level) * offset / PERIOD)
            clock.append(vdd if offset < PERIOD / 2 else 0.0)
            decide.append(vdd if (high if offset >= 2e-9 else held) else 0.0)
    return time, vout, clock, decide


class FlipLevel(unittest.TestCase):
    # The clock crosses half a time step before each edge, which moves every
    # sample by 5 uV, so 20 uV is tight against the 0.5 mV that a sample at
    # the wrong clock edge would move the answer.
    def ramp(self, threshold, count=30, top=3.015, spacing=1e-3):
        levels = [top - spacing * edge for edge in range(count)]
        return levels, [level < threshold for level in levels]

    def test_known_flip(self):
        print("flip level halfway between the last low and the first high sample")
        levels, decisions = self.ramp(3.0023)
        time, vout, clock, decide = flip_ramp(levels, decisions)
        self.assertAlmostEqual(valley.flip_level(time, vout, clock, decide, 0.6, 0.0), 3.0025, delta=2e-5)

    def test_other_flip(self):
        print("a flip 9 mV lower is found 9 mV lower")
        levels, decisions = self.ramp(2.9933)
        time, vout, clock, decide = flip_ramp(levels, decisions)
        self.assertAlmostEqual(valley.flip_level(time, vout, clock, decide, 0.6, 0.0), 2.9935, delta=2e-5)

    def test_spacing_sets_the_answer(self):
        print("samples 3 mV apart put the flip 1.5 mV below the last low one")
        levels, decisions = self.ramp(2.9900, spacing=3e-3)
        time, vout, clock, decide = flip_ramp(levels, decisions)
        self.assertAlmostEqual(valley.flip_level(time, vout, clock, decide, 0.6, 0.0), 2.9895, delta=2e-5)

    def test_first_flip_both_orders(self):
        print("the first turn to high is taken, whichever comes later")
        levels = [3.005 - 1e-3 * edge for edge in range(12)]
        for decisions, expected in (([False] * 3 + [True] + [False] * 3 + [True] * 5, 3.0025),
                                    ([False] * 6 + [True] + [False] + [True] * 4, 2.9995)):
            time, vout, clock, decide = flip_ramp(levels, decisions)
            self.assertAlmostEqual(valley.flip_level(time, vout, clock, decide, 0.6, 0.0), expected, delta=2e-5)

    def test_start_skips_early_edges(self):
        print("edges before the start are not judged")
        levels = [3.005 - 1e-3 * edge for edge in range(12)]
        decisions = [True, True] + [False] * 4 + [True] * 6
        time, vout, clock, decide = flip_ramp(levels, decisions)
        self.assertAlmostEqual(valley.flip_level(time, vout, clock, decide, 0.6, 15e-9), 2.9995, delta=2e-5)
        with self.assertRaises(valley.WaveformError):
            valley.flip_level(time, vout, clock, decide, 0.6, 0.0)

    def test_flip_outside_ramp_fails(self):
        print("a flip above or below the ramp fails")
        for threshold in (3.100, 2.900):
            levels, decisions = self.ramp(threshold)
            time, vout, clock, decide = flip_ramp(levels, decisions)
            with self.assertRaises(valley.WaveformError):
                valley.flip_level(time, vout, clock, decide, 0.6, 0.0)

    def test_rising_ramp_fails(self):
        print("a rising ramp, whose first decision is high, fails")
        levels = [2.985 + 1e-3 * edge for edge in range(30)]
        time, vout, clock, decide = flip_ramp(levels, [level < 3.0023 for level in levels])
        with self.assertRaises(valley.WaveformError):
            valley.flip_level(time, vout, clock, decide, 0.6, 0.0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
