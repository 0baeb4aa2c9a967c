"""Tests of layout/rule_check.py on small GDS files that the tests write
themselves (with klayout.db) into a temporary folder.

Run from the repository root:
    python3 -m unittest discover -s tests -p 'test_rule_check.py'
"""

import json
import os
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rule_check.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rule_check  # noqa: E402

ACTIV, PSD, NWELL, IND = (1, 0), (14, 0), (31, 0), (27, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)
LINE = re.compile(r"^rule_check\.([A-Za-z0-9_]+)\.([a-z_]+) = (\S+)$")


def write_gds(path, shapes, cells=("TOP",)):
    """shapes: list of ((layer, datatype), (x1, y1, x2, y2) in um), all in
    the first cell; further cells get one Metal1 box each."""
    ly = db.Layout()
    ly.dbu = 0.001
    first = ly.create_cell(cells[0])
    for ld, box in shapes:
        first.shapes(ly.layer(*ld)).insert(db.DBox(*box))
    for name in cells[1:]:
        ly.create_cell(name).shapes(ly.layer(*M1)).insert(db.DBox(0, 0, 1, 1))
    ly.write(path)
    return path


def strip(x0, y0, length, tie=1.0, w=0.5):
    """N+ strip of the given length with a butted tie (Activ under pSD)
    only at its left end."""
    return [(ACTIV, (x0, y0, x0 + tie + length, y0 + w)),
            (PSD, (x0, y0, x0 + tie, y0 + w))]


def pair(ld, w_wide, space, run=3.0, w_other=0.2, length=3.0):
    """A line w_wide wide and `length` long, and beside it at `space` a line
    w_other wide and `run` long, centred along it."""
    yo = (length - run) / 2
    return [(ld, (0, 0, w_wide, length)),
            (ld, (w_wide + space, yo, w_wide + space + w_other, yo + run))]


