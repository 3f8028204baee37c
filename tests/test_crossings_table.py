"""Crossing table tests"""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "crossings_table.py")

CONFIG = """\
[[spec]]
name = "driver_delay"
about = "Delay from CLK falling to CK1 rising"
figure = "skip_driver.delay_ns"
max = 2

[[spec]]
name = "comparator_offset_sigma"
about = "Offset sigma"
figure = "comparator.offset_mv"
max = 4
samples = 10
statistic = "sigma"

[[spec]]
name = "settle"
about = "Settling"
figure = "settle.settle_us"
max = 3
"""

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Delay from CLK falling to CK1 rising | at most 2 | 2.2 | ns | fast_low_supply | 0.4 | 2.2 | missed on the schematic |
"""

VALUES = """\
row,where,value,unit,netlist
driver_delay,slow_cold,0.8,ns,schematic
driver_delay,fast_low_supply,2.2,ns,schematic
driver_delay,slow_mos_fast_passives,0.7,ns,schematic
"""


def run(table=TABLE, values=VALUES, config=CONFIG):
    with tempfile.TemporaryDirectory() as directory:
        for name, text in (("table.md", table), ("values.csv", values), ("config.toml", config)):
            with open(os.path.join(directory, name), "w") as handle:
                handle.write(text)
        output = os.path.join(directory, "crossings.rst")
        result = subprocess.run([sys.executable, SCRIPT, directory, output, "--benches", "skip_driver",
                                 "--config", os.path.join(directory, "config.toml")],
                                capture_output=True, text=True)
        text = open(output).read() if os.path.exists(output) else ""
    return result.returncode, text


class CrossingTable(unittest.TestCase):
    def test_values_by_corner(self):
        print("crossing table puts each value under its corner and marks a corner without one")
        code, text = run()
        self.assertEqual(code, 0)
        row = text[text.index("   * - driver_delay"):].splitlines()
        self.assertEqual(row[1].strip(), "- at most 2 ns")
        self.assertEqual([line.strip() for line in row[2:6]], ["- 0.8", "- 2.2", "- 0.7", "- not measured"])
        self.assertIn("missed", row[6])
        self.assertNotIn("comparator_offset_sigma", text)

    def test_row_missing_from_run(self):
        print("a block row that the run did not print fails")
        table = TABLE.splitlines()[0] + "\n" + TABLE.splitlines()[1] + "\n"
        code, text = run(table=table)
        self.assertNotEqual(code, 0)
        self.assertEqual(text, "")

    def test_garbled_value(self):
        print("a value that is not a number fails")
        code, _ = run(values=VALUES.replace("0.8", "fast"))
        self.assertNotEqual(code, 0)

    def test_shared_description(self):
        print("two rows with one description keep their own limits, in both orders")
        config = CONFIG + """
[[spec]]
name = "driver_low"
about = "Shared"
figure = "skip_driver.idd_ua"
min = 65

[[spec]]
name = "driver_high"
about = "Shared"
figure = "skip_driver.idd_ua"
max = 216
"""
        table = TABLE + ("| Shared | at least 65 | 70 | uA | slow_cold | 70 | 90 | met on the schematic |\n"
                         "| Shared | at most 216 | 90 | uA | fast_low_supply | 70 | 90 | met on the schematic |\n")
        values = VALUES + "driver_low,slow_cold,70,uA,schematic\ndriver_high,slow_cold,70,uA,schematic\n"
        code, text = run(table=table, values=values, config=config)
        self.assertEqual(code, 0)
        low = text[text.index("   * - driver_low"):].splitlines()
        high = text[text.index("   * - driver_high"):].splitlines()
        self.assertEqual(low[1].strip(), "- at least 65 uA")
        self.assertEqual(high[1].strip(), "- at most 216 uA")
        swapped = config.replace('name = "driver_low"', 'name = "swap"').replace(
            'name = "driver_high"', 'name = "driver_low"').replace('name = "swap"', 'name = "driver_high"')
        code, text = run(table=table, values=values, config=swapped)
        self.assertEqual(code, 0)
        first = text[text.index("   * - driver_high"):].splitlines()
        self.assertEqual(first[1].strip(), "- at least 65 uA")

    def test_shared_description_short(self):
        print("a description that the run's table holds fewer times than the configuration fails")
        config = CONFIG + """
[[spec]]
name = "driver_again"
about = "Delay from CLK falling to CK1 rising"
figure = "skip_driver.delay_ns"
min = 0
"""
        code, text = run(config=config)
        self.assertNotEqual(code, 0)
        self.assertEqual(text, "")


if __name__ == "__main__":
    unittest.main()
