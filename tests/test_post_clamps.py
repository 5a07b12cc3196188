import unittest

import numpy as np

from test_loop_measure import run_post as run_script


def run_post(files, raw=None):
    return run_script("post_clamps.py", {**files, **(raw or {})})


def clamp(position, upper, lower, slope=5.0):
    """A well that follows the input linearly between two clamp levels."""
    return np.clip(0.1 - slope * (position - 0.5), lower, upper)


def forced_currents(well, knee, slope, leak):
    """A clamp that draws leak everywhere and slope more per volt beyond its knee."""
    return leak + slope * np.clip(well - knee, 0, None)


def ramp(time, start, stop, rise, delay, level, direction):
    """A well ramp through a static level, and a clamp current that reaches 0.5 uA delay later."""
    well = start + np.clip(time - 1e-6, 0, None) * rise * direction
    well = np.clip(well, min(start, stop), max(start, stop))
    passed = 1e-6 + abs(level - start) / rise
    current = 1e-6 * np.clip((time - (passed + delay - 50e-9)) / 100e-9, 0, 1)
    return well, current


def files(upper=0.45, lower=-0.32, falling=True, supply=1.2, knees=(0.35, -0.24), leaks=(0.02e-9, 0.03e-9),
          delays=(30e-9, 12e-9, 40e-9, 9e-9)):
    inputs = np.linspace(0.40, 0.60, 41) * supply
    position = inputs / supply
    well = clamp(position, upper, lower)
    pair = 8e-6 * (1 - 3.0 * (position - 0.5))
    if not falling:
        well = clamp(position, upper, lower, slope=-5.0)
    rail = np.full_like(inputs, supply)

    # Level sweeps from each end, as the deck runs them: 0 to 1 uA, then 8 uA down to 3 uA.
    low_sweep = np.linspace(0, 1e-6, 5)
    high_sweep = np.linspace(8e-6, 3e-6, 21)
    low_levels = lower - 0.02 + 0.01e6 * low_sweep
    high_levels = upper + 0.01 - 0.004e6 * (8e-6 - high_sweep)

    # Well forced from -0.45 to 0.55 V with knees at 1 nA and full levels at 0.5 uA, 20 uS beyond.
    forced = np.linspace(-0.45, 0.55, 1001)
    upper_current = forced_currents(forced, knees[0], 20e-6, leaks[0])
    lower_current = forced_currents(-forced, -knees[1], 20e-6, leaks[1])
    upper_full = knees[0] + (0.5e-6 - leaks[0]) / 20e-6
    lower_full = knees[1] - (0.5e-6 - leaks[1]) / 20e-6

    time = np.linspace(0, 3e-6, 3001)
    ramps = {}
    for (name, start, stop, rise, direction, level), delay in zip(
            [("upper_fast", 0.2, 0.55, 1e6, 1, upper_full), ("upper_slow", 0.2, 0.55, 0.2e6, 1, upper_full),
             ("lower_fast", -0.1, -0.45, 1e6, -1, lower_full), ("lower_slow", -0.1, -0.45, 0.2e6, -1, lower_full)],
            delays):
        well_ramp, current = ramp(time, start, stop, rise, delay, level, direction)
        ramps[f"clamps_ramp_{name}.dat"] = {"time": time, "well_rel": well_ramp, "current": current}

    # Two halves from VDD/2, as the deck runs them: down to 0.40 VDD, then up to 0.60 VDD.
    down = slice(20, None, -1)
    up = slice(20, None)
    return {"clamps_down.dat": {"v-sweep": inputs[down], "in_cm": inputs[down], "pair": pair[down],
                                "well_rel": well[down], "rail": rail[down]},
            "clamps_up.dat": {"v-sweep": inputs[up], "in_cm": inputs[up], "pair": pair[up],
                              "well_rel": well[up], "rail": rail[up]},
            "clamps_levels_low.dat": {"i-sweep": low_sweep, "well_rel": low_levels},
            "clamps_levels_high.dat": {"i-sweep": high_sweep, "well_rel": high_levels},
            "clamps_forced.dat": {"v-sweep": forced, "well_rel": forced, "upper": upper_current,
                                  "lower": lower_current},
            **ramps}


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

    def test_knees_and_full_levels_known_answer(self):
        code, figures = run_post(files())
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["upper_knee_v"], 0.35 + 0.98e-9 / 20e-6, places=5)
        self.assertAlmostEqual(figures["upper_full_v"], 0.35 + 0.025, places=4)
        self.assertAlmostEqual(figures["lower_knee_v"], -0.24 - 0.97e-9 / 20e-6, places=5)
        self.assertAlmostEqual(figures["lower_full_v"], -0.24 - 0.025, places=4)
        self.assertAlmostEqual(figures["upper_leak_na"], 0.02, places=4)
        self.assertAlmostEqual(figures["lower_leak_na"], 0.03, places=4)

    def test_wake_up_known_answer(self):
        code, figures = run_post(files())
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["upper_wake_fast_ns"], 30, delta=1.5)
        self.assertAlmostEqual(figures["upper_wake_slow_ns"], 12, delta=1.5)
        self.assertAlmostEqual(figures["lower_wake_fast_ns"], 40, delta=1.5)
        self.assertAlmostEqual(figures["lower_wake_slow_ns"], 9, delta=1.5)

    def test_leak_is_the_largest_in_both_orders(self):
        for first, second in ((0.08e-9, 0.01e-9), (0.01e-9, 0.08e-9)):
            data = files()
            sweep = data["clamps_forced.dat"]
            well = sweep["well_rel"]
            sweep["upper"] = np.where(np.isclose(well, -0.30), first, np.where(np.isclose(well, 0.10), second,
                                                                               sweep["upper"]))
            code, figures = run_post(data)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["upper_leak_na"], 0.08, places=4)

    def test_leak_counts_either_sign(self):
        data = files()
        sweep = data["clamps_forced.dat"]
        sweep["lower"] = np.where(np.isclose(sweep["well_rel"], 0.2), -0.07e-9, sweep["lower"])
        code, figures = run_post(data)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lower_leak_na"], 0.07, places=4)

    def test_swapped_clamp_currents_fail(self):
        data = files()
        sweep = data["clamps_forced.dat"]
        sweep["upper"], sweep["lower"] = sweep["lower"], sweep["upper"]
        code, figures = run_post(data)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_clamp_short_of_full_current_fails(self):
        data = files()
        sweep = data["clamps_forced.dat"]
        sweep["upper"] = np.minimum(sweep["upper"], 0.4e-6)
        code, figures = run_post(data)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_ramp_that_never_reaches_full_current_fails(self):
        data = files()
        data["clamps_ramp_lower_slow.dat"]["current"] = data["clamps_ramp_lower_slow.dat"]["current"] * 0.4
        code, figures = run_post(data)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_ramp_column_fails(self):
        data = files()
        del data["clamps_ramp_upper_slow.dat"]["well_rel"]
        code, figures = run_post(data)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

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
        for name, column in data["clamps_levels_high.dat"].items():
            data["clamps_levels_high.dat"][name] = column[4:]
        code, figures = run_post(data)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_ramp_file_fails(self):
        data = files()
        del data["clamps_ramp_lower_fast.dat"]
        code, figures = run_post(data)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_levels_file_fails(self):
        data = files()
        del data["clamps_levels_low.dat"]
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
