import math
import unittest

import numpy as np

from test_loop_measure import run_post

POINTS = (("in0463", 0.4625), ("in0500", 0.5), ("in0538", 0.5375))
TIME = np.arange(0, 19e-6 + 1e-9, 5e-9)


def settled(time):
    return 0.2 + 0 * time


def kick(time, start, amplitude, tau=2e-6):
    """The well's answer to a pulse at start: a 0.1 us ramp, then an exponential return."""
    rise = np.clip((time - start) / 0.1e-6, 0, 1)
    fall = np.where(time > start + 0.1e-6, np.exp(-(time - start - 0.1e-6) / tau), 1.0)
    return amplitude * rise * fall


def ringing(time, start, amplitude, frequency, rate):
    """A ring from the end of the pulse at start, its envelope exp(rate t): negative dies away."""
    after = np.clip(time - start - 0.1e-6, 0, None)
    return np.where(time > start + 0.1e-6, amplitude * np.exp(rate * after) * np.sin(2 * math.pi * frequency * after), 0)


def ring_files(wells=None, shift=0.0, supply=1.2):
    """Files of bench ring. wells maps a point to its well minus VDD against time; the rest settle
    back after each pulse with no ring."""
    wells = wells or {}
    files = {}
    for point, at in POINTS:
        well = wells.get(point, settled(TIME) + kick(TIME, 1e-6, 2e-3) - kick(TIME, 10e-6, 2e-3))
        files[f"ring_{point}.dat"] = {"time": TIME, "in_cm": np.full_like(TIME, at * supply + shift),
                                      "well_rel": well, "rail": np.full_like(TIME, supply)}
    return files


class PostRing(unittest.TestCase):
    def test_quiet_well_has_no_ring(self):
        code, figures = run_post("post_ring.py", ring_files())
        self.assertEqual(code, 0)
        self.assertEqual(figures["ring_pct"], 0)
        self.assertAlmostEqual(figures["peak_in0500_up_mv"], 2.0, delta=0.01)
        self.assertAlmostEqual(figures["peak_in0538_down_mv"], 2.0, delta=0.05)
        self.assertAlmostEqual(figures["well_in0463_v"], 0.2, places=9)
        self.assertAlmostEqual(figures["in_in0538"], 0.5375, places=9)

    def test_steady_oscillation_swings_twice_its_peak(self):
        # A ring that neither grows nor dies, 3 mV peak at 2 MHz: each swing is 6 mV.
        well = settled(TIME) + ringing(TIME, 1e-6, 3e-3, 2e6, 0.0)
        code, figures = run_post("post_ring.py", ring_files({"in0500": well}))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["ring_in0500_up_pct"], 200, delta=2)
        self.assertAlmostEqual(figures["ring_pct"], 200, delta=2)
        self.assertGreaterEqual(figures["turns_in0500_up"], 15)

    def test_damped_ring_dies_away(self):
        # Damping ratio 0.13 at 1.6 MHz, as a clamp with about 15 degrees of margin.
        rate = -0.13 * 2 * math.pi * 1.6e6
        well = settled(TIME) + ringing(TIME, 1e-6, 3e-3, 1.6e6, rate) - ringing(TIME, 10e-6, 3e-3, 1.6e6, rate)
        code, figures = run_post("post_ring.py", ring_files({"in0463": well}))
        self.assertEqual(code, 0)
        self.assertEqual(figures["ring_in0463_up_pct"], 0)
        self.assertEqual(figures["ring_in0463_down_pct"], 0)

    def test_slowly_dying_ring_in_the_window(self):
        # A 1 MHz ring whose envelope halves every 4 us. Its turns fall every 0.5 us from 0.25 us
        # after it starts at 1.1 us, the last 4 us of the watch open 4.9 us after that, and the
        # peak is the first turn.
        rate = -math.log(2) / 4e-6
        well = settled(TIME) + ringing(TIME, 1e-6, 3e-3, 1e6, rate)
        code, figures = run_post("post_ring.py", ring_files({"in0538": well}))
        self.assertEqual(code, 0)
        expected = 100 * (math.exp(rate * 5.25e-6) + math.exp(rate * 5.75e-6)) / math.exp(rate * 0.25e-6)
        self.assertAlmostEqual(figures["ring_in0538_up_pct"], expected, delta=0.02 * expected)

    def test_growing_ring_exceeds_a_steady_one(self):
        well = settled(TIME) + kick(TIME, 1e-6, 2e-3) + ringing(TIME, 10e-6, 1e-3, 1.5e6, 1e5)
        code, figures = run_post("post_ring.py", ring_files({"in0463": well}))
        self.assertEqual(code, 0)
        self.assertGreater(figures["ring_in0463_down_pct"], 150)

    def test_worst_point_in_both_orders(self):
        strong = settled(TIME) + ringing(TIME, 1e-6, 3e-3, 2e6, 0.0)
        weak = settled(TIME) + kick(TIME, 1e-6, 3e-3) + ringing(TIME, 1e-6, 0.3e-3, 2e6, 0.0)
        for first, second in (("in0463", "in0538"), ("in0538", "in0463")):
            code, figures = run_post("post_ring.py", ring_files({first: strong, second: weak}))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["ring_pct"], figures[f"ring_{first}_up_pct"], places=6)
            self.assertLess(figures[f"ring_{second}_up_pct"], figures[f"ring_{first}_up_pct"] / 2)

    def test_slow_return_without_ring(self):
        # The well returns over 20 us and never turns back.
        well = settled(TIME) + kick(TIME, 1e-6, 2e-3, tau=20e-6) - kick(TIME, 10e-6, 2e-3, tau=20e-6)
        code, figures = run_post("post_ring.py", ring_files({"in0500": well}))
        self.assertEqual(code, 0)
        self.assertEqual(figures["ring_pct"], 0)

    def test_pulse_that_does_not_move_the_well_fails(self):
        code, figures = run_post("post_ring.py", ring_files({"in0500": settled(TIME)}))
        self.assertNotEqual(code, 0)
        self.assertNotIn("ring_pct", figures)

    def test_missing_file_fails(self):
        files = ring_files()
        del files["ring_in0500.dat"]
        code, figures = run_post("post_ring.py", files)
        self.assertNotEqual(code, 0)
        self.assertNotIn("ring_pct", figures)

    def test_garbled_file_fails(self):
        files = ring_files()
        files["ring_in0538.dat"] = " time in_cm well_rel rail\n 0 0.645 0.2 1.2\n 1e-9 0.645 x 1.2\n"
        code, figures = run_post("post_ring.py", files)
        self.assertNotEqual(code, 0)
        self.assertNotIn("ring_pct", figures)

    def test_run_too_short_fails(self):
        files = ring_files()
        keep = TIME < 17e-6
        table = files["ring_in0463.dat"]
        files["ring_in0463.dat"] = {name: column[keep] for name, column in table.items()}
        code, figures = run_post("post_ring.py", files)
        self.assertNotEqual(code, 0)
        self.assertNotIn("ring_pct", figures)

    def test_point_off_the_input_fails(self):
        code, figures = run_post("post_ring.py", ring_files(shift=0.003))
        self.assertNotEqual(code, 0)
        self.assertNotIn("ring_pct", figures)


if __name__ == "__main__":
    unittest.main()
