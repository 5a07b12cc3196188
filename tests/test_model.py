import math
import os
import shutil
import subprocess
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
MODEL = os.path.join(ROOT, "model", "laota.sv")
FIGURES = ["gain", "bw_khz", "peaking_db", "vos_mv", "ocm_v", "i_dev_pct", "well_lo_v",
           "well_hi_v", "settle_us", "pd_out_v"]

# Two runs at a time keep the whole file near 40 s on two cores
WORKERS = 2


class Run:
    def __init__(self, returncode, output, response=None):
        self.returncode = returncode
        self.lines = output.splitlines()
        self.output = output
        self.response = response

    def figures(self):
        figures = {}
        for line in self.lines:
            if " = " in line:
                name, value = line.split(" = ", 1)
                if name in figures:
                    raise ValueError(f"{name} printed twice")
                figures[name] = float(value)
        return figures

    def checks(self, verdict):
        return [line for line in self.lines if line.startswith(verdict + " ")]


def run_bench(bench, params, folder, plusargs=()):
    binary = os.path.join(folder, "tb.vvp")
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", params, "-I", os.path.join(ROOT, "model"), "-o", binary, MODEL,
         os.path.join(ROOT, "model", bench)],
        capture_output=True, text=True, timeout=60)
    if compiled.returncode != 0:
        return Run(compiled.returncode, compiled.stdout + compiled.stderr)
    ran = subprocess.run(["vvp", "-n", binary, *plusargs], capture_output=True, text=True,
                         timeout=120, cwd=folder)
    response = os.path.join(folder, "response.txt")
    if os.path.exists(response):
        with open(response) as file:
            response = file.read()
    else:
        response = None
    return Run(ran.returncode, ran.stdout + ran.stderr, response)


# name: bench, parameter folder, plusargs
JOBS = {
    "typical": ("laota_tb.sv", "typical", ["+check", "+response=response.txt"]),
    "typical_figures": ("laota_tb.sv", "typical", []),
    "known_answer": ("laota_tb.sv", "known_answer", ["+check"]),
    "known_answer_gbw4": ("laota_tb.sv", "known_answer_gbw4", ["+check"]),
    "offset_positive": ("laota_tb.sv", "offset_positive", ["+check"]),
    "offset_negative": ("laota_tb.sv", "offset_negative", ["+check"]),
    "low_bandwidth": ("laota_tb.sv", "low_bandwidth", ["+check"]),
    "current_worst_low": ("laota_tb.sv", "current_worst_low", ["+check"]),
    "current_worst_high": ("laota_tb.sv", "current_worst_high", ["+check"]),
    "nan_output": ("laota_tb.sv", "nan_output", ["+check"]),
    "garbled": ("laota_tb.sv", "garbled", ["+check"]),
    "incomplete": ("laota_tb.sv", "incomplete", ["+check"]),
    "missing": ("laota_tb.sv", None, ["+check"]),
    "thd": ("laota_thd_tb.sv", "typical", ["+amplitudes=2", "+table=thd.txt"]),
    "cm": ("laota_cm_tb.sv", "typical", ["+table=cm.txt"]),
}


class ModelBenchTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not installed")
        cls.temp = tempfile.TemporaryDirectory()

        def job(name):
            bench, case, plusargs = JOBS[name]
            folder = os.path.join(cls.temp.name, name)
            os.makedirs(folder)
            params = os.path.join(CASES, case) if case else os.path.join(folder, "no_params")
            return name, run_bench(bench, params, folder, plusargs)

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            cls.runs = dict(pool.map(job, JOBS))

    @classmethod
    def tearDownClass(cls):
        cls.temp.cleanup()

    def table(self, name, file):
        path = os.path.join(self.temp.name, name, file)
        with open(path) as handle:
            rows = [line.split() for line in handle if not line.startswith("#")]
        return rows

    def passing(self, name):
        run = self.runs[name]
        self.assertEqual(run.returncode, 0, run.output)
        self.assertEqual(run.lines[-1], "MODEL TEST PASS")
        self.assertEqual(run.checks("FAIL"), [])
        return run.figures()

    def failing(self, name, check):
        run = self.runs[name]
        self.assertNotEqual(run.returncode, 0, run.output)
        self.assertIn("MODEL TEST FAIL", run.lines)
        self.assertNotIn("MODEL TEST PASS", run.lines)
        failed = [line for line in run.checks("FAIL") if line.split()[1] == check]
        self.assertEqual(len(failed), 1, run.output)
        return run.figures(), failed[0]

    # TYPICAL SET

    def test_typical_passes_every_check(self):
        figures = self.passing("typical")
        self.assertEqual(sorted(figures), sorted(FIGURES))
        self.assertGreaterEqual(len(self.runs["typical"].checks("PASS")), 12)

    def test_typical_figures(self):
        figures = self.passing("typical")
        # -rf/(rin + rs) with a loop gain of a0 times 0.2
        self.assertAlmostEqual(figures["gain"], -4.0 * 200 / 201, delta=0.004)
        self.assertAlmostEqual(figures["ocm_v"], 0.6041, delta=0.0005)
        self.assertAlmostEqual(figures["vos_mv"], 0.0, delta=1e-3)
        self.assertAlmostEqual(figures["i_dev_pct"], 0.0, delta=0.01)
        # the well needs -6 V/V times a gate common mode of -29.2 and +30.8 mV
        self.assertAlmostEqual(figures["well_lo_v"], -0.1849, delta=0.001)
        self.assertAlmostEqual(figures["well_hi_v"], 0.1751, delta=0.001)
        self.assertAlmostEqual(figures["settle_us"], 1.7, delta=0.02)
        self.assertAlmostEqual(figures["pd_out_v"], 0.6, delta=1e-6)
        self.assertLess(figures["peaking_db"], 0.1)

    def test_without_check_only_figures(self):
        run = self.runs["typical_figures"]
        self.assertEqual(run.returncode, 0, run.output)
        self.assertEqual(run.lines, [f"{name} = {value:g}" for name, value in
                                     zip(FIGURES, (run.figures()[name] for name in FIGURES))])
        self.assertEqual(run.figures(), self.runs["typical"].figures())

    def test_check_lines_carry_no_figure(self):
        run = self.runs["typical"]
        stray = [line for line in run.lines
                 if " = " in line and line.split(" = ")[0] not in FIGURES]
        self.assertEqual(stray, [])

    def test_response_file(self):
        figures = self.passing("typical")
        text = self.runs["typical"].response
        self.assertIsNotNone(text)
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("#"))
        points = [tuple(float(value) for value in line.split()) for line in lines[1:]]
        self.assertTrue(all(len(point) == 2 for point in points))
        self.assertTrue(20 <= len(points) <= 40, len(points))
        frequency = [point[0] for point in points]
        level = [point[1] for point in points]
        self.assertEqual(frequency[0], 10e3)
        self.assertTrue(all(b > a for a, b in zip(frequency, frequency[1:])))
        self.assertGreaterEqual(frequency[-1], 4e3 * figures["bw_khz"])
        self.assertLess(frequency[-1], 6e3 * figures["bw_khz"])
        self.assertAlmostEqual(level[0], 20 * math.log10(4.0 * 200 / 201), delta=0.02)
        self.assertLess(level[-1], level[0] - 10.0)

    # KNOWN ANSWERS

    def test_known_answer(self):
        figures = self.passing("known_answer")
        # beta = 40 / 200, so beta times 2 MHz
        self.assertAlmostEqual(figures["bw_khz"], 400.0, delta=8.0)
        self.assertAlmostEqual(figures["gain"], -4.0, delta=0.02)

    def test_twice_the_gbw_gives_twice_the_bandwidth(self):
        single = self.passing("known_answer")["bw_khz"]
        double = self.passing("known_answer_gbw4")["bw_khz"]
        self.assertAlmostEqual(double / single, 2.0, delta=0.04)

    def test_offset_sign_positive(self):
        figures = self.passing("offset_positive")
        self.assertAlmostEqual(figures["vos_mv"], 2.0, delta=0.1)

    def test_offset_sign_negative(self):
        figures = self.passing("offset_negative")
        self.assertAlmostEqual(figures["vos_mv"], -2.0, delta=0.1)

    def test_worst_current_at_the_low_end(self):
        # 1.5 per V times the well's 0.175 V need against its 0.10 V upper clamp
        figures, _ = self.failing("current_worst_low", "cm_current")
        self.assertAlmostEqual(figures["i_dev_pct"], 11.27, delta=0.1)
        self.assertAlmostEqual(figures["well_hi_v"], 0.10, delta=1e-6)
        self.assertAlmostEqual(figures["well_lo_v"], -0.12, delta=1e-6)

    def test_worst_current_at_the_high_end(self):
        # 1.5 per V times the well's -0.185 V need against its -0.10 V lower clamp
        figures, _ = self.failing("current_worst_high", "cm_current")
        self.assertAlmostEqual(figures["i_dev_pct"], -12.73, delta=0.1)

    # FAILURES

    def test_low_bandwidth_fails(self):
        figures, line = self.failing("low_bandwidth", "bandwidth")
        self.assertTrue(line.startswith("FAIL bandwidth "), line)
        self.assertIn("limit at least 200 kHz", line)
        self.assertAlmostEqual(figures["bw_khz"], 102.2, delta=2.0)
        self.assertEqual(len(self.runs["low_bandwidth"].checks("FAIL")), 1)

    def test_nan_output_fails(self):
        figures, line = self.failing("nan_output", "unknowns")
        count = int(line.split()[2])
        self.assertGreater(count, 0)
        self.assertTrue(math.isnan(figures["gain"]))

    def test_garbled_params_fail(self):
        run = self.runs["garbled"]
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("MODEL TEST PASS", run.lines)

    def test_incomplete_params_fail(self):
        run = self.runs["incomplete"]
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("vdd33_v", run.output)

    def test_missing_params_fail(self):
        run = self.runs["missing"]
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("laota_params.svh", run.output)

    # RECORD BENCHES

    def test_thd_small_amplitudes(self):
        run = self.runs["thd"]
        self.assertEqual(run.returncode, 0, run.output)
        rows = [[float(value) for value in row] for row in self.table("thd", "thd.txt")]
        self.assertEqual([row[0] for row in rows], [0.1, 0.2])
        for row in rows:
            self.assertAlmostEqual(row[1], row[0], delta=0.002 * row[0])
        # a third-order product grows 12 dB for twice the amplitude
        self.assertAlmostEqual(rows[1][2] - rows[0][2], 12.0, delta=1.0)
        self.assertLess(rows[1][2], -60.0)

    def test_cm_sweep(self):
        run = self.runs["cm"]
        self.assertEqual(run.returncode, 0, run.output)
        rows = self.table("cm", "cm.txt")
        self.assertEqual(len(rows), 41)
        self.assertTrue(all(row[-1] == "yes" for row in rows))
        values = [[float(value) for value in row[:-1]] for row in rows]
        middle = [row for row in values if 0.45 <= row[0] <= 0.525]
        self.assertEqual(len(middle), 4)
        for row in middle:
            self.assertAlmostEqual(row[2], 4.0, delta=1e-3)
            self.assertAlmostEqual(row[6], -3.98, delta=0.005)
        self.assertAlmostEqual(values[0][4], 0.40, delta=1e-6)
        self.assertGreater(values[0][2], 4.0)
        self.assertAlmostEqual(values[-1][4], -0.27, delta=1e-6)
        self.assertEqual(values[-1][2], 0.0)
        self.assertEqual(values[-1][6], 0.0)


if __name__ == "__main__":
    unittest.main()