class RuleCheckTest(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.n = 0

    def tearDown(self):
        self.tmp.cleanup()

    def gds(self, shapes, cells=("TOP",)):
        self.n += 1
        return write_gds(os.path.join(self.tmp.name, "case%d.gds" % self.n), shapes, cells)

    def run_check(self, *args):
        p = subprocess.run([sys.executable, SCRIPT] + list(args),
                           capture_output=True, text=True, timeout=300)
        figures = {}
        for line in p.stdout.splitlines():
            m = LINE.match(line)
            if m:
                v = m.group(3)
                figures[(m.group(1), m.group(2))] = None if v == "none" else float(v)
        return p.returncode, figures, p.stdout + p.stderr

    def check(self, shapes, rule, rc, figure, count):
        """Run on one layout; expect the exit code, the rule's figure
        (None for 'none'; within 2 nm) and its violation count."""
        code, fig, out = self.run_check(self.gds(shapes))
        self.assertEqual(code, rc, out)
        name = "max_distance_um" if rule == "LU_b" else "min_space_um"
        if figure is None or figure == float("inf"):
            self.assertEqual(fig[(rule, name)], figure, out)
        else:
            self.assertAlmostEqual(fig[(rule, name)], figure, delta=0.002, msg=out)
        self.assertEqual(fig[(rule, "violations")], count, out)
        return fig, out

    # LU.b tie distance
    def test_lub_strip_25_fails(self):
        self.check(strip(0, 0, 25.0), "LU_b", 1, 25.0, 1)

    def test_lub_strip_15_passes(self):
        self.check(strip(0, 0, 15.0), "LU_b", 0, 15.0, 0)

    def test_lub_is_euclidean(self):
        # within 20 um along x and along y, but 15.5 * sqrt(2) = 21.920 um away
        shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1)), (ACTIV, (15.5, 15.5, 16.5, 16.5))]
        self.check(shapes, "LU_b", 1, 21.920, 1)

    def test_lub_nplus_in_nwell_not_counted(self):
        shapes = strip(0, 0, 15.0) + [(ACTIV, (100, 0, 101, 1)), (NWELL, (99, -1, 102, 2))]
        self.check(shapes, "LU_b", 0, 15.0, 0)

    def test_lub_pplus_in_nwell_is_no_tie(self):
        shapes = [(ACTIV, (0, 0, 10, 0.5)),
                  (ACTIV, (11, 0, 12, 0.5)), (PSD, (11, 0, 12, 0.5)), (NWELL, (10.6, -1, 13, 1.5)),
                  (ACTIV, (40, 0, 41, 0.5)), (PSD, (40, 0, 41, 0.5))]
        self.check(shapes, "LU_b", 1, 40.0, 1)

    def test_lub_no_tie_at_all(self):
        self.check([(ACTIV, (0, 0, 2, 0.5))], "LU_b", 1, float("inf"), 1)

    def test_lub_worst_in_both_orders(self):
        for first, second in ((25.0, 30.0), (30.0, 25.0)):
            with self.subTest(first=first):
                self.check(strip(0, 0, first) + strip(0, 60, second), "LU_b", 1, 30.0, 2)

    # spaces beside wide lines
    def test_m2_space_023_beside_wide_line_fails(self):
        self.check(pair(M2, 0.5, 0.23), "M2_e", 1, 0.23, 1)

    def test_m2_space_023_beside_narrow_line_passes(self):
        self.check(pair(M2, 0.35, 0.23), "M2_e", 0, None, 0)

    def test_m2_space_025_passes(self):
        self.check(pair(M2, 0.5, 0.25), "M2_e", 0, 0.25, 0)

    def test_m2_width_limit(self):
        self.check(pair(M2, 0.39, 0.23), "M2_e", 0, None, 0)
        self.check(pair(M2, 0.40, 0.23), "M2_e", 1, 0.23, 1)

    def test_m2_run_limit(self):
        self.check(pair(M2, 0.5, 0.23, run=1.0), "M2_e", 0, None, 0)
        self.check(pair(M2, 0.5, 0.23, run=1.1), "M2_e", 1, 0.23, 1)

    def test_m2_two_wide_lines(self):
        self.check(pair(M2, 0.5, 0.23, w_other=0.5), "M2_e", 1, 0.23, 1)

    def test_m1_values(self):
        self.check(pair(M1, 0.35, 0.21), "M1_e", 1, 0.21, 1)
        fig, out = self.check(pair(M1, 0.5, 0.23), "M1_e", 0, 0.23, 0)
        self.assertEqual(fig[("M2_e", "violations")], 0, out)

    def test_m3_very_wide_line(self):
        fig, out = self.check(pair(M3, 12.0, 0.5, run=12.0, w_other=0.5, length=12.0), "M3_f", 1, 0.5, 1)
        self.assertEqual(fig[("M3_e", "violations")], 0, out)
        self.check(pair(M3, 12.0, 0.5, run=9.0, w_other=0.5, length=12.0), "M3_f", 0, None, 0)
        self.check(pair(M3, 10.0, 0.5, run=12.0, w_other=0.5, length=12.0), "M3_f", 0, None, 0)

    def test_tm2_wide_line(self):
        wide_run = [(TM2, (0, 0, 6, 60)), (TM2, (10, 0, 12, 60))]
        self.check(wide_run, "TM2_bR", 1, 4.0, 1)
        self.check([(TM2, (0, 0, 6, 40)), (TM2, (10, 0, 12, 40))], "TM2_bR", 0, None, 0)
        self.check(wide_run + [(IND, (-1, -1, 7, 61))], "TM2_bR", 0, None, 0)

    def test_space_worst_in_both_orders(self):
        for left, right in ((0.22, 0.23), (0.23, 0.22)):
            with self.subTest(left=left):
                shapes = [(M2, (0, 0, 0.2, 3)), (M2, (0.2 + left, 0, 0.7 + left, 3)),
                          (M2, (0.7 + left + right, 0, 0.9 + left + right, 3))]
                self.check(shapes, "M2_e", 1, 0.22, 2)

    # unreadable inputs
    def test_missing_file(self):
        code, fig, out = self.run_check(os.path.join(self.tmp.name, "absent.gds"))
        self.assertEqual(code, 2, out)
        self.assertIn("no such file", out)
        self.assertEqual(fig, {})

    def test_garbled_file(self):
        path = os.path.join(self.tmp.name, "garbled.gds")
        with open(path, "wb") as f:
            f.write(b"\x00\x06\x00\x02\x00\x07" + b"not a layout" * 20)
        code, fig, out = self.run_check(path)
        self.assertEqual(code, 2, out)
        self.assertEqual(fig, {})

    def test_no_expected_layer(self):
        for shapes in ([], [((99, 0), (0, 0, 1, 1))]):
            code, fig, out = self.run_check(self.gds(shapes))
            self.assertEqual(code, 2, out)
            self.assertIn("none of the expected layers", out)

    def test_top_cell_choice(self):
        path = self.gds(pair(M2, 0.5, 0.25), cells=("A", "B"))
        code, fig, out = self.run_check(path)
        self.assertEqual(code, 2, out)
        self.assertIn("several top cells", out)
        self.assertEqual(self.run_check(path, "--top", "A")[0], 0)
        self.assertEqual(self.run_check(path, "--top", "C")[0], 2)

    def test_one_bad_file_fails_the_run(self):
        good = self.gds(pair(M2, 0.5, 0.25))
        code, fig, out = self.run_check(good, os.path.join(self.tmp.name, "absent.gds"))
        self.assertEqual(code, 2, out)
        self.assertEqual(fig[("M2_e", "violations")], 0, out)

    # kit values and layers
    def test_kit_values(self):
        self.assertIn("PDK_ROOT", os.environ, "PDK_ROOT is not set")
        tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")
        with open(os.path.join(tech, "drc", "rule_decks", "sg13g2_tech_default.json")) as f:
            kit = json.load(f)["drc_rules"]
        self.assertEqual(kit["LU_b"], rule_check.LU_B_UM)
        for rule, layer, value, width, run in rule_check.SPACE_RULES:
            key = {"M1.e": "M1_e", "TM2.bR": "TM2_bR"}.get(rule, "Mn_" + rule[-1])
            self.assertEqual((kit[key], kit[key + "_w"], kit[key + "_cr"]), (value, width, run), rule)
        with open(os.path.join(tech, "sg13g2.lyp")) as f:
            lyp = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", f.read()))
        ours = dict(("%s.drawing" % k, v) for k, v in rule_check.METAL.items())
        ours.update({"Activ.drawing": rule_check.ACTIV, "pSD.drawing": rule_check.PSD,
                     "nSD.block": rule_check.NSD_BLOCK, "NWell.drawing": rule_check.NWELL,
                     "PWell.block": rule_check.PWELL_BLOCK, "DigiSub.drawing": rule_check.DIGISUB,
                     "IND.drawing": rule_check.IND})
        for name, ld in ours.items():
            self.assertEqual(lyp.get(name), "%d/%d" % ld, name)


if __name__ == "__main__":
    unittest.main()
