import unittest

import numpy as np

from test_loop_measure import CLAMP_OFF, FREQUENCY, WELL, run_post, stb_loop_files, two_pole, two_pole_margin

POINTS = ("047", "050", "053")


def core_files(loops=None, forward=(0.10, -0.25), span=(0.47, 0.53), supply=1.2):
    """Files of bench core. The source sits above the well by forward[0] at the sweep's start and
    forward[1] at its end, linearly between."""
    loops = loops or {}
    files = {}
    for index, point in enumerate(POINTS):
        files[f"core_op_{point}.dat"] = {"gate_cm": [(0.47 + 0.03 * index) * supply], "well_rel": [0.2 - 0.15 * index],
                                         "pair": [8e-6 + 1e-7 * index], "rail": [supply]}
        # A loop given by point alone is the error amplifier's, and the clamps stay off.
        default = {"well": loops.get(point, two_pole(FREQUENCY, *WELL)), "clamp_hi": two_pole(FREQUENCY, *CLAMP_OFF),
                   "clamp_lo": two_pole(FREQUENCY, *CLAMP_OFF)}
        for kind, loop in default.items():
            loop = loops.get(f"{kind}_{point}", loop)
            for name, columns in stb_loop_files(f"{kind}_{point}", loop).items():
                files[name.replace("stb_", "core_")] = columns
    position = np.linspace(span[0], span[1], 25)
    source = np.full_like(position, supply - 0.004)
    offset = np.interp(position, [span[0], span[1]], forward)
    files["core_sweep.dat"] = {"v-sweep": position * supply, "gate_cm": position * supply, "source": source,
                               "well": source - offset, "rail": np.full_like(position, supply)}
    return files


class PostCore(unittest.TestCase):
    def test_known_answers(self):
        code, figures = run_post("post_core.py", core_files())
        self.assertEqual(code, 0)
        unity, margin = two_pole_margin(WELL[0] / 1.01, *WELL[1:])
        self.assertAlmostEqual(figures["pm_well_deg"], margin, delta=0.3)
        self.assertAlmostEqual(figures["well_050_unity_khz"] / (unity / 1e3), 1, delta=0.01)
        self.assertAlmostEqual(figures["i_dev_050_ua"], 4.05, places=6)
        self.assertAlmostEqual(figures["well_053_v"], -0.1, places=9)
        self.assertAlmostEqual(figures["well_forward_v"], 0.10, places=6)
        self.assertAlmostEqual(figures["well_forward_at"], 0.47, places=6)
        self.assertAlmostEqual(figures["well_reverse_v"], 0.25, places=6)
        self.assertAlmostEqual(figures["well_reverse_at"], 0.53, places=6)
        self.assertEqual(figures["ea_crossing_points"], 3)
        self.assertEqual(figures["clamp_lo_crossing_points"], 0)

    def test_worst_bias_in_both_orders(self):
        code, figures = run_post("post_core.py", core_files(forward=(-0.3, 0.2)))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["well_forward_v"], 0.2, places=6)
        self.assertAlmostEqual(figures["well_forward_at"], 0.53, places=6)
        self.assertAlmostEqual(figures["well_reverse_v"], 0.3, places=6)
        self.assertAlmostEqual(figures["well_reverse_at"], 0.47, places=6)

    def test_never_reversed_prints_negative(self):
        code, figures = run_post("post_core.py", core_files(forward=(0.3, 0.2)))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["well_reverse_v"], -0.2, places=6)

    def test_worst_margin_first_and_last(self):
        weak = two_pole(FREQUENCY, 300, 1e3, 3e5)
        _, weak_margin = two_pole_margin(300 / 1.01, 1e3, 3e5)
        for point in ("047", "053"):
            code, figures = run_post("post_core.py", core_files({point: weak}))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["pm_well_deg"], weak_margin, delta=0.3)

    def test_clamped_points_have_no_margin(self):
        below = two_pole(FREQUENCY, 0.3, 1e3, 3e6)
        code, figures = run_post("post_core.py", core_files({"047": below, "050": below}))
        self.assertEqual(code, 0)
        self.assertEqual(figures["ea_crossing_points"], 1)
        _, margin = two_pole_margin(WELL[0] / 1.01, *WELL[1:])
        self.assertAlmostEqual(figures["pm_well_deg"], margin, delta=0.3)

    def test_clamp_loop_sets_the_margin(self):
        # The lower clamp holds the well at 0.53 VDD with less margin than the error amplifier has.
        below = two_pole(FREQUENCY, 0.05, 1e3, 3e6)
        clamp = two_pole(FREQUENCY, 20, 3e5, 1e6)
        code, figures = run_post("post_core.py", core_files({"053": below, "clamp_lo_053": clamp}))
        self.assertEqual(code, 0)
        _, margin = two_pole_margin(20 / 1.01, 3e5, 1e6)
        self.assertAlmostEqual(figures["pm_clamp_lo_deg"], margin, delta=0.3)
        self.assertAlmostEqual(figures["pm_well_deg"], margin, delta=0.3)
        self.assertEqual(figures["clamp_lo_crossing_points"], 1)
        self.assertEqual(figures["ea_crossing_points"], 2)

    def test_missing_clamp_file_fails(self):
        files = core_files()
        del files["core_clamp_hi_050_v.dat"]
        code, figures = run_post("post_core.py", files)
        self.assertNotEqual(code, 0)
        self.assertNotIn("pm_well_deg", figures)

    def test_no_crossing_anywhere_fails(self):
        below = two_pole(FREQUENCY, 0.3, 1e3, 3e6)
        code, figures = run_post("post_core.py", core_files({point: below for point in POINTS}))
        self.assertNotEqual(code, 0)
        self.assertNotIn("pm_well_deg", figures)

    def test_short_sweep_fails(self):
        code, figures = run_post("post_core.py", core_files(span=(0.48, 0.52)))
        self.assertNotEqual(code, 0)
        self.assertNotIn("well_forward_v", figures)

    def test_missing_sweep_fails(self):
        files = core_files()
        del files["core_sweep.dat"]
        code, figures = run_post("post_core.py", files)
        self.assertNotEqual(code, 0)
        self.assertNotIn("well_forward_v", figures)

    def test_garbled_operating_point_fails(self):
        files = core_files()
        files["core_op_050.dat"] = " gate_cm well_rel pair rail\n 0.6 0.0 abc 1.2\n"
        code, figures = run_post("post_core.py", files)
        self.assertNotEqual(code, 0)
        self.assertNotIn("pm_well_deg", figures)


if __name__ == "__main__":
    unittest.main()
