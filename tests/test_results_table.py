"""Tests of the results table generator."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import results_table  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


class ResultsTable(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".md", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_rows_and_status(self):
        print("results: a met row and a missed stretch row")
        path = self.write(HEADER + "| A | at most 3 | 2 | mV | typical | 1 | 2 | met on the schematic |\n"
                          "| B | at least 45 | 37 | % | typical | 37 | 37 | missed on the schematic (stretch) |\n")
        records = results_table.read_table(path)
        lines = results_table.markdown(records, {"A": {"pump"}, "B": {"efficiency"}})
        self.assertEqual(lines[2], "| A | at most 3 | 2 | mV | typical | 1 | 2 | schematic | met |")
        self.assertEqual(lines[3], "| B | at least 45 | 37 | % | typical | 37 | 37 | extracted core | missed (stretch) |")

    def test_garbled_line_fails(self):
        print("results: a line with a missing cell must fail")
        path = self.write(HEADER + "| A | at most 3 | 2 | mV | typical | 1 | met on the schematic |\n")
        with self.assertRaises(results_table.TableError):
            results_table.read_table(path)

    def test_unknown_status_fails(self):
        print("results: an unknown status must fail")
        with self.assertRaises(results_table.TableError):
            results_table.status("passed")

    def test_row_in_no_configuration_fails(self):
        print("results: a row that no configuration names must fail")
        path = self.write(HEADER + "| C | at most 3 | 2 | mV | typical | 1 | 2 | met on the schematic |\n")
        records = results_table.read_table(path)
        with self.assertRaises(results_table.TableError):
            results_table.markdown(records, {"A": {"pump"}})

    def test_missing_table_fails(self):
        print("results: a missing table must fail")
        with self.assertRaises(OSError):
            results_table.read_table("/nonexistent/table.md")


if __name__ == "__main__":
    unittest.main()
