import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from test_loop_measure import ROOT, run_post

sys.path.insert(0, os.path.join(ROOT, "benches"))

import wellspan_report as wr  # noqa: E402

POINTS = (0.47, 0.50, 0.53)
WELL = np.round(np.arange(-0.8, 1.6001, 0.01), 4)


def current(well, need, slope=0.12):
    """A device current that falls through 4 uA where the well is at need."""
    return 4e-6 * np.exp(-(well - need) / slope)


def wellspan_file(needs, rail=1.2, temp=27.0):
    """needs[tag] = wells at the three gate common modes; None where 4 uA is never reached."""
    blocks = {"gate_cm": [], "well_rel": [], "rail": [], "temp_c": []}
    meters = {tag: [] for tag in needs}
    for index, at in enumerate(POINTS):
        blocks["gate_cm"].append(np.full(len(WELL), at * rail))
        blocks["well_rel"].append(WELL)
        blocks["rail"].append(np.full(len(WELL), rail))
        blocks["temp_c"].append(np.full(len(WELL), temp))
        for tag, wells in needs.items():
            meters[tag].append(np.full(len(WELL), 1e-6) if wells[index] is None else current(WELL, wells[index]))
    columns = {name: np.concatenate(parts) for name, parts in blocks.items()}
    columns.update({f"i(v{tag})": np.concatenate(parts) for tag, parts in meters.items()})
    return {"wellspan.dat": columns}


