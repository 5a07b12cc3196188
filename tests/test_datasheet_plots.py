import math
import os
import shutil
import struct
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import datasheet_plots as dp  # noqa: E402

SCRIPT = os.path.join(ROOT, "doc", "datasheet_plots.py")
CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
CORNERS = ["tt", "slow_cold", "fast_hot"]


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    if head[:8] != b"\x89PNG\r\n\x1a\n":
        raise AssertionError(f"{path} is not a PNG")
    return struct.unpack(">II", head[16:24])


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, timeout=120)


class Readers(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_values_known_answer(self):
        path = write(self.folder, "values.csv",
                     "row,where,value,unit,netlist\nthd,tt,-84.5919,dBc,schematic\nthd,fast_hot,-83.3,dBc,schematic\n")
        values = dp.read_values(path)
        self.assertEqual(values[("thd", "tt")], (-84.5919, "dBc"))
        self.assertEqual(values[("thd", "fast_hot")], (-83.3, "dBc"))
        self.assertEqual(dp.value_of(values, path, "thd", "tt")[0], -84.5919)

    def test_values_missing_row_names_the_file(self):
        path = write(self.folder, "values.csv", "row,where,value,unit,netlist\nthd,tt,-84.6,dBc,schematic\n")
        with self.assertRaisesRegex(dp.DatasheetError, "values.csv has no row thd at slow_cold"):
            dp.value_of(dp.read_values(path), path, "thd", "slow_cold")

    def test_values_garbled_fail(self):
        cases = {
            "no header": "thd,tt,-84.6,dBc,schematic\n",
            "not a number": "row,where,value,unit,netlist\nthd,tt,low,dBc,schematic\n",
            "not finite": "row,where,value,unit,netlist\nthd,tt,nan,dBc,schematic\n",
            "short line": "row,where,value,unit,netlist\nthd,tt,-84.6\n",
            "twice": "row,where,value,unit,netlist\nthd,tt,-84.6,dBc,schematic\nthd,tt,-80,dBc,schematic\n",
            "empty": "",
        }
        for what, text in cases.items():
            with self.subTest(what):
                path = write(self.folder, "values.csv", text)
                with self.assertRaisesRegex(dp.DatasheetError, "values.csv"):
                    dp.read_values(path)

    def test_values_missing_file(self):
        with self.assertRaisesRegex(dp.DatasheetError, "absent.csv"):
            dp.read_values(os.path.join(self.folder, "absent.csv"))

    def test_response_known_answer(self):
        path = write(self.folder, "model_response.txt", "# frequency_hz gain_db\n10 12.04\n1e6 -2.5\n1e7 -20\n")
        frequency, gain_db = dp.read_response(path)
        np.testing.assert_array_equal(frequency, [10, 1e6, 1e7])
        np.testing.assert_array_equal(gain_db, [12.04, -2.5, -20])

    def test_response_garbled_fail(self):
        cases = {
            "no header": "10 12\n1e6 -2\n",
            "three fields": "# f g\n10 12 0\n1e6 -2 0\n",
            "word": "# f g\n10 twelve\n1e6 -2\n",
            "one row": "# f g\n10 12\n",
            "falling frequency": "# f g\n1e6 12\n10 -2\n",
            "not finite": "# f g\n10 inf\n1e6 -2\n",
            "empty": "",
        }
        for what, text in cases.items():
            with self.subTest(what):
                path = write(self.folder, "model_response.txt", text)
                with self.assertRaisesRegex(dp.DatasheetError, "model_response.txt"):
                    dp.read_response(path)

    def test_response_missing_file(self):
        with self.assertRaisesRegex(dp.DatasheetError, "transistor_response.txt"):
            dp.read_response(os.path.join(self.folder, "transistor_response.txt"))

    def test_netlist_source(self):
        netlists = os.path.join(self.folder, "netlists")
        os.makedirs(netlists)
        with self.assertRaisesRegex(dp.DatasheetError, "netlists"):
            dp.netlist_source(self.folder)
        write(netlists, "laota_pair.spice", "")
        with self.assertRaisesRegex(dp.DatasheetError, "netlists"):
            dp.netlist_source(self.folder)
        write(netlists, "laota_ea.spice", "")
        self.assertEqual(dp.netlist_source(self.folder), "extracted core")
        write(netlists, "laota_ea.schematic.spice", "")
        with self.assertRaisesRegex(dp.DatasheetError, "netlists"):
            dp.netlist_source(self.folder)
        os.remove(os.path.join(netlists, "laota_pair.spice"))
        os.remove(os.path.join(netlists, "laota_ea.spice"))
        write(netlists, "laota_pair.schematic.spice", "")
        self.assertEqual(dp.netlist_source(self.folder), "schematic")


class Measurements(unittest.TestCase):
    def test_bandwidth_of_a_first_order_response(self):
        frequency = np.logspace(1, 8, 141)
        for corner in (300e3, 650e3):
            gain_db = 20 * np.log10(4 / np.abs(1 + 1j * frequency / corner))
            low, bandwidth = dp.response_db(frequency, gain_db)
            self.assertAlmostEqual(low, 20 * math.log10(4), places=4)
            self.assertAlmostEqual(bandwidth / corner, 1, delta=0.01)

    def test_response_that_never_falls_fails(self):
        frequency = np.logspace(1, 8, 20)
        with self.assertRaises(dp.MEASURE_ERRORS):
            dp.response_db(frequency, np.full(20, 12.0))

    def test_spectrum_lines(self):
        time = 1e-3 + np.arange(4097) * 2e-3 / 4096
        phase = 2 * math.pi * 1e3 * time
        output = 0.4 * np.sin(phase) + 0.004 * np.sin(2 * phase + 0.3) + 0.0004 * np.cos(3 * phase)
        frequency, level = dp.spectrum_dbc(time, output)
        self.assertAlmostEqual(frequency[1] - frequency[0], 500.0)
        lines = dict(zip(frequency, level))
        self.assertAlmostEqual(lines[1000.0], 0.0, places=6)
        self.assertAlmostEqual(lines[2000.0], -40.0, delta=0.05)
        self.assertAlmostEqual(lines[3000.0], -60.0, delta=0.05)
        self.assertLess(lines[1500.0], -100)

    def test_spectrum_uses_only_the_last_periods(self):
        # A loud start before the last two periods must not reach the lines.
        time = np.arange(6001) * 3e-3 / 6000
        phase = 2 * math.pi * 1e3 * time
        output = 0.4 * np.sin(phase) + np.where(time < 0.9e-3, 0.2 * np.sin(3 * phase), 0.004 * np.sin(3 * phase))
        frequency, level = dp.spectrum_dbc(time, output)
        self.assertAlmostEqual(dict(zip(frequency, level))[3000.0], -40.0, delta=0.05)

    def test_spectrum_too_short_fails(self):
        time = np.linspace(0, 1.5e-3, 300)
        with self.assertRaises(dp.MEASURE_ERRORS):
            dp.spectrum_dbc(time, np.sin(2 * math.pi * 1e3 * time))

    def test_settling_of_an_exponential(self):
        time = np.linspace(0, 40e-6, 8001)
        enable = np.where(time > 5e-6, 1.2, 0.0)
        for tau in (1e-6, 0.5e-6):
            pair = 8e-6 * (1 - np.exp(-np.clip(time - 5e-6, 0, None) / tau))
            edge, final, settle = dp.startup_settling(time, pair, enable, np.full_like(time, 1.2))
            self.assertAlmostEqual(edge, 5e-6, delta=1e-8)
            self.assertAlmostEqual(final, 8e-6, delta=1e-9)
            self.assertAlmostEqual(settle, tau * math.log(10), delta=0.01 * tau)

    def test_settling_without_an_enable_edge_fails(self):
        time = np.linspace(0, 40e-6, 401)
        with self.assertRaises(dp.MEASURE_ERRORS):
            dp.startup_settling(time, np.full_like(time, 8e-6), np.zeros_like(time), np.full_like(time, 1.2))


class WholeRun(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def copy_case(self):
        case = os.path.join(self.folder, "run")
        shutil.copytree(CASE, case)
        return case

    def test_case_folder_figures(self):
        values = dp.read_values(os.path.join(CASE, "spec", "values.csv"))
        path = os.path.join(CASE, "spec", "values.csv")
        response = dp.load_response(CASE, CORNERS)
        for corner, expected in zip(CORNERS, (400e3, 300e3, 500e3)):
            self.assertAlmostEqual(response[corner][3] / expected, 1, delta=0.02)
            self.assertAlmostEqual(response[corner][2], 20 * math.log10(4), places=3)
        cm = dp.load_cm(CASE, CORNERS)
        self.assertAlmostEqual(cm["tt"][0][0], 0.46, places=6)
        self.assertAlmostEqual(cm["tt"][1][4], 4e-6, delta=1e-12)
        self.assertAlmostEqual(cm["slow_cold"][1][0], 4.8e-6, delta=1e-12)
        startup = dp.load_startup(CASE, CORNERS)
        for corner, tau in zip(CORNERS, (1.0e-6, 0.8e-6, 0.5e-6)):
            self.assertAlmostEqual(startup[corner][3], tau * math.log(10), delta=0.02 * tau)
        frequency, level, thd, unit = dp.load_spectrum(CASE, values, path)
        self.assertEqual((thd, unit), (-40.0, "dBc"))
        self.assertAlmostEqual(dict(zip(frequency, level))[3000.0], -40.0, delta=0.1)
        model = dp.load_model(CASE, CORNERS, values, path)
        self.assertEqual([model[corner][2] for corner in CORNERS], [2.5, 4.0, 1.5])
        self.assertAlmostEqual(model["slow_cold"][1][2] / model["slow_cold"][0][2], 1.04, delta=0.005)

    def test_all_five_pictures_and_a_stable_rerun(self):
        out = os.path.join(self.folder, "out")
        result = run(CASE, "--out", out)
        self.assertEqual(result.returncode, 0, result.stderr)
        names = sorted(os.listdir(out))
        self.assertEqual(names, sorted(f"datasheet_{name}.png" for name in dp.PLOTS))
        first = {}
        for name in names:
            path = os.path.join(out, name)
            self.assertEqual(png_size(path), (800, 500))
            with open(path, "rb") as handle:
                first[name] = handle.read()
            self.assertNotIn(b"tIME", first[name])
            self.assertNotIn(b"Matplotlib version", first[name])

        result = run(CASE, "--out", out)
        self.assertEqual(result.returncode, 0, result.stderr)
        for name in names:
            with open(os.path.join(out, name), "rb") as handle:
                self.assertEqual(handle.read(), first[name], name)

    def test_missing_file_fails_and_draws_nothing(self):
        named = {"spec/ac/slow_cold/ac.dat": "spec/ac/slow_cold/ac.dat",
                 "spec/cm/fast_hot/cm_sweep.dat": "spec/cm/fast_hot/cm_sweep.dat",
                 "spec/startup/tt/startup_tran.dat": "spec/startup/tt/startup_tran.dat",
                 "spec/sine/tt/sine.dat": "spec/sine/tt/sine.dat",
                 "spec/model/fast_hot/model_response.txt": "spec/model/fast_hot/model_response.txt",
                 "spec/values.csv": "spec/values.csv",
                 "netlists/laota_ea.spice": "netlists"}
        for name, mention in named.items():
            with self.subTest(name):
                case = self.copy_case()
                os.remove(os.path.join(case, name))
                out = os.path.join(self.folder, "out")
                result = run(case, "--out", out)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn(mention, result.stderr)
                self.assertFalse(os.path.exists(out) and os.listdir(out))
                shutil.rmtree(case)

    def test_garbled_file_fails(self):
        garbles = {
            "spec/ac/tt/ac.dat": lambda text: text.replace("e+01", "e+0x", 1),
            "spec/cm/slow_cold/cm_sweep.dat": lambda text: text.replace("in_cm", "in_dm"),
            "spec/startup/fast_hot/startup_tran.dat": lambda text: "\n".join(text.splitlines()[:-3]) + "\n 1.0\n",
            "spec/sine/tt/sine.dat": lambda text: text.splitlines()[0] + "\n",
            "spec/model/tt/transistor_response.txt": lambda text: text.replace("# ", "", 1),
            "spec/values.csv": lambda text: text.replace("thd,tt,-40", "thd,tt,forty"),
        }
        for name, garble in garbles.items():
            with self.subTest(name):
                case = self.copy_case()
                path = os.path.join(case, name)
                with open(path) as handle:
                    text = handle.read()
                write(os.path.dirname(path), os.path.basename(path), garble(text))
                result = run(case, "--out", os.path.join(self.folder, "out"))
                self.assertNotEqual(result.returncode, 0)
                self.assertIn(name, result.stderr)
                shutil.rmtree(case)

    def test_plots_can_be_chosen(self):
        case = self.copy_case()
        shutil.rmtree(os.path.join(case, "spec", "model"))
        out = os.path.join(self.folder, "out")
        result = run(case, "--out", out, "--plots", "response", "spectrum")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(sorted(os.listdir(out)), ["datasheet_response.png", "datasheet_spectrum.png"])
        self.assertNotEqual(run(case, "--out", out).returncode, 0)


if __name__ == "__main__":
    unittest.main()
