import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import signal_measure as measure  # noqa: E402
from signal_measure import MeasureError  # noqa: E402


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def uneven_time(stop, step, seed=7):
    """A transient's time axis: steps that wander between half and one step."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.0, int(2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def run_post(script, files):
    with tempfile.TemporaryDirectory() as folder:
        for name, columns in files.items():
            write_table(os.path.join(folder, name), columns)
        result = subprocess.run(
            [sys.executable, os.path.join("benches", script)],
            cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=folder),
            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures


# FILES

class ReadTable(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "data.dat")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)

    def test_columns_by_name(self):
        self.write(" time  vod  vid\n 0.0 1.5 -2.0\n 1e-6 2.5e-3 3.0\n")
        data = measure.read_table(self.path, ["vid", "time"])
        np.testing.assert_array_equal(data["vid"], [-2.0, 3.0])
        np.testing.assert_array_equal(data["time"], [0.0, 1e-6])

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            measure.read_table(self.path, ["time"])

    def test_empty_file(self):
        self.write("")
        with self.assertRaises(MeasureError):
            measure.read_table(self.path, ["time"])

    def test_missing_column(self):
        self.write(" time vod\n 0 1\n 1 2\n")
        with self.assertRaises(MeasureError):
            measure.read_table(self.path, ["time", "vid"])

    def test_garbled_value(self):
        self.write(" time vod\n 0 1\n 1 1.2.3\n")
        with self.assertRaises(MeasureError):
            measure.read_table(self.path, ["time", "vod"])

    def test_short_row(self):
        self.write(" time vod\n 0 1\n 1\n")
        with self.assertRaises(MeasureError):
            measure.read_table(self.path, ["time", "vod"])

    def test_nan(self):
        self.write(" time vod\n 0 1\n 1 nan\n")
        with self.assertRaises(MeasureError):
            measure.read_table(self.path, ["time", "vod"])

    def test_too_few_rows(self):
        self.write(" time vod\n 0 1\n")
        with self.assertRaises(MeasureError):
            measure.read_table(self.path, ["time", "vod"])


# WAVEFORMS

class Waveforms(unittest.TestCase):
    def test_time_mean_of_ramp_on_uneven_steps(self):
        time = uneven_time(1.0, 0.01)
        self.assertAlmostEqual(measure.time_mean(time, 3 * time, 0.2, 0.6), 1.2, places=9)

    def test_time_mean_weights_by_time_not_samples(self):
        time = np.array([0.0, 0.1, 0.2, 0.3, 1.0])
        value = np.array([0.0, 0.0, 0.0, 0.0, 1.0])
        self.assertAlmostEqual(measure.time_mean(time, value, 0.0, 1.0), 0.35)

    def test_time_mean_outside_run(self):
        time = np.linspace(0, 1, 11)
        with self.assertRaises(MeasureError):
            measure.time_mean(time, time, 0.5, 1.5)

    def test_time_must_increase(self):
        with self.assertRaises(MeasureError):
            measure.time_mean(np.array([0.0, 1.0, 1.0, 2.0]), np.zeros(4), 0.0, 2.0)

    def test_extremes_low_first(self):
        time = np.linspace(0, 10, 101)
        value = np.where(time == 3.0, -0.2, 0.0) + np.where(time == 7.0, 0.4, 0.0)
        self.assertEqual(measure.extremes(time, value, 1.0), (-0.2, 0.4))

    def test_extremes_high_first(self):
        time = np.linspace(0, 10, 101)
        value = np.where(time == 3.0, 0.4, 0.0) + np.where(time == 7.0, -0.2, 0.0)
        self.assertEqual(measure.extremes(time, value, 1.0), (-0.2, 0.4))

    def test_extremes_skip_the_start(self):
        time = np.linspace(0, 10, 101)
        value = np.where(time < 0.5, 5.0, 0.1)
        self.assertEqual(measure.extremes(time, value, 1.0), (0.1, 0.1))

    def test_plateaus(self):
        time = np.linspace(0, 100e-6, 1001)
        value = np.where(time < 40e-6, 0.0, np.where(time < 41e-6, (time - 40e-6) / 1e-6 * 0.01, 0.01))
        found = measure.plateaus(time, value, 1e-9, 20e-6)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0][1], 40e-6)
        self.assertAlmostEqual(found[1][0], 41e-6)
        self.assertEqual([level for _, _, level in found], [0.0, 0.01])

    def test_settled_levels(self):
        time = np.linspace(0, 150e-6, 1501)
        stimulus = np.select([time < 50e-6, time < 100e-6], [0.0, 0.01], -0.01)
        output = -4 * stimulus + 0.012 + 0.5 * np.exp(-time / 2e-6)
        levels = measure.settled_levels(time, output, stimulus, 1e-9, 20e-6, 10e-6)
        self.assertEqual([level for level, _ in levels], [0.0, 0.01, -0.01])
        for (level, mean), expected in zip(levels, [0.012, -0.028, 0.052]):
            self.assertAlmostEqual(mean, expected, places=6)

    def test_offset_referrals(self):
        at_input, at_sum = measure.offset_referrals(0.012, -4.0)
        self.assertAlmostEqual(at_input, -0.003)
        self.assertAlmostEqual(at_sum, 0.0024)
        at_input, _ = measure.offset_referrals(0.012, 4.0)
        self.assertAlmostEqual(at_input, 0.003)

    def test_offset_needs_gain(self):
        with self.assertRaises(MeasureError):
            measure.offset_referrals(0.012, 0.0)


# SPECTRA

class Spectra(unittest.TestCase):
    frequency = 1e3

    def sine(self, harmonic, level_dbc, gain=-4.0):
        time = uneven_time(3e-3, 1e-6)
        phase = 2 * np.pi * self.frequency * time
        stimulus = 0.1 * np.sin(phase)
        fundamental = gain * stimulus
        spur = abs(gain) * 0.1 * 10 ** (level_dbc / 20) * np.sin(harmonic * phase + 0.3)
        return time, fundamental + spur + 0.6, stimulus

    def test_thd_of_third_harmonic(self):
        time, output, _ = self.sine(3, -70.0)
        self.assertAlmostEqual(measure.thd_dbc(time, output, self.frequency), -70.0, delta=0.5)

    def test_thd_of_second_harmonic(self):
        time, output, _ = self.sine(2, -55.0)
        self.assertAlmostEqual(measure.thd_dbc(time, output, self.frequency), -55.0, delta=0.5)

    def test_thd_sums_harmonics(self):
        time, output, _ = self.sine(3, -60.0)
        phase = 2 * np.pi * self.frequency * time
        output = output + 0.4 * 1e-3 * np.sin(5 * phase)
        self.assertAlmostEqual(measure.thd_dbc(time, output, self.frequency), -57.0, delta=0.5)

    def test_thd_needs_enough_periods(self):
        time, output, _ = self.sine(3, -70.0)
        with self.assertRaises(MeasureError):
            measure.thd_dbc(time, output, self.frequency, periods=4)

    def test_thd_without_fundamental(self):
        time = uneven_time(3e-3, 1e-6)
        with self.assertRaises(MeasureError):
            measure.thd_dbc(time, np.full_like(time, 0.6), self.frequency)

    def test_gain_inverting(self):
        time, output, stimulus = self.sine(3, -70.0, gain=-4.0)
        self.assertAlmostEqual(measure.signed_gain(time, output, stimulus, self.frequency), -4.0, places=3)

    def test_gain_non_inverting(self):
        time, output, stimulus = self.sine(3, -70.0, gain=2.0)
        self.assertAlmostEqual(measure.signed_gain(time, output, stimulus, self.frequency), 2.0, places=3)

    def test_gain_in_quadrature_has_no_sign(self):
        time = uneven_time(3e-3, 1e-6)
        phase = 2 * np.pi * self.frequency * time
        with self.assertRaises(MeasureError):
            measure.signed_gain(time, 4 * np.cos(phase), np.sin(phase), self.frequency)


# FREQUENCY RESPONSE

class FrequencyResponse(unittest.TestCase):
    frequency = np.logspace(1, 8, 351)

    def test_first_order(self):
        response = -4.0 / (1 + 1j * self.frequency / 300e3)
        gain, corner, peaking = measure.closed_loop(self.frequency, response)
        self.assertAlmostEqual(gain, -4.0, places=4)
        self.assertAlmostEqual(corner / 300e3, 1.0, delta=0.01)
        self.assertAlmostEqual(peaking, 0.0, places=6)

    def test_second_order_with_peaking(self):
        # Q = 1: peak 1.249 dB, -3 dB point at 1.272 times the natural frequency
        s = 1j * self.frequency / 400e3
        response = 4.0 / (s ** 2 + s + 1)
        gain, corner, peaking = measure.closed_loop(self.frequency, response)
        self.assertAlmostEqual(gain, 4.0, places=4)
        self.assertAlmostEqual(corner / 400e3, 1.272, delta=0.01)
        self.assertAlmostEqual(peaking, 1.249, delta=0.01)

    def test_no_corner(self):
        with self.assertRaises(MeasureError):
            measure.closed_loop(self.frequency, np.full(self.frequency.shape, -4.0 + 0j))

    def test_frequency_must_increase(self):
        with self.assertRaises(MeasureError):
            measure.closed_loop(self.frequency[::-1], -4.0 / (1 + 1j * self.frequency / 300e3))

    def test_log_interpolate(self):
        frequency = np.logspace(2, 6, 41)
        density = 1e-6 / np.sqrt(frequency)
        self.assertAlmostEqual(measure.log_interpolate(frequency, density, 12e3) / (1e-6 / math.sqrt(12e3)), 1.0,
                               places=9)
        with self.assertRaises(MeasureError):
            measure.log_interpolate(frequency, density, 2e6)

    def test_rejection(self):
        self.assertEqual(measure.rejection_db(-4.0 + 0j, 4e-3j), (60.0, False))

    def test_rejection_floor(self):
        value, floored = measure.rejection_db(4.0, 0.0)
        self.assertTrue(floored)
        self.assertAlmostEqual(value, 20 * math.log10(4e12))

    def test_rejection_needs_gain(self):
        with self.assertRaises(MeasureError):
            measure.rejection_db(0.0, 1e-3)


# POST SCRIPTS

class PostScripts(unittest.TestCase):
    def test_sine(self):
        time = uneven_time(2.2e-3, 1e-6)
        phase = 2 * np.pi * 1e3 * time
        output = -0.4 * np.sin(phase) + 0.4 * 10 ** (-65 / 20) * np.sin(3 * phase)
        code, figures = run_post("post_sine.py", {"sine.dat": {
            "time": time, "vod": output, "vid": 0.1 * np.sin(phase)}})
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["gain"], -4.0, places=3)
        self.assertAlmostEqual(figures["thd_dbc"], -65.0, delta=0.5)
        self.assertAlmostEqual(figures["out_vpp"], 0.8, places=3)

    def test_sine_missing_file(self):
        code, figures = run_post("post_sine.py", {})
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_ac(self):
        frequency = np.logspace(1, 8, 351)
        response = -4.0 / (1 + 1j * frequency / 450e3)
        code, figures = run_post("post_ac.py", {"ac.dat": {
            "frequency": frequency, "gain_re": response.real, "gain_im": response.imag}})
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["bw_khz"], 450.0, delta=4.5)
        self.assertAlmostEqual(figures["gain_lf"], -4.0, places=3)

    def test_offset(self):
        time = np.linspace(0, 250e-6, 2501)
        stimulus = np.interp(time, [0, 150e-6, 151e-6, 200e-6, 201e-6, 250e-6],
                             [0, 0, 0.01, 0.01, -0.01, -0.01])
        output = -3.9 * (stimulus + 0.002)
        code, figures = run_post("post_offset.py", {"offset.dat": {
            "time": time, "vod": output, "vid": stimulus}})
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["gain"], -3.9, places=4)
        self.assertAlmostEqual(figures["vos_mv"], 2.0, places=4)
        self.assertAlmostEqual(figures["vos_sum_mv"], -7.8 / 4.9, places=4)

    def test_offset_without_steps(self):
        time = np.linspace(0, 250e-6, 2501)
        code, _ = run_post("post_offset.py", {"offset.dat": {
            "time": time, "vod": np.full_like(time, 0.008), "vid": np.zeros_like(time)}})
        self.assertNotEqual(code, 0)

    def test_psrr(self):
        frequency, one = np.array([1e3]), np.ones(1)
        code, figures = run_post("post_psrr.py", {
            "psrr_signal.dat": {"frequency": frequency, "vod_re": -one * 4, "vod_im": one * 0},
            "psrr_supply.dat": {"frequency": frequency, "vod_re": one * 4e-3, "vod_im": one * 0,
                                "voc_re": one * 0, "voc_im": one * 4e-2}})
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["psrr_db"], 60.0, places=6)
        self.assertAlmostEqual(figures["psrr_cm_db"], 40.0, places=6)

    def test_psrr_floor_is_reported(self):
        frequency, one = np.array([1e3]), np.ones(1)
        with tempfile.TemporaryDirectory() as folder:
            write_table(os.path.join(folder, "psrr_signal.dat"),
                        {"frequency": frequency, "vod_re": one * 4, "vod_im": one * 0})
            write_table(os.path.join(folder, "psrr_supply.dat"),
                        {"frequency": frequency, "vod_re": one * 0, "vod_im": one * 0,
                         "voc_re": one * 1e-3, "voc_im": one * 0})
            result = subprocess.run([sys.executable, "benches/post_psrr.py"], cwd=ROOT,
                                    env=dict(os.environ, SIGNOFF_DIR=folder),
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 0)
        self.assertIn("floor", result.stdout)
        self.assertIn(f"psrr_db = {20 * math.log10(4e12):.6g}", result.stdout)

    def test_noise(self):
        frequency = np.logspace(2, 6, 81)
        gain = -4.0 / (1 + 1j * frequency / 450e3)
        code, figures = run_post("post_noise.py", {
            "noise_gain.dat": {"frequency": frequency, "gain_re": gain.real, "gain_im": gain.imag},
            "noise_output.dat": {"frequency": frequency, "onoise_spectrum": np.abs(gain) * 40e-9}})
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["en_nv"], 40.0, places=3)

    def test_powerdown(self):
        time = np.linspace(0, 200e-6, 1001)
        settle = np.exp(-time / 5e-6)
        code, figures = run_post("post_powerdown.py", {"powerdown.dat": {
            "time": time, "well": 0.3 * settle, "idd": 50e-9 + 1e-6 * settle, "idd33": -2e-9 + 0 * time,
            "out_p": 0.6 + 0 * time, "out_n": 0.59 + 0 * time}})
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["idd_ua"], 0.05, places=6)
        self.assertAlmostEqual(figures["idd33_ua"], 0.002, places=6)
        self.assertAlmostEqual(figures["well_v"], 0.0, places=6)
        self.assertAlmostEqual(figures["out_n_v"], 0.59, places=6)

    def sequencing(self, well):
        time = np.linspace(0, 70e-6, 7001)
        return {"time": time, "well": well(time),
                "rail33": np.interp(time, [0, 20e-6, 30e-6, 70e-6], [0, 0, 3.3, 3.3]),
                "idd": np.where(time < 20e-6, 30e-6, 20e-6),
                "i_vdd33": np.where(time < 20e-6, 5e-6, -1.5e-6),
                "i_pair": np.where(time < 20e-6, 4.4e-6, 4.0e-6)}

    def test_sequencing_dip_then_peak(self):
        data = self.sequencing(lambda t: np.where(t < 0.5e-6, -1.0, 0.0)
                               - 0.2 * np.exp(-((t - 10e-6) / 1e-6) ** 2)
                               + 0.3 * np.exp(-((t - 40e-6) / 1e-6) ** 2))
        code, figures = run_post("post_sequencing.py", {"sequencing.dat": data})
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["well_lo_v"], -0.2, places=4)
        self.assertAlmostEqual(figures["well_hi_v"], 0.3, places=4)
        self.assertAlmostEqual(figures["i_absent_ua"], 4.4, places=6)
        self.assertAlmostEqual(figures["i_end_ua"], 4.0, places=6)
        self.assertAlmostEqual(figures["i_vdd33_absent_ua"], 5.0, places=6)
        self.assertAlmostEqual(figures["idd_absent_ua"], 30.0, places=6)

    def test_sequencing_peak_then_dip(self):
        data = self.sequencing(lambda t: 0.3 * np.exp(-((t - 10e-6) / 1e-6) ** 2)
                               - 0.2 * np.exp(-((t - 40e-6) / 1e-6) ** 2))
        code, figures = run_post("post_sequencing.py", {"sequencing.dat": data})
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["well_lo_v"], -0.2, places=4)
        self.assertAlmostEqual(figures["well_hi_v"], 0.3, places=4)

    def test_sequencing_rail_never_absent(self):
        data = self.sequencing(lambda t: 0 * t)
        data["rail33"] = np.full_like(data["time"], 3.3)
        code, _ = run_post("post_sequencing.py", {"sequencing.dat": data})
        self.assertNotEqual(code, 0)

    def test_irefabsent(self):
        time = np.linspace(0, 60e-6, 601)
        well = 0.45 * np.exp(-((time - 5e-6) / 1e-6) ** 2) + 0.1
        code, figures = run_post("post_irefabsent.py", {"irefabsent.dat": {
            "time": time, "well": well, "idd": 20e-6 + 0 * time, "idd33": 1e-6 + 0 * time}})
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["well_peak_v"], 0.55, places=4)
        self.assertAlmostEqual(figures["well_end_v"], 0.1, places=4)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "irefabsent.dat"), "w") as handle:
                handle.write(" time well idd idd33\n 0 0.1 1e-6\n")
            result = subprocess.run([sys.executable, "benches/post_irefabsent.py"], cwd=ROOT,
                                    env=dict(os.environ, SIGNOFF_DIR=folder),
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_no_run_folder(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, "benches/post_ac.py"], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


class Report(unittest.TestCase):
    def test_non_finite_figure_fails(self):
        previous = os.environ.get("SIGNOFF_DIR")
        os.environ["SIGNOFF_DIR"] = tempfile.gettempdir()
        try:
            with self.assertRaises(SystemExit) as caught:
                measure.report(lambda folder: [("gain", float("nan"))])
            self.assertNotEqual(caught.exception.code, 0)
        finally:
            if previous is None:
                del os.environ["SIGNOFF_DIR"]
            else:
                os.environ["SIGNOFF_DIR"] = previous


if __name__ == "__main__":
    unittest.main()
