import os
import shutil
import struct
import subprocess
import sys
import tempfile
import unittest

from test_loop_measure import ROOT, run_post

sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop_measure as lm  # noqa: E402
import tail_compare as tc  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "tail")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Deviation(unittest.TestCase):
    def test_worst_device_in_both_orders(self):
        self.assertAlmostEqual(tc.deviation_pct(4.2, 3.7), 7.5)
        self.assertAlmostEqual(tc.deviation_pct(3.7, 4.2), 7.5)
        self.assertEqual(tc.worst(4.2, 3.7), 3.7)
        self.assertEqual(tc.worst(3.7, 4.2), 3.7)
        self.assertEqual(tc.worst(4.5, 3.4), 3.4)
        self.assertEqual(tc.worst(3.3, 4.8), 4.8)

    def test_known_answer(self):
        self.assertAlmostEqual(tc.deviation_pct(2.0, 2.0), 50.0)
        self.assertAlmostEqual(tc.deviation_pct(8.0), 100.0)
        self.assertEqual(tc.deviation_pct(4.0, 4.0), 0.0)

    def test_reversed_or_missing_current_fails(self):
        for currents in ((-4.0, 4.0), (4.0, 0.0), (float("nan"), 4.0), ()):
            with self.assertRaises(lm.MeasureError):
                tc.deviation_pct(*currents)


class PostTailed(unittest.TestCase):
    def test_known_answer(self):
        code, figures = run_post("post_tailed.py", {"tailed.dat": case("tailed.dat")})
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["i_dev_pct"], 7.5, places=4)
        self.assertAlmostEqual(figures["tail_vsd_v"], 0.0624, places=6)
        self.assertAlmostEqual(figures["pair_vsg_v"], 0.5376, places=6)

    def test_devices_swapped(self):
        code, figures = run_post("post_tailed.py", {"tailed.dat": case("tailed_swapped.dat")})
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["i_dev_pct"], 7.5, places=4)

    def test_bad_inputs_fail(self):
        for name in ("tailed_negative.dat", "tailed_two_rows.dat", "tailed_no_b.dat"):
            with self.subTest(name=name):
                code, figures = run_post("post_tailed.py", {"tailed.dat": case(name)})
                self.assertNotEqual(code, 0)
                self.assertNotIn("i_dev_pct", figures)

    def test_missing_file_fails(self):
        code, figures = run_post("post_tailed.py", {})
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


class PostPairCurrent(unittest.TestCase):
    def test_known_answer(self):
        code, figures = run_post("post_paircurrent.py", {"paircurrent.dat": case("paircurrent.dat")})
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["i_dev_pct"], 7.5, places=4)
        self.assertAlmostEqual(figures["i_pair_ua"], 8.04, places=4)
        self.assertAlmostEqual(figures["well_v"], -0.0015, places=6)
        self.assertAlmostEqual(figures["gate_cm_pct"], 50.05, places=4)

    def test_devices_swapped(self):
        code, figures = run_post("post_paircurrent.py", {"paircurrent.dat": case("paircurrent_swapped.dat")})
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["i_dev_pct"], 7.5, places=4)

    def test_devices_that_miss_the_total_fail(self):
        code, figures = run_post("post_paircurrent.py", {"paircurrent.dat": case("paircurrent_sum.dat")})
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_garbled_file_fails(self):
        code, figures = run_post("post_paircurrent.py", {"paircurrent.dat": case("paircurrent_garbled.dat")})
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_file_fails(self):
        code, figures = run_post("post_paircurrent.py", {})
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


class Values(unittest.TestCase):
    def test_known_values(self):
        currents = tc.read_values(os.path.join(CASES, "values.csv"))
        self.assertEqual(sorted(currents), ["laota", "tailed"])
        self.assertEqual(sorted(currents["laota"]), ["slow_cold", "tt"])
        self.assertEqual(sorted(currents["tailed"]["tt"]), [1.0, 1.2, 1.5])
        self.assertEqual(currents["tailed"]["tt"][1.5], {"a": 3.3, "b": 4.8})
        self.assertEqual(currents["laota"]["tt"][1.5], {"a": 4.5, "b": 3.4})
        self.assertEqual(currents["laota"]["slow_cold"][1.0], {"a": 1.9, "b": 1.9})

    def test_table(self):
        text = tc.table(tc.read_values(os.path.join(CASES, "values.csv")))
        lines = text.splitlines()
        self.assertEqual(len(lines), 6)
        self.assertEqual(lines[1].split(), ["tt", "1.00", "1.280", "1.280", "2.500", "2.500"])
        self.assertEqual(lines[3].split(), ["tt", "1.50", "3.300", "4.800", "4.500", "3.400"])
        self.assertEqual(lines[5].split()[0:2], ["slow_cold", "1.50"])

    def test_bad_files_fail(self):
        for name in ("values_missing_b.csv", "values_one_design.csv", "values_garbled.csv",
                     "values_sample.csv", "values_twice.csv", "values_header.csv", "values_unit.csv",
                     "values_no_tt.csv", "values_absent.csv"):
            with self.subTest(name=name):
                with self.assertRaises(lm.MeasureError):
                    tc.read_values(os.path.join(CASES, name))


class Command(unittest.TestCase):
    def run_command(self, values):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        if values:
            os.makedirs(os.path.join(folder.name, "spec"))
            shutil.copy(os.path.join(CASES, values), os.path.join(folder.name, "spec", "values.csv"))
        png = os.path.join(folder.name, "tail_compare.png")
        result = subprocess.run([sys.executable, os.path.join("benches", "tail_compare.py"), folder.name,
                                 "--out", png], cwd=ROOT, capture_output=True, text=True)
        return result, png

    def test_picture(self):
        result, png = self.run_command("values.csv")
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(png, "rb") as handle:
            head = handle.read(24)
        self.assertEqual(head[:8], b"\x89PNG\r\n\x1a\n")
        self.assertEqual(struct.unpack(">II", head[16:24]), (800, 500))

    def test_empty_folder_fails(self):
        result, png = self.run_command(None)
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(os.path.exists(png))

    def test_garbled_values_fail(self):
        result, png = self.run_command("values_garbled.csv")
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(os.path.exists(png))


if __name__ == "__main__":
    unittest.main()
