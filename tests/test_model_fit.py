import math
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
import model_fit as fit  # noqa: E402
from loop_measure import MeasureError  # noqa: E402


def two_pole_loop(dc_gain, first, second, frequency):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


class FeedbackFactor(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(fit.feedback_factor(30e3, 160e3, 10e3), 0.2)

    def test_bad_resistor(self):
        for values in ((0, 160e3, 10e3), (30e3, -1, 10e3), (30e3, 160e3, math.nan)):
            with self.assertRaises(MeasureError):
                fit.feedback_factor(*values)


class LoopParameters(unittest.TestCase):
    frequency = np.logspace(-1, 9, 401)

    def test_two_poles_come_back(self):
        loop = two_pole_loop(50.0, 8e3, 2e6, self.frequency)
        found = fit.loop_parameters(self.frequency, loop, 0.2)
        self.assertAlmostEqual(found["a0"], 250.0, delta=0.5)
        self.assertAlmostEqual(found["gbw_mhz"], 250.0 * 8e3 / 1e6, delta=0.02)
        self.assertAlmostEqual(found["p2_mhz"], 2.0, delta=0.04)

    def test_poles_in_either_order(self):
        low = fit.crossover_poles(50.0, 300e3, 70.0)
        self.assertLess(low[0], low[1])
        # A later second pole at the same crossover leaves more margin.
        high = fit.crossover_poles(50.0, 300e3, 80.0)
        self.assertGreater(high[1], low[1])

    def test_crossover_matches(self):
        first, second = fit.crossover_poles(40.0, 400e3, 60.0)
        loop = two_pole_loop(40.0, first, second, np.array([400e3]))[0]
        self.assertAlmostEqual(abs(loop), 1.0, places=6)
        self.assertAlmostEqual(180 + math.degrees(np.angle(loop)), 60.0, places=4)

    def test_no_fit(self):
        with self.assertRaises(MeasureError):
            fit.crossover_poles(0.5, 300e3, 60.0)
        with self.assertRaises(MeasureError):
            fit.crossover_poles(50.0, 300e3, 190.0)
        with self.assertRaises(MeasureError):
            fit.loop_parameters(self.frequency, two_pole_loop(50.0, 8e3, 2e6, self.frequency), 1.5)

    def test_positive_feedback_fails(self):
        loop = -two_pole_loop(50.0, 8e3, 2e6, self.frequency)
        with self.assertRaises(MeasureError):
            fit.loop_parameters(self.frequency, loop, 0.2)


class NeedLine(unittest.TestCase):
    rail = 1.2

    def sweep(self, wells):
        """Device current 4 uA at each given well, falling 5 uA per volt as the well rises."""
        gate, pair, well_rel = [], [], []
        grid = np.linspace(-0.6, 1.2, 181)
        for at, level in zip(fit.NEED_POINTS, wells):
            gate += [at * self.rail] * len(grid)
            pair += list(2 * (4e-6 - 5e-6 * (grid - level)))
            well_rel += list(grid)
        return {"gate_cm": np.array(gate), "pair": np.array(pair), "well_rel": np.array(well_rel)}

    def test_known_answer(self):
        found = fit.need_line(self.sweep((0.3, 0.0, -0.3)), self.rail)
        self.assertAlmostEqual(found["well_mid_v"], 0.0, places=6)
        self.assertAlmostEqual(found["well_slope"], -0.6 / (0.06 * self.rail), places=4)
        self.assertAlmostEqual(found["i_well_slope"], 5e-6 / 4e-6, places=4)

    def test_slope_sign_follows_the_data(self):
        found = fit.need_line(self.sweep((-0.3, 0.0, 0.3)), self.rail)
        self.assertGreater(found["well_slope"], 0)

    def test_missing_point_fails(self):
        sweep = self.sweep((0.3, 0.0, -0.3))
        cut = {name: values[:362] for name, values in sweep.items()}
        with self.assertRaises(MeasureError):
            fit.need_line(cut, self.rail)

    def test_current_that_rises_with_the_well_fails(self):
        sweep = self.sweep((0.3, 0.0, -0.3))
        sweep["pair"] = 16e-6 - sweep["pair"]
        with self.assertRaises(MeasureError):
            fit.need_line(sweep, self.rail)


class Sweeps(unittest.TestCase):
    def test_clamp_levels_in_either_order(self):
        for well in (np.array([-0.27, 0.0, 0.40]), np.array([0.40, 0.0, -0.27])):
            found = fit.clamp_levels(well)
            self.assertEqual((found["well_min_v"], found["well_max_v"]), (-0.27, 0.40))

    def test_flat_clamp_sweep_fails(self):
        with self.assertRaises(MeasureError):
            fit.clamp_levels(np.array([0.1, 0.1, 0.1]))

    def test_common_mode_output(self):
        rail = 1.2
        gate = np.linspace(0.40, 0.60, 41) * rail
        out = rail / 2 + 0.004 + 0.25 * (gate - rail / 2)
        found = fit.common_mode_output(gate, out, rail)
        self.assertAlmostEqual(found["ocm_mv"], 4.0, places=6)
        self.assertAlmostEqual(found["ocm_slope"], 0.25, places=6)

    def test_joined_sweep(self):
        down = {"x": np.array([0.5, 0.4, 0.3]), "y": np.array([1.0, 2.0, 3.0])}
        up = {"x": np.array([0.5, 0.6]), "y": np.array([1.0, 0.0])}
        joined = fit.joined_sweep(down, up)
        self.assertEqual(list(joined["x"]), [0.3, 0.4, 0.5, 0.6])
        self.assertEqual(list(joined["y"]), [3.0, 2.0, 1.0, 0.0])

    def test_output_swing_either_output(self):
        rail = 1.2
        for first, second in ((np.array([0.05, 1.1]), np.array([0.6, 0.7])),
                              (np.array([0.6, 0.7]), np.array([0.05, 1.1]))):
            found = fit.output_swing(first, second, rail)
            self.assertAlmostEqual(found["sat_lo_v"], 0.05)
            self.assertAlmostEqual(found["sat_hi_v"], 0.1)

    def test_output_outside_rails_fails(self):
        with self.assertRaises(MeasureError):
            fit.output_swing(np.array([-0.1, 0.6]), np.array([0.6, 0.7]), 1.2)


class GmScale(unittest.TestCase):
    found = {"well_mid_v": -0.40, "well_slope": -5.0, "well_min_v": -0.30, "well_max_v": 0.40,
             "i_well_slope": 2.0}

    def test_inside_the_clamps(self):
        found = dict(self.found, well_mid_v=0.0)
        self.assertAlmostEqual(fit.gm_scale(0.01, found, 0.5), 1.0)

    def test_on_the_lower_clamp(self):
        # The pair needs -0.40 V and gets -0.30 V, so its current is 1 - 2 * 0.1 = 0.8 of nominal.
        self.assertAlmostEqual(fit.gm_scale(0.0, self.found, 0.5), math.sqrt(0.8))
        self.assertAlmostEqual(fit.gm_scale(0.0, self.found, 1.0), 0.8)

    def test_on_the_upper_clamp(self):
        found = dict(self.found, well_mid_v=0.5)
        self.assertAlmostEqual(fit.gm_scale(0.0, found, 1.0), 1.2)

    def test_pair_off_fails(self):
        with self.assertRaises(MeasureError):
            fit.gm_scale(0.2, self.found, 0.5)


class Points(unittest.TestCase):
    def test_offset_sign(self):
        self.assertAlmostEqual(fit.input_offset_mv(-0.008, -4.0), 2.0)
        self.assertAlmostEqual(fit.input_offset_mv(0.008, -4.0), -2.0)
        with self.assertRaises(MeasureError):
            fit.input_offset_mv(0.008, 0.0)

    def test_power_down(self):
        found = fit.power_down(0.6, 0.05, 0.5998, 0.046)
        self.assertAlmostEqual(found["pd_gain"], 0.92)
        self.assertAlmostEqual(found["pd_ocm_mv"], -0.2)
        with self.assertRaises(MeasureError):
            fit.power_down(0.6, 0.0, 0.6, 0.0)

    def test_turn_on(self):
        time = np.linspace(0, 30e-6, 3001)
        enable = np.where(time > 2e-6, 1.2, 0.0)
        tau = 1e-6
        pair = np.where(time > 2e-6, 8e-6 * (1 - np.exp(-(time - 2e-6) / tau)), 0.0)
        self.assertAlmostEqual(fit.turn_on_us(time, pair, enable, 1.2), math.log(10), delta=0.02)

    def test_turn_on_without_edge_fails(self):
        time = np.linspace(0, 30e-6, 301)
        with self.assertRaises(MeasureError):
            fit.turn_on_us(time, np.full(301, 8e-6), np.zeros(301), 1.2)

    def test_error_pct(self):
        self.assertAlmostEqual(fit.error_pct(440.0, 400.0), 10.0)
        self.assertAlmostEqual(fit.error_pct(360.0, 400.0), 10.0)
        with self.assertRaises(MeasureError):
            fit.error_pct(400.0, 0.0)


class ModelFigures(unittest.TestCase):
    def test_reads_figures_and_skips_other_lines(self):
        figures = model.model_figures("PASS gain\nbw_khz = 452.1\ngain = -3.9\n")
        self.assertEqual(figures, {"bw_khz": 452.1, "gain": -3.9})

    def test_garbled_figure_fails(self):
        for text in ("bw_khz = fast\n", "bw_khz = nan\n", "the bw = 3 = 4\n", "gain = -3.9\n"):
            with self.assertRaises(MeasureError):
                model.model_figures(text)


if __name__ == "__main__":
    unittest.main()
