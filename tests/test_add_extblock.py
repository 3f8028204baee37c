"""Tests of the EXTBlock post step"""

import os
import subprocess
import sys
import tempfile
import unittest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "add_extblock.py")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def run_script(*args):
    return subprocess.run([PYTHON, SCRIPT, *args], capture_output=True, text=True)


def write_layout(path, with_resistor=True):
    """Write a top cell with two uses of one resistor cell, as Magic names them"""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("divider")
    if with_resistor:
        unit = layout.create_cell("rppd_TEST")
        unit.shapes(layout.layer(5, 0)).insert(db.Box(-500, -3000, 500, 3000))
        unit.shapes(layout.layer(28, 0)).insert(db.Box(-700, -2570, 700, 2570))
        for x in (0, 2000):
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(x, 0))))
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(path)


def read_extblock(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell("rppd_TEST")
    layer = layout.find_layer(111, 0)
    return [shape.box for shape in cell.shapes(layer).each()]


class AddExtblockTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.gds = os.path.join(self.folder.name, "divider.gds")

    def tearDown(self):
        self.folder.cleanup()

    def test_known_box(self):
        print("add_extblock: marking a two-resistor layout")
        write_layout(self.gds)
        result = run_script(self.gds)
        self.assertEqual(result.returncode, 0, result.stderr)
        boxes = read_extblock(self.gds)
        self.assertEqual(len(boxes), 1)
        box = boxes[0]
        # SalBlock width, poly length plus 0.2 um at each head
        self.assertEqual((box.left, box.bottom, box.right, box.top), (-700, -3200, 700, 3200))

    def test_second_run_keeps_one_box(self):
        print("add_extblock: running twice on one file")
        write_layout(self.gds)
        run_script(self.gds)
        result = run_script(self.gds)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(len(read_extblock(self.gds)), 1)

    def test_missing_file_fails(self):
        print("add_extblock: missing file")
        result = run_script(os.path.join(self.folder.name, "absent.gds"))
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_file_fails(self):
        print("add_extblock: garbled file")
        with open(self.gds, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02garbled stream")
        result = run_script(self.gds)
        self.assertNotEqual(result.returncode, 0)

    def test_layout_without_resistor_fails(self):
        print("add_extblock: layout without rppd")
        write_layout(self.gds, with_resistor=False)
        result = run_script(self.gds)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
