import unittest

import numpy as np

from test_loop_measure import run_post as run_script


def run_post(files, raw=None):
    return run_script("post_clamps.py", {**files, **(raw or {})})


def clamp(position, upper, lower, slope=5.0):
    """A well that follows the input linearly between two clamp levels."""
    return np.clip(0.1 - slope * (position - 0.5), lower, upper)


def files(upper=0.45, lower=-0.32, falling=True, supply=1.2):
    inputs = np.linspace(0.40, 0.60, 41) * supply
    position = inputs / supply
    well = clamp(position, upper, lower)
    pair = 8e-6 * (1 - 3.0 * (position - 0.5))
    if not falling:
        well = clamp(position, upper, lower, slope=-5.0)
    replica = np.linspace(0, 8e-6, 33)
    levels = np.interp(replica, [0, 1.5e-6, 2.5e-6, 8e-6], [lower - 0.02, lower, upper - 0.03, upper + 0.01])
    rail = np.full_like(inputs, supply)
    # Two halves from VDD/2, as the deck runs them: down to 0.40 VDD, then up to 0.60 VDD.
    down = slice(20, None, -1)
    up = slice(20, None)
    return {"clamps_down.dat": {"v-sweep": inputs[down], "in_cm": inputs[down], "pair": pair[down],
                                "well_rel": well[down], "rail": rail[down]},
            "clamps_up.dat": {"v-sweep": inputs[up], "in_cm": inputs[up], "pair": pair[up],
                              "well_rel": well[up], "rail": rail[up]},
            "clamps_levels.dat": {"i-sweep": replica, "well_rel": levels}}


class PostClamps(unittest.TestCase):
    def test_clamp_levels_known_answer(self):
        code, figures = run_post(files())
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["well_040_v"], 0.45, places=5)
        self.assertAlmostEqual(figures["well_060_v"], -0.32, places=5)
        self.assertAlmostEqual(figures["well_hi_v"], 0.45, places=5)
        self.assertAlmostEqual(figures["well_lo_v"], -0.32, places=5)
        self.assertAlmostEqual(figures["i_dev_040_ua"], 4.0 * 1.3, places=4)
        self.assertAlmostEqual(figures["i_dev_060_ua"], 4.0 * 0.7, places=4)
        self.assertAlmostEqual(figures["lower_v"], -0.34, places=5)
        self.assertAlmostEqual(figures["upper_v"], 0.46, places=5)

    def test_extremes_in_both_orders(self):
        # The well may rise or fall with the input; the extremes do not depend on which.
        for falling in (True, False):
            code, figures = run_post(files(upper=0.41, lower=-0.27, falling=falling))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["well_hi_v"], 0.41, places=5)
            self.assertAlmostEqual(figures["well_lo_v"], -0.27, places=5)
        self.assertAlmostEqual(figures["well_040_v"], -0.27, places=5)

    def test_extreme_inside_the_sweep(self):
        data = files()
        well = data["clamps_up.dat"]["well_rel"]
        well[3] = 0.49
        code, figures = run_post(data)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["well_hi_v"], 0.49, places=5)

    def test_supply_scales_the_position(self):
        code, figures = run_post(files(supply=1.14))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["i_dev_040_ua"], 5.2, places=4)

    def test_sweep_short_of_an_end_fails(self):
        data = files()
        for name, column in data["clamps_down.dat"].items():
            data["clamps_down.dat"][name] = column[:-3]
        code, figures = run_post(data)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_level_sweep_short_of_full_push_fails(self):
        data = files()
        for name, column in data["clamps_levels.dat"].items():
            data["clamps_levels.dat"][name] = column[:-4]
        code, figures = run_post(data)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_levels_file_fails(self):
        data = files()
        del data["clamps_levels.dat"]
        code, figures = run_post(data)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_garbled_value_fails(self):
        data = files()
        del data["clamps_up.dat"]
        code, figures = run_post(data, raw={"clamps_up.dat": " v-sweep in_cm pair well_rel rail\n 0.60 0.60 8e-6 0.1 1.2\n"
                                                               " 0.72 0.72 8e-6 -0.3x 1.2\n"})
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_column_fails(self):
        data = files()
        del data["clamps_down.dat"]["pair"]
        code, figures = run_post(data)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_amplifier_off_fails(self):
        # A sweep that starts with the amplifier disabled shows no pair current, and no clamp.
        data = files()
        data["clamps_down.dat"]["pair"][-4:] = -1e-7
        code, figures = run_post(data)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_half_fails(self):
        data = files()
        del data["clamps_up.dat"]
        code, figures = run_post(data)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_nothing_to_read_fails(self):
        code, figures = run_post({})
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
