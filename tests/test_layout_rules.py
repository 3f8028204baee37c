"""Layout rule script tests"""

import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "layout_rules.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import layout_rules  # noqa: E402


def build(directory, shapes, name="block.gds"):
    """Write a one-cell GDS from (layer name, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layout_rules.LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(directory, name)
    layout.write(path)
    return path


def check(shapes):
    with tempfile.TemporaryDirectory() as directory:
        layout, top = layout_rules.load(build(directory, shapes))
        return layout_rules.latchup(layout, top), layout_rules.wide_spacing(layout, top)


def nplus(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


class TieDistance(unittest.TestCase):
    def test_just_inside(self):
        print("N+ whose far edge is 19.9 um from a tie passes")
        far, _ = check(nplus(0, 0, 0.5, 1) + tie(19.9, 0, 20.9, 1))
        self.assertEqual(far, [])

    def test_just_outside(self):
        print("N+ whose far edge is 20.1 um from a tie fails")
        far, _ = check(nplus(0, 0, 0.5, 1) + tie(20.1, 0, 21.1, 1))
        self.assertEqual(len(far), 1)

    def test_both_orders(self):
        print("a tie on the left and on the right give the same answer")
        left, _ = check(tie(-20.6, 0, -19.6, 1) + nplus(0, 0, 0.5, 1))
        right, _ = check(nplus(-0.5, 0, 0, 1) + tie(19.6, 0, 20.6, 1))
        self.assertEqual((len(left), len(right)), (1, 1))
        left, _ = check(tie(-20.4, 0, -19.4, 1) + nplus(0, 0, 0.5, 1))
        right, _ = check(nplus(-0.5, 0, 0, 1) + tie(19.4, 0, 20.4, 1))
        self.assertEqual((left, right), ([], []))

    def test_part_of_a_strip(self):
        print("a long strip with a tie at one end fails at its far end only")
        far, _ = check(nplus(0, 0, 30, 1) + tie(-2, 0, -1, 1))
        self.assertEqual(len(far), 1)
        self.assertGreater(far[0].left, 18.9)
        self.assertLess(far[0].left, 19.1)

    def test_diagonal_is_euclidean(self):
        print("a tie 20.5 um away on the diagonal fails, 19.8 um passes")
        offset = 20.5 / 2 ** 0.5
        far, _ = check(nplus(-0.1, -0.1, 0, 0) + tie(offset, offset, offset + 1, offset + 1))
        self.assertEqual(len(far), 1)
        offset = 19.8 / 2 ** 0.5
        far, _ = check(nplus(-0.1, -0.1, 0, 0) + tie(offset, offset, offset + 1, offset + 1))
        self.assertEqual(far, [])

    def test_well_tie_is_not_a_tie(self):
        print("N+ in a well needs no substrate tie, and P+ in a well is no tie")
        far, _ = check(nplus(0, 0, 1, 1) + [("NWell", -1, -1, 2, 2)])
        self.assertEqual(far, [])
        far, _ = check(nplus(0, 0, 1, 1) + tie(3, 0, 4, 1) + [("NWell", 2, -1, 5, 2)])
        self.assertEqual(len(far), 1)


def lines(layer, width, gap, run, other_width=0.2, flip=False):
    """A wide line and a neighbour beside it, the neighbour left or right."""
    shapes = [(layer, 0, 0, width, 20)]
    if flip:
        shapes.append((layer, -gap - other_width, 5, -gap, 5 + run))
    else:
        shapes.append((layer, width + gap, 5, width + gap + other_width, 5 + run))
    return shapes


class WideSpacing(unittest.TestCase):
    def count(self, shapes):
        return len(check(shapes)[1])

    def test_metal1_space(self):
        print("Metal1 beside a 0.5 um line: 0.21 um fails, 0.23 um passes")
        self.assertEqual(self.count(lines("Metal1", 0.5, 0.21, 5)), 1)
        self.assertEqual(self.count(lines("Metal1", 0.5, 0.23, 5)), 0)

    def test_metal1_both_orders(self):
        print("the neighbour on either side")
        self.assertEqual(self.count(lines("Metal1", 0.5, 0.21, 5, flip=True)), 1)
        self.assertEqual(self.count(lines("Metal1", 0.5, 0.23, 5, flip=True)), 0)

    def test_metal1_width(self):
        print("a line of 0.30 um is not wide, 0.32 um is")
        self.assertEqual(self.count(lines("Metal1", 0.30, 0.20, 5)), 0)
        self.assertEqual(self.count(lines("Metal1", 0.32, 0.20, 5)), 1)

    def test_metal1_run(self):
        print("a run of 0.9 um is free, 1.1 um is not")
        self.assertEqual(self.count(lines("Metal1", 0.5, 0.21, 0.9)), 0)
        self.assertEqual(self.count(lines("Metal1", 0.5, 0.21, 1.1)), 1)

    def test_middle_metal(self):
        print("Metal3 beside a 0.4 um line: 0.23 um fails, 0.25 um passes")
        self.assertEqual(self.count(lines("Metal3", 0.40, 0.23, 5)), 1)
        self.assertEqual(self.count(lines("Metal3", 0.40, 0.25, 5)), 0)
        self.assertEqual(self.count(lines("Metal3", 0.38, 0.23, 5)), 0)

    def test_very_wide(self):
        print("Metal2 beside an 11 um line over 11 um: 0.55 um fails, 0.65 um passes")
        self.assertEqual(self.count(lines("Metal2", 11, 0.55, 11, other_width=11)), 1)
        self.assertEqual(self.count(lines("Metal2", 11, 0.65, 11, other_width=11)), 0)
        self.assertEqual(self.count(lines("Metal2", 11, 0.55, 9, other_width=11)), 0)

    def test_top_metal(self):
        print("TopMetal2 beside a 6 um line over 60 um: 4.9 um fails, 5.1 um passes")
        shapes = [("TopMetal2", 0, 0, 6, 80), ("TopMetal2", 10.9, 5, 16.9, 65)]
        self.assertEqual(self.count(shapes), 1)
        shapes = [("TopMetal2", 0, 0, 6, 80), ("TopMetal2", 11.1, 5, 17.1, 65)]
        self.assertEqual(self.count(shapes), 0)
        shapes = [("TopMetal2", 0, 0, 6, 80), ("TopMetal2", -10.9, 5, -4.9, 65)]
        self.assertEqual(self.count(shapes), 1)

    def test_one_wide_line(self):
        print("a lone wide line with a narrow stub is clean")
        shapes = [("Metal1", 0, 0, 2, 10), ("Metal1", 2, 4, 6, 4.2)]
        self.assertEqual(self.count(shapes), 0)

    def test_stub_is_not_wide(self):
        print("a narrow line beside a narrow stub of a wide line is judged as narrow")
        shapes = [("Metal1", 0, 0, 2, 10), ("Metal1", 2, 4, 6, 4.2), ("Metal1", 2.5, 4.4, 6, 4.6)]
        self.assertEqual(self.count(shapes), 0)


class BadInput(unittest.TestCase):
    def run_script(self, path):
        return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)

    def test_missing(self):
        print("a missing layout fails")
        result = self.run_script("/nonexistent/block.gds")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("violations", result.stdout)

    def test_garbled(self):
        print("a garbled layout fails")
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "block.gds")
            with open(path, "wb") as handle:
                handle.write(b"\x00\x06\x00\x02\x02\x58" + b"garbled" * 20)
            result = self.run_script(path)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("violations", result.stdout)

    def test_empty(self):
        print("a layout with no shapes fails")
        with tempfile.TemporaryDirectory() as directory:
            result = self.run_script(build(directory, []))
        self.assertNotEqual(result.returncode, 0)

    def test_netlist_of_another_cell(self):
        print("a netlist without the layout's cell fails, one with it passes")
        with tempfile.TemporaryDirectory() as directory:
            path = build(directory, nplus(0, 0, 1, 1) + tie(3, 0, 4, 1))
            netlist = os.path.join(directory, "cells.spice")
            with open(netlist, "w") as handle:
                handle.write(".subckt other A B\n.ends\n")
            wrong = subprocess.run([sys.executable, SCRIPT, path, "--netlist", netlist],
                                   capture_output=True, text=True)
            with open(netlist, "w") as handle:
                handle.write(".subckt block A B\n.ends\n")
            right = subprocess.run([sys.executable, SCRIPT, path, "--netlist", netlist],
                                   capture_output=True, text=True)
        self.assertNotEqual(wrong.returncode, 0)
        self.assertEqual(right.returncode, 0, right.stderr)

    def test_clean_prints_zero(self):
        print("a clean layout prints both figures at zero")
        with tempfile.TemporaryDirectory() as directory:
            result = self.run_script(build(directory, nplus(0, 0, 1, 1) + tie(3, 0, 4, 1)))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("lu_b_violations = 0", result.stdout)
        self.assertIn("wide_space_violations = 0", result.stdout)


if __name__ == "__main__":
    unittest.main()