class PostWellspan(unittest.TestCase):
    def test_known_wells(self):
        code, figures = run_post("post_wellspan.py", wellspan_file(
            {"l280_w0448_n4": (0.366, 0.131, -0.036), "l050_w0020_n1": (-0.7, -0.75, 1.3)}, rail=1.26, temp=70.0))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["need_l280_w0448_n4_047_v"], 0.366, delta=2e-3)
        self.assertAlmostEqual(figures["need_l280_w0448_n4_053_v"], -0.036, delta=2e-3)
        self.assertAlmostEqual(figures["need_l050_w0020_n1_053_v"], 1.3, delta=2e-3)
        self.assertAlmostEqual(figures["rail_v"], 1.26)
        self.assertAlmostEqual(figures["temp_c"], 70.0)
        self.assertEqual(figures["unreached"], 0)

    def test_unreached_point_has_no_figure(self):
        code, figures = run_post("post_wellspan.py", wellspan_file({"l280_w0448_n4": (0.4, None, 0.0)}))
        self.assertEqual(code, 0)
        self.assertNotIn("need_l280_w0448_n4_050_v", figures)
        self.assertEqual(figures["unreached"], 1)

    def test_missing_file_fails(self):
        code, figures = run_post("post_wellspan.py", {})
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_two_sweeps_fail(self):
        files = wellspan_file({"l280_w0448_n4": (0.4, 0.1, 0.0)})
        columns = files["wellspan.dat"]
        for name in columns:
            columns[name] = columns[name][: 2 * len(WELL)]
        code, figures = run_post("post_wellspan.py", files)
        self.assertNotEqual(code, 0)
        self.assertNotIn("need_l280_w0448_n4_047_v", figures)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "wellspan.dat"), "w") as handle:
                handle.write(" v-sweep gate_cm well_rel rail temp_c i(vl280_w0448_n4)\n 1 2 x 4 5 6\n 1 2 3 4 5 6\n")
            result = subprocess.run([sys.executable, os.path.join("benches", "post_wellspan.py")], cwd=ROOT,
                                    env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


PROCESS_SHIFT = {"tt": 0.0, "ss": -0.12, "ff": 0.47, "sf": 0.1, "fs": -0.1}


def need(process, vdd, temp, point, shift=0.0, common=1.0):
    """A need with known parts: 0.40 V over the common mode, 0.33 V over VDD, 0.06 V over temperature."""
    return (0.13 + PROCESS_SHIFT[process] + shift - common * (int(point) - 50) / 3 * 0.20
            + (vdd - 1.2) / 0.06 * 0.165 + (temp - 27) / 70 * 0.06)


def write_runs(top, sizes, skip=(), garble=None):
    for process in wr.PROCESSES:
        for vdd in wr.SUPPLIES:
            for temp in wr.TEMPERATURES:
                if (process, vdd, temp) in skip:
                    continue
                folder = os.path.join(top, process, "spec", "wellspan", f"{process}_temp_{temp}_vdd_{vdd}")
                os.makedirs(folder)
                lines = [f"rail_v = {vdd}", f"temp_c = {temp}", "unreached = 0"]
                for size, (shift, common) in sizes.items():
                    lines += [f"need_{size}_{point}_v = {need(process, vdd, temp, point, shift, common):.6f}"
                              for point in wr.POINTS]
                if garble == (process, vdd, temp):
                    lines.append("need_l280_w0448_n4_050_v = nan")
                with open(os.path.join(folder, "post.log"), "w") as handle:
                    handle.write("\n".join(lines) + "\n")


class Report(unittest.TestCase):
    def build(self, **options):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        write_runs(self.folder.name, **options)
        return self.folder.name

    def test_causes_of_the_drawn_size(self):
        needs = wr.read_runs(self.build(sizes={wr.DRAWN: (0.0, 1.0)}))
        spans = {cause: high - low for cause, (low, high) in wr.causes(needs, wr.DRAWN)}
        self.assertAlmostEqual(spans["gate common mode 0.47 to 0.53 VDD"], 0.40, places=5)
        self.assertAlmostEqual(spans["VDD 1.14 to 1.26 V"], 0.33, places=5)
        self.assertAlmostEqual(spans["temperature 0 to 70 C"], 0.06, places=5)
        self.assertAlmostEqual(spans["process (tt ss ff sf fs)"], 0.59, places=5)
        self.assertAlmostEqual(spans["all together"], 0.40 + 0.33 + 0.06 + 0.59, places=5)

    def test_extremes_in_both_orders(self):
        needs = wr.read_runs(self.build(sizes={wr.DRAWN: (0.0, 1.0), "l560_w0448_n1": (-0.5, 0.5)}))
        low, high = wr.spread(needs, wr.DRAWN, lambda *key: True)
        self.assertAlmostEqual(low, need("ss", 1.14, 0.0, "053"), places=5)
        self.assertAlmostEqual(high, need("ff", 1.26, 70.0, "047"), places=5)
        self.assertIn("Smallest span: 1.180 V (l560_w0448_n1)", wr.report(needs))

    def test_smallest_span_first_in_order(self):
        needs = wr.read_runs(self.build(sizes={wr.DRAWN: (0.0, 0.25), "l560_w0448_n1": (-0.5, 1.0)}))
        text = wr.report(needs)
        self.assertIn(f"Smallest span: 1.080 V ({wr.DRAWN})", text)
        self.assertIn("Sizes whose span fits the window: none.", text)

    def test_shortfall_on_each_side(self):
        below, above = wr.shortfall(-0.5, 0.2)
        self.assertAlmostEqual(below, 0.15)
        self.assertEqual(above, 0.0)
        below, above = wr.shortfall(-0.2, 0.6)
        self.assertEqual(below, 0.0)
        self.assertAlmostEqual(above, 0.1)

    def test_missing_run_fails(self):
        with self.assertRaises(wr.ReportError):
            wr.read_runs(self.build(sizes={wr.DRAWN: (0.0, 1.0)}, skip={("fs", 1.26, 70.0)}))

    def test_garbled_figure_fails(self):
        with self.assertRaises(wr.ReportError):
            wr.read_runs(self.build(sizes={wr.DRAWN: (0.0, 1.0)}, garble=("ff", 1.2, 27.0)))

    def test_command_fails_on_an_empty_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, os.path.join("benches", "wellspan_report.py"), folder],
                                    cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
