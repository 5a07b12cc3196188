import math
import unittest

import numpy as np

from test_loop_measure import run_post as run_script

EDGE = 5e-6
FINAL = 8e-6
TAU = 0.5e-6


def run_post(files):
    return run_script("post_startup.py", files)


def bump(time, at, height, width=0.2e-6):
    return height * np.exp(-((time - at) / width) ** 2)


def files(settled=0.3, bumps=(), supply=1.2, stop=65e-6, hold=0.0):
    """En rises at EDGE, the pair settles exponentially and the well walks from the tie to settled after hold."""
    time = np.linspace(0, stop, int(stop / 20e-9) + 1)
    after = np.clip(time - EDGE, 0, None)
    on = time >= EDGE
    pair = np.where(on, FINAL * (1 - 0.5 * np.exp(-after / TAU)), 0.0)
    moving = np.clip(time - EDGE - hold, 0, None)
    well = np.where(on, settled * (1 - np.exp(-moving / 0.2e-6)), 0.0)
    for at, height in bumps:
        well = well + bump(time, at, height)
    enable = np.where(on, supply, 0.0)
    return {"startup_tran.dat": {"time": time, "pair": pair, "well_rel": well, "enable": enable,
                                 "rail": np.full_like(time, supply), "idd": np.full_like(time, 31.7e-6),
                                 "idd33": np.full_like(time, 2.0e-6)},
            "startup_op.dat": {"idd_op": [31.6e-6], "idd33_op": [2.1e-6], "pair_op": [8.01e-6],
                               "idd33_bias_op": [0.37e-6]}}


class PostStartup(unittest.TestCase):
    def test_known_answer(self):
        code, figures = run_post(files(settled=0.3, bumps=[(8e-6, 0.02)]))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["settle_us"], TAU * math.log(5) * 1e6, delta=0.02)
        self.assertAlmostEqual(figures["pair_final_ua"], 8.0, places=3)
        self.assertAlmostEqual(figures["idd_ua"], 31.7, places=3)
        self.assertAlmostEqual(figures["idd33_ua"], 2.0, places=3)
        self.assertAlmostEqual(figures["idd33_op_ua"], 2.1, places=3)
        self.assertAlmostEqual(figures["well_end_v"], 0.3, places=4)
        self.assertAlmostEqual(figures["well_peak_v"], 0.32, places=3)
        self.assertAlmostEqual(figures["well_overshoot_v"], 0.02, places=3)
        self.assertAlmostEqual(figures["well_undershoot_v"], 0.0, places=6)

    def test_falling_well_reads_its_undershoot(self):
        code, figures = run_post(files(settled=-0.28, bumps=[(8e-6, -0.015)]))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["well_low_v"], -0.295, places=3)
        self.assertAlmostEqual(figures["well_undershoot_v"], 0.015, places=3)
        self.assertAlmostEqual(figures["well_overshoot_v"], 0.0, places=6)

    def test_spike_above_the_tie_counts_as_overshoot(self):
        # A falling well that first jumps above the tied level passes its span upwards.
        code, figures = run_post(files(settled=-0.28, bumps=[(EDGE + 0.1e-6, 0.01)], hold=1e-6))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["well_overshoot_v"], 0.01, places=3)
        self.assertAlmostEqual(figures["well_undershoot_v"], 0.0, places=6)

    def test_worst_bump_in_both_orders(self):
        for bumps in ([(7e-6, 0.012), (9e-6, 0.025)], [(7e-6, 0.025), (9e-6, 0.012)]):
            code, figures = run_post(files(settled=0.3, bumps=bumps))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["well_overshoot_v"], 0.025, places=3)

    def test_missing_operating_point_fails(self):
        data = files()
        del data["startup_op.dat"]
        code, _ = run_post(data)
        self.assertNotEqual(code, 0)

    def test_garbled_well_fails(self):
        data = files()
        data["startup_tran.dat"]["well_rel"][100] = np.nan
        code, _ = run_post(data)
        self.assertNotEqual(code, 0)
        code, _ = run_post({**files(), "startup_tran.dat": "time pair\n0 1 2\n"})
        self.assertNotEqual(code, 0)

    def test_run_too_short_to_settle_fails(self):
        code, figures = run_post(files(stop=9e-6))
        self.assertNotEqual(code, 0)
        self.assertNotIn("well_overshoot_v", figures)


if __name__ == "__main__":
    unittest.main()
