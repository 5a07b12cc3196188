import math
import unittest

import numpy as np

from test_loop_measure import run_post as run_script

FINAL = 8e-6
TAU = 0.5e-6
STEP = 20e-9

# en rises, falls, comes back after 10 us, falls again and comes back after 0.1 us
EDGES = [(1e-6, 1), (20e-6, -1), (30e-6, 1), (45e-6, -1), (45.1e-6, 1)]


def run_post(files):
    return run_script("post_enableoff.py", files)


def bump(time, at, height, width=0.2e-6):
    return height * np.exp(-((time - at) / width) ** 2)


def files(settled=0.39, bumps=(), edges=EDGES, stop=70e-6, supply=1.2):
    time = np.arange(0, stop + STEP / 2, STEP)
    enable = np.zeros_like(time)
    last_rise = np.full_like(time, np.nan)
    for at, direction in edges:
        later = time >= at
        enable[later] = 1.0 if direction > 0 else 0.0
        if direction > 0:
            last_rise[later] = at
    on = enable > 0.5
    pair = np.where(on, FINAL * (1 - 0.5 * np.exp(-(time - np.nan_to_num(last_rise)) / TAU)), 0.0)

    # The well follows its target with a 0.2 us time constant: settled when enabled, the tie when not.
    well = np.zeros_like(time)
    for index in range(1, len(time)):
        target = settled if on[index] else 0.0
        well[index] = well[index - 1] + (target - well[index - 1]) * STEP / 0.2e-6
    for at, height in bumps:
        well = well + bump(time, at, height)
    return {"enableoff.dat": {"time": time, "pair": pair, "well_rel": well, "enable": enable * supply,
                              "rail": np.full_like(time, supply)}}


class PostEnableOff(unittest.TestCase):
    def test_known_answer(self):
        code, figures = run_post(files(settled=0.39, bumps=[(25e-6, -0.012), (48e-6, 0.02)]))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["well_peak_v"], 0.41, places=3)
        self.assertAlmostEqual(figures["well_low_v"], -0.012, places=3)
        self.assertAlmostEqual(figures["well_off_v"], 0.0, places=4)
        self.assertAlmostEqual(figures["pair_off_ua"], 0.0, delta=0.01)
        self.assertEqual(figures["quick_reenables"], 1)
        self.assertAlmostEqual(figures["resettle_us"], TAU * math.log(5) * 1e6, delta=0.02)
        self.assertAlmostEqual(figures["well_overshoot_v"], 0.02, places=3)
        self.assertAlmostEqual(figures["well_undershoot_v"], 0.012, places=3)

    def test_well_below_the_tie(self):
        # With the well settled below VDD, a dip past its settled value is the undershoot.
        code, figures = run_post(files(settled=-0.28, bumps=[(48e-6, -0.01)]))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["well_low_v"], -0.29, places=3)
        self.assertAlmostEqual(figures["well_undershoot_v"], 0.01, places=3)
        self.assertAlmostEqual(figures["well_overshoot_v"], 0.0, places=4)

    def test_worst_bump_in_both_orders(self):
        for bumps in ([(48e-6, 0.008), (60e-6, 0.017)], [(48e-6, 0.017), (60e-6, 0.008)]):
            code, figures = run_post(files(settled=0.39, bumps=bumps))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["well_overshoot_v"], 0.017, places=3)

    def test_run_ending_disabled_fails(self):
        code, figures = run_post(files(edges=EDGES + [(60e-6, -1)]))
        self.assertNotEqual(code, 0)
        self.assertNotIn("well_overshoot_v", figures)

    def test_missing_or_garbled_run_fails(self):
        code, _ = run_post({})
        self.assertNotEqual(code, 0)
        data = files()
        data["enableoff.dat"]["well_rel"][500] = np.inf
        code, _ = run_post(data)
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
