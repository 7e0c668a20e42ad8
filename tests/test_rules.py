# layout rule script tests
#
# Each test draws a small layout with a known answer, runs layout/rules.py
# on it and reads the figures that it prints.

import os
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(here)
script = os.path.join(root, "layout", "rules.py")

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
M1 = (8, 0)
M2 = (10, 0)
M3 = (30, 0)
TM2 = (134, 0)


def run_on(path, cell="top"):
    result = subprocess.run([sys.executable, script, path, cell], capture_output=True, text=True,
                            timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    print(f"  rules: exit {result.returncode}, {len(figures)} figures", flush=True)
    return result.returncode, figures, result.stdout


def draw(shapes):
    """Write a layout of (layer, x1, y1, x2, y2) boxes in um and run the script on it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "case.gds")
        layout.write(path)
        return run_on(path)


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus(x, y):
    return [(ACTIV, x, y, x + 1, y + 1)]


class LatchUp(unittest.TestCase):
    def test_distance_to_far_corner(self):
        # The far corner (12, 0) of the N+ box is 11 um from the tie's corner (1, 0).
        code, figures, _ = draw(tie(0, 0) + nplus(11, 0))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lu_b_worst_um"], 11.0, delta=0.05)

    def test_diagonal_distance(self):
        # The far corner (13, 10) is 15 um from the tie's corner (1, 1): a 12-9-15 triangle.
        code, figures, _ = draw(tie(0, 0) + nplus(12, 9))
        self.assertAlmostEqual(figures["lu_b_worst_um"], 15.0, delta=0.05)

    def test_beyond_twenty_fails(self):
        code, figures, out = draw(tie(0, 0) + nplus(25, 0))
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["lu_b_worst_um"], 25.0, delta=0.05)
        self.assertIn("FAIL LU.b", out)

    def test_worst_of_two_in_both_orders(self):
        near, far = nplus(5, 0), nplus(15, 0)
        for shapes in (tie(0, 0) + near + far, tie(0, 0) + far + near):
            code, figures, _ = draw(shapes)
            self.assertAlmostEqual(figures["lu_b_worst_um"], 15.0, delta=0.05)

    def test_nearest_tie_counts(self):
        # N+ at 30 um from one tie and 3 um from another
        code, figures, _ = draw(tie(0, 0) + nplus(31, 0) + tie(35, 0))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lu_b_worst_um"], 4.0, delta=0.05)

    def test_no_tie_fails(self):
        code, figures, _ = draw(nplus(0, 0))
        self.assertEqual(code, 1)

    def test_tie_without_contact_is_no_tie(self):
        shapes = [(ACTIV, 0, 0, 1, 1), (PSD, -0.2, -0.2, 1.2, 1.2)] + nplus(3, 0)
        code, figures, _ = draw(shapes)
        self.assertEqual(code, 1)

    def test_nplus_in_nwell_is_left_out(self):
        shapes = tie(0, 0) + nplus(5, 0) + nplus(40, 0) + [(NWELL, 38, -2, 43, 3)]
        code, figures, _ = draw(shapes)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lu_b_worst_um"], 5.0, delta=0.05)


def lines(layer, first_width, gap, second_width, run):
    """Two horizontal lines one above the other, gap apart, over a common run."""
    return [(layer, 0, 0, run, first_width),
            (layer, 0, first_width + gap, run, first_width + gap + second_width)]


class WideLines(unittest.TestCase):
    def test_metal2_wide_too_close(self):
        code, figures, out = draw(lines(M2, 0.5, 0.22, 0.2, 2.0))
        self.assertEqual(code, 1)
        self.assertEqual(figures["m2_wide_violations"], 1)
        self.assertAlmostEqual(figures["m2_wide_worst_um"], 0.22, delta=0.001)

    def test_metal2_wide_far_enough(self):
        code, figures, _ = draw(lines(M2, 0.5, 0.25, 0.2, 2.0))
        self.assertEqual(code, 0)
        self.assertEqual(figures["m2_wide_violations"], 0)

    def test_metal2_narrow_lines_need_no_wide_space(self):
        code, figures, _ = draw(lines(M2, 0.35, 0.22, 0.35, 2.0))
        self.assertEqual(figures["m2_wide_violations"], 0)

    def test_short_run_is_exempt(self):
        code, figures, _ = draw(lines(M2, 0.5, 0.22, 0.2, 0.8))
        self.assertEqual(figures["m2_wide_violations"], 0)

    def test_metal1_threshold_is_lower(self):
        # 0.35 um is wide on Metal1 (over 0.3) and 0.2 um is under its 0.22 um
        code, figures, _ = draw(lines(M1, 0.35, 0.20, 0.2, 2.0))
        self.assertEqual(figures["m1_wide_violations"], 1)
        self.assertAlmostEqual(figures["m1_wide_worst_um"], 0.20, delta=0.001)

    def test_worst_of_two_in_both_orders(self):
        first = [(M3, 0, 0, 3, 0.5), (M3, 0, 0.72, 3, 0.92)]
        second = [(M3, 10, 0, 13, 0.5), (M3, 10, 0.73, 13, 0.93)]
        for shapes in (first + second, second + first):
            code, figures, _ = draw(shapes)
            self.assertEqual(figures["m3_wide_violations"], 2)
            self.assertAlmostEqual(figures["m3_wide_worst_um"], 0.22, delta=0.001)

    def test_very_wide_needs_more_space(self):
        code, figures, _ = draw(lines(M3, 11.0, 0.5, 0.5, 12.0))
        self.assertEqual(figures["m3_very_wide_violations"], 1)
        self.assertAlmostEqual(figures["m3_very_wide_worst_um"], 0.5, delta=0.001)
        self.assertEqual(figures["m3_wide_violations"], 0)

    def test_very_wide_with_short_run_is_exempt(self):
        code, figures, _ = draw(lines(M3, 11.0, 0.5, 0.5, 9.0))
        self.assertEqual(figures["m3_very_wide_violations"], 0)

    def test_topmetal2(self):
        code, figures, _ = draw(lines(TM2, 6.0, 4.0, 2.0, 60.0))
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["tm2_wide_worst_um"], 4.0, delta=0.001)
        code, figures, _ = draw(lines(TM2, 6.0, 5.0, 2.0, 60.0))
        self.assertEqual(figures["tm2_wide_violations"], 0)


class BadInput(unittest.TestCase):
    def test_missing_file_fails(self):
        code, figures, out = run_on("/nonexistent/case.gds")
        self.assertEqual(code, 2)
        self.assertEqual(figures, {})

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "case.gds")
            with open(path, "wb") as handle:
                handle.write(b"not a layout at all\x00\x01\x02" * 20)
            code, figures, _ = run_on(path)
        self.assertEqual(code, 2)
        self.assertEqual(figures, {})

    def test_missing_cell_fails(self):
        layout = db.Layout()
        other = layout.create_cell("other")
        other.shapes(layout.layer(*M1)).insert(db.Box(0, 0, 1000, 1000))
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "case.gds")
            layout.write(path)
            code, figures, _ = run_on(path)
        self.assertEqual(code, 2)
