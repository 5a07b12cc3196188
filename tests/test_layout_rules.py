import json
import os
import re
import subprocess
import sys
import tempfile
import unittest
import xml.etree.ElementTree as ElementTree

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rule_margins.py")
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech")

sys.path.insert(0, os.path.join(ROOT, "layout"))

import rule_margins  # noqa: E402

LAYER = {name.split(".")[0]: numbers for name, numbers in rule_margins.LAYERS.items() if name.endswith("drawing")}
FIGURE = re.compile(r"^(\S+)\.(\w+) = (-?\d+\.\d+)$")

# N+ area with a tie 5 um away, and a lone Metal1 strip, for the cases of one rule alone
QUIET_LATCHUP = [("Activ", (0, 0, 2, 2)), ("Activ", (5, 0, 7, 2)), ("pSD", (4.8, -0.2, 7.2, 2.2))]
QUIET_METAL = [("Metal1", (-20, -20, -19.84, -10))]


def draw(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(*box))
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


def run(*paths):
    result = subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[(match[1], match[2])] = float(match[3])
    return result.returncode, figures, result.stdout


def tie(x0, y0, x1, y1):
    return [("Activ", (x0, y0, x1, y1)), ("pSD", (x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2))]


class Latchup(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def measure(self, shapes):
        return run(draw(self.folder.name, "cell", shapes + QUIET_METAL))

    def test_tie_at_19_um_passes(self):
        code, figures, out = self.measure([("Activ", (0, 0, 2, 2))] + tie(19, 0, 21, 2))
        self.assertEqual(code, 0, out)
        self.assertAlmostEqual(figures[("cell", "lu_b_max_um")], 19.0, delta=0.05)
        self.assertAlmostEqual(figures[("cell", "lu_b_margin_um")], 1.0, delta=0.05)
        self.assertTrue(out.rstrip().endswith("PASS"))

    def test_tie_at_21_um_fails(self):
        code, figures, out = self.measure([("Activ", (0, 0, 2, 2))] + tie(21, 0, 23, 2))
        self.assertEqual(code, 1, out)
        self.assertAlmostEqual(figures[("cell", "lu_b_max_um")], 21.0, delta=0.05)
        self.assertAlmostEqual(figures[("cell", "lu_b_margin_um")], -1.0, delta=0.05)
        self.assertIn("FAIL lu_b", out)
        self.assertTrue(out.rstrip().endswith("FAIL"))

    def test_diagonal_distance_is_euclidean(self):
        code, figures, out = self.measure([("Activ", (0, 0, 0.2, 0.2))] + tie(12, 15, 14, 17))
        self.assertEqual(code, 0, out)
        self.assertAlmostEqual(figures[("cell", "lu_b_max_um")], 19.21, delta=0.05)

    def test_worst_area_in_both_orders(self):
        for near, far in ((12, 19), (19, 12)):
            with self.subTest(first=near):
                shapes = [("Activ", (0, 0, 2, 2))] + tie(near, 0, near + 2, 2)
                shapes += [("Activ", (0, 100, 2, 102))] + tie(far, 100, far + 2, 102)
                code, figures, out = self.measure(shapes)
                self.assertEqual(code, 0, out)
                self.assertAlmostEqual(figures[("cell", "lu_b_max_um")], 19.0, delta=0.05)

    def test_wells_are_left_out(self):
        shapes = [("Activ", (0, 0, 2, 2))] + tie(19, 0, 21, 2)
        shapes += [("NWell", (-60, -10, -20, 30)), ("Activ", (-58, 0, -56, 2))]
        shapes += [("NWell", (6, -8, 12, -2))] + tie(8, -6, 10, -4)
        code, figures, out = self.measure(shapes)
        self.assertEqual(code, 0, out)
        self.assertAlmostEqual(figures[("cell", "lu_b_max_um")], 19.0, delta=0.05)

    def test_tie_ring_reaches_inward(self):
        ring = [("Activ", (-10, -10, 12, -8)), ("Activ", (-10, 10, 12, 12)),
                ("Activ", (-10, -8, -8, 10)), ("Activ", (10, -8, 12, 10))]
        implant = [("pSD", (-10.2, -10.2, -7.9, 12.2)), ("pSD", (9.9, -10.2, 12.2, 12.2)),
                   ("pSD", (-10.2, -10.2, 12.2, -7.9)), ("pSD", (-10.2, 9.9, 12.2, 12.2))]
        code, figures, out = self.measure([("Activ", (0, 0, 2, 2))] + ring + implant)
        self.assertEqual(code, 0, out)
        self.assertAlmostEqual(figures[("cell", "lu_b_max_um")], 9.0, delta=0.05)

    def test_no_tie_fails(self):
        code, figures, out = self.measure([("Activ", (0, 0, 2, 2))])
        self.assertEqual(code, 1, out)
        self.assertNotIn(("cell", "lu_b_max_um"), figures)
        self.assertIn("no substrate tie", out)

    def test_no_area_and_no_tie_fails(self):
        code, figures, out = self.measure([])
        self.assertEqual(code, 1, out)
        self.assertNotIn(("cell", "lu_b_max_um"), figures)
        self.assertIn("no N+ Activ outside an n-well and no substrate tie", out)

    def test_ties_alone_are_reported(self):
        code, figures, out = self.measure(tie(0, 0, 2, 2) + [("NWell", (5, 0, 15, 10)), ("Activ", (7, 2, 9, 4))])
        self.assertEqual(code, 0, out)
        self.assertNotIn(("cell", "lu_b_max_um"), figures)
        self.assertIn("no N+ Activ outside an n-well", out)


class WideLines(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def measure(self, shapes):
        return run(draw(self.folder.name, "cell", shapes + QUIET_LATCHUP))

    def side_by_side(self, layer, wide, narrow, space, length=5.0):
        """Both orders: the wide line left of the narrow one, then right of it."""
        left = [(layer, (0, 0, wide, length)), (layer, (wide + space, 0, wide + space + narrow, length))]
        right = [(layer, (0, 0, narrow, length)), (layer, (narrow + space, 0, narrow + space + wide, length))]
        return {"wide left": left, "wide right": right}

    def test_metal1_between_narrow_and_wide_rules_fails(self):
        for order, shapes in self.side_by_side("Metal1", 0.5, 0.16, 0.20).items():
            with self.subTest(order=order):
                code, figures, out = self.measure(shapes)
                self.assertEqual(code, 1, out)
                self.assertAlmostEqual(figures[("cell", "m1_e_space_um")], 0.200, delta=0.002)
                self.assertAlmostEqual(figures[("cell", "m1_e_rule_um")], 0.22, delta=1e-6)
                self.assertAlmostEqual(figures[("cell", "m1_e_margin_um")], -0.020, delta=0.002)
                self.assertIn("FAIL m1_e", out)

    def test_metal2_between_narrow_and_wide_rules_fails(self):
        for order, shapes in self.side_by_side("Metal2", 0.6, 0.2, 0.225).items():
            with self.subTest(order=order):
                code, figures, out = self.measure(shapes + QUIET_METAL)
                self.assertEqual(code, 1, out)
                self.assertAlmostEqual(figures[("cell", "m2_e_space_um")], 0.225, delta=0.002)
                self.assertAlmostEqual(figures[("cell", "m2_e_margin_um")], -0.015, delta=0.002)

    def test_metal1_at_wide_rule_passes(self):
        for order, shapes in self.side_by_side("Metal1", 0.5, 0.16, 0.25).items():
            with self.subTest(order=order):
                code, figures, out = self.measure(shapes)
                self.assertEqual(code, 0, out)
                self.assertAlmostEqual(figures[("cell", "m1_e_space_um")], 0.250, delta=0.002)
                self.assertAlmostEqual(figures[("cell", "m1_e_margin_um")], 0.030, delta=0.002)

    def test_narrow_pair_is_not_a_wide_case(self):
        code, figures, out = self.measure([("Metal1", (0, 0, 0.3, 5)), ("Metal1", (0.5, 0, 0.8, 5))])
        self.assertEqual(code, 0, out)
        self.assertNotIn(("cell", "m1_e_space_um"), figures)
        self.assertIn("m1_e: no Metal1 line wider than 0.3 um", out)

    def test_short_run_is_not_a_wide_case(self):
        code, figures, out = self.measure([("Metal1", (0, 0, 0.5, 5)), ("Metal1", (0.7, 2, 0.86, 2.8))])
        self.assertEqual(code, 0, out)
        self.assertNotIn(("cell", "m1_e_space_um"), figures)
        self.assertIn("m1_e: no space under", out)

    def test_closest_neighbour_in_both_orders(self):
        for left, right in ((0.30, 0.25), (0.25, 0.30)):
            with self.subTest(left=left):
                shapes = [("Metal1", (-left - 0.16, 0, -left, 5)), ("Metal1", (0, 0, 0.5, 5)),
                          ("Metal1", (0.5 + right, 0, 0.66 + right, 5))]
                code, figures, out = self.measure(shapes)
                self.assertEqual(code, 0, out)
                self.assertAlmostEqual(figures[("cell", "m1_e_space_um")], 0.250, delta=0.002)

    def test_very_wide_metal1_needs_0_6_um(self):
        code, figures, out = self.measure([("Metal1", (0, 0, 12, 12)), ("Metal1", (12.4, 0, 12.56, 12))])
        self.assertEqual(code, 1, out)
        self.assertAlmostEqual(figures[("cell", "m1_e_space_um")], 0.400, delta=0.002)
        self.assertAlmostEqual(figures[("cell", "m1_f_space_um")], 0.400, delta=0.002)
        self.assertAlmostEqual(figures[("cell", "m1_f_margin_um")], -0.200, delta=0.002)
        self.assertIn("FAIL m1_f", out)
        self.assertNotIn("m1_e,", out)

    def test_top_metal2_needs_5_um(self):
        shapes = [("TopMetal2", (0, 0, 6, 60)), ("TopMetal2", (10, 0, 12, 60))] + QUIET_METAL
        code, figures, out = self.measure(shapes)
        self.assertEqual(code, 1, out)
        self.assertAlmostEqual(figures[("cell", "tm2_br_space_um")], 4.000, delta=0.002)
        self.assertAlmostEqual(figures[("cell", "tm2_br_margin_um")], -1.000, delta=0.002)

    def test_no_metal_fails(self):
        code, figures, out = self.measure([])
        self.assertEqual(code, 1, out)
        self.assertIn("no shape on Metal1", out)


class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_missing_file_fails(self):
        code, figures, out = run(os.path.join(self.folder.name, "absent.gds"))
        self.assertEqual(code, 1, out)
        self.assertEqual(figures, {})
        self.assertIn("no such file", out)
        self.assertTrue(out.rstrip().endswith("FAIL"))

    def test_garbled_file_fails(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "w") as handle:
            handle.write("HEADER 600\nthis is not a stream\n" * 20)
        code, figures, out = run(path)
        self.assertEqual(code, 1, out)
        self.assertEqual(figures, {})
        self.assertIn("unreadable", out)

    def test_truncated_file_fails(self):
        path = draw(self.folder.name, "cell", QUIET_LATCHUP + QUIET_METAL)
        with open(path, "rb") as handle:
            data = handle.read()
        with open(path, "wb") as handle:
            handle.write(data[:len(data) // 2])
        code, figures, out = run(path)
        self.assertEqual(code, 1, out)
        self.assertEqual(figures, {})

    def test_one_bad_file_fails_the_run(self):
        good = draw(self.folder.name, "good", QUIET_LATCHUP + QUIET_METAL)
        for paths in ((good, os.path.join(self.folder.name, "absent.gds")),
                      (os.path.join(self.folder.name, "absent.gds"), good)):
            with self.subTest(first=os.path.basename(paths[0])):
                code, figures, out = run(*paths)
                self.assertEqual(code, 1, out)
                self.assertIn("good: PASS", out)
                self.assertAlmostEqual(figures[("good", "lu_b_max_um")], 5.0, delta=0.05)

    def test_no_file_fails(self):
        code, figures, out = run()
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


class KitTables(unittest.TestCase):
    def test_layers_match_the_kit_layer_table(self):
        tree = ElementTree.parse(os.path.join(KIT, "sg13g2.lyp"))
        sources = {entry.findtext("name"): entry.findtext("source") for entry in tree.iter("properties")}
        for name, (number, datatype) in rule_margins.LAYERS.items():
            with self.subTest(layer=name):
                self.assertEqual(sources.get(name), f"{number}/{datatype}")

    def test_rules_match_the_kit_deck(self):
        with open(os.path.join(KIT, "drc", "rule_decks", "sg13g2_tech_default.json")) as handle:
            text = handle.read()
        values = {key: float(value) for key, value in re.findall(r'"(\w+)":\s*(-?[\d.]+)', text)}
        self.assertEqual(values["LU_b"], rule_margins.LU_B_UM)
        for key, prefix, layer, width, run_length, space in rule_margins.WIDE_RULES:
            with self.subTest(rule=key):
                self.assertEqual(values[prefix], space)
                self.assertEqual(values[prefix + "_w"], width)
                self.assertEqual(values[prefix + "_cr"], run_length)


if __name__ == "__main__":
    unittest.main()
