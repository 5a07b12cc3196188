import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop_measure as lm  # noqa: E402
from loop_measure import MeasureError  # noqa: E402


def write_wrdata(path, columns):
    """A file as ngspice wrdata writes it: complex vectors take two columns under one name."""
    names, values = [], []
    for name, column in columns.items():
        column = np.asarray(column)
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in np.column_stack(values):
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def run_post(script, files):
    with tempfile.TemporaryDirectory() as folder:
        for name, columns in files.items():
            if isinstance(columns, str):
                with open(os.path.join(folder, name), "w") as handle:
                    handle.write(columns)
            else:
                write_wrdata(os.path.join(folder, name), columns)
        result = subprocess.run([sys.executable, os.path.join("benches", script)], cwd=ROOT,
                                env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures


def two_pole(frequency, gain, first, second):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def two_pole_margin(gain, first, second):
    """Unity frequency and phase margin of gain / ((1 + s/p1)(1 + s/p2)), solved exactly."""
    a = 1 / (first ** 2 * second ** 2)
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def injections(loop, source, load):
    """Middlebrook's four quantities for a unilateral loop broken between a source and a load impedance.

    The return side is loop * v_y behind the source impedance, inverted; the driven side is the load.
    Returns v_x, v_y of a 1 V injection and i_x, i_y of a 1 A injection.
    """
    ratio = source / load
    v_y = 1 / (1 + loop + ratio)
    v_x = v_y - 1
    v = 1 / (1 / load + (1 + loop) / source)
    return v_x, v_y, -(1 + loop) * v / source, v / load


FREQUENCY = np.logspace(0, 9, 361)


# FILES

class ReadWrdata(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "data.dat")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)

    def test_complex_and_real_columns(self):
        write_wrdata(self.path, {"frequency": [1.0, 10.0], "v(a)": [1 + 2j, 3 - 4j], "i(vx)": [0.5, 0.25]})
        table = lm.read_wrdata(self.path, ["frequency", "v(a)", "i(vx)"])
        np.testing.assert_allclose(table["v(a)"], [1 + 2j, 3 - 4j])
        np.testing.assert_allclose(table["i(vx)"], [0.5, 0.25])
        self.assertFalse(np.iscomplexobj(table["i(vx)"]))

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            lm.read_wrdata(self.path, ["frequency"])

    def test_empty_file(self):
        self.write("")
        with self.assertRaises(MeasureError):
            lm.read_wrdata(self.path, ["frequency"])

    def test_header_only(self):
        self.write(" time pair\n")
        with self.assertRaises(MeasureError):
            lm.read_wrdata(self.path, ["pair"])

    def test_missing_column(self):
        write_wrdata(self.path, {"time": [0.0, 1.0], "pair": [1.0, 2.0]})
        with self.assertRaises(MeasureError):
            lm.read_wrdata(self.path, ["well_rel"])

    def test_garbled_value(self):
        self.write(" time pair\n 0.0 1.0\n 1.0 1.0e-0x\n")
        with self.assertRaises(MeasureError):
            lm.read_wrdata(self.path, ["pair"])

    def test_short_row(self):
        self.write(" time pair\n 0.0 1.0\n 1.0\n")
        with self.assertRaises(MeasureError):
            lm.read_wrdata(self.path, ["pair"])

    def test_nan(self):
        self.write(" time pair\n 0.0 1.0\n 1.0 nan\n")
        with self.assertRaises(MeasureError):
            lm.read_wrdata(self.path, ["pair"])

    def test_name_three_times(self):
        self.write(" time a a a\n 0 1 2 3\n 1 1 2 3\n")
        with self.assertRaises(MeasureError):
            lm.read_wrdata(self.path, ["a"])

    def test_one_row_where_one_is_enough(self):
        self.write(" yes found\n 1 1\n")
        self.assertEqual(lm.read_wrdata(self.path, ["found"], min_rows=1)["found"][0], 1)


# LOOP GAIN

class DoubleInjection(unittest.TestCase):
    def test_recovers_loop_behind_finite_impedances(self):
        loop = two_pole(FREQUENCY, 300, 1e3, 1e6)
        source = 20e3 + 0 * FREQUENCY
        load = 1 / (1 / 50e3 + 2j * math.pi * FREQUENCY * 1e-12)
        expected = loop * load / (source + load)
        measured = lm.double_injection(*injections(loop, source, load))
        np.testing.assert_allclose(measured, expected, rtol=1e-6)

        # The voltage injection alone reads the loop plus the impedance ratio, 40% high here.
        voltage_only = loop + source / load
        self.assertGreater(abs(voltage_only[0] / expected[0]), 1.3)

    def test_amplitudes_of_the_two_runs_cancel(self):
        loop = two_pole(FREQUENCY, 100, 1e4, 1e7)
        v_x, v_y, i_x, i_y = injections(loop, 1e4, 1e5)
        np.testing.assert_allclose(lm.double_injection(2 * v_x, 2 * v_y, 1e-6 * i_x, 1e-6 * i_y),
                                   lm.double_injection(v_x, v_y, i_x, i_y), rtol=1e-6)

    def test_gate_drawing_no_current(self):
        loop = two_pole(FREQUENCY, 100, 1e4, 1e7)
        v_x, v_y, i_x, _ = injections(loop, 1e4, 1e5)
        np.testing.assert_allclose(lm.double_injection(v_x, v_y, i_x, np.zeros_like(i_x)), -v_x / v_y)

    def test_positive_loop_gives_negative_return_ratio(self):
        loop = -two_pole(FREQUENCY, 5, 1e4, 1e7)
        measured = lm.double_injection(*injections(loop, 1e3, 1e6))
        self.assertLess(measured[0].real, 0)
        self.assertEqual(lm.low_frequency_sign(FREQUENCY, measured), -1)

    def test_lengths_must_agree(self):
        with self.assertRaises(MeasureError):
            lm.double_injection([1, 2], [1, 2], [1, 2], [1])

    def test_nan_raises(self):
        with self.assertRaises(MeasureError):
            lm.double_injection([1, math.nan], [1, 1], [1, 1], [1, 1])


class PhaseMargin(unittest.TestCase):
    def test_two_pole_known_answer(self):
        unity, margin = two_pole_margin(1000, 100, 160e3)
        found_margin, found_unity = lm.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000, 100, 160e3))
        self.assertAlmostEqual(found_margin, margin, delta=0.2)
        self.assertAlmostEqual(found_unity / unity, 1, delta=0.005)
        self.assertAlmostEqual(margin, 61.3, delta=0.1)

    def test_low_margin(self):
        unity, margin = two_pole_margin(1e4, 100, 1e5)
        found_margin, found_unity = lm.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e4, 100, 1e5))
        self.assertAlmostEqual(found_margin, margin, delta=0.2)
        self.assertLess(margin, 20)

    def test_three_poles_beyond_180(self):
        loop = two_pole(FREQUENCY, 1e3, 1e3, 1e4) / (1 + 2j * math.pi * FREQUENCY / (2 * math.pi * 2e4))
        margin, _ = lm.phase_margin(FREQUENCY, loop)
        self.assertLess(margin, 0)

    def crossing_loop(self, phase_points):
        """Three unity crossings at 10^(4/3), 10^2.5 and 10^(11/3) Hz; phase piecewise linear in log frequency."""
        decade = np.linspace(0, 5, 1501)
        level = np.interp(decade, [0, 2, 3, 5], [20, -10, 10, -20])
        phase = np.interp(decade, [0, 4 / 3, 5], phase_points)
        return 10 ** decade, 10 ** (level / 20) * np.exp(1j * np.radians(phase))

    def test_worst_crossing_last(self):
        frequency, loop = self.crossing_loop([-20, -60, -130])
        crossings = lm.unity_crossings(frequency, loop)
        np.testing.assert_allclose([at for at, _ in crossings], 10 ** np.array([4 / 3, 2.5, 11 / 3]), rtol=1e-6)
        margin, unity = lm.phase_margin(frequency, loop)
        self.assertAlmostEqual(margin, 180 - 60 - 70 * (11 / 3 - 4 / 3) / (5 - 4 / 3), places=4)
        self.assertAlmostEqual(unity / 10 ** (11 / 3), 1, places=6)

    def test_worst_crossing_first(self):
        frequency, loop = self.crossing_loop([-20, -150, -60])
        margin, unity = lm.phase_margin(frequency, loop)
        self.assertAlmostEqual(margin, 30, places=4)
        self.assertAlmostEqual(unity / 10 ** (4 / 3), 1, places=6)

    def test_positive_loop_raises(self):
        with self.assertRaises(MeasureError):
            lm.phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1000, 100, 1e6))

    def test_below_one_at_low_frequency_raises(self):
        with self.assertRaises(MeasureError):
            lm.phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 100, 1e6))

    def test_no_crossing_in_sweep_raises(self):
        with self.assertRaises(MeasureError):
            lm.phase_margin(FREQUENCY[:100], two_pole(FREQUENCY[:100], 1e6, 100, 1e6))

    def test_nan_raises(self):
        loop = two_pole(FREQUENCY, 1000, 100, 1e6)
        loop[50] = math.nan
        with self.assertRaises(MeasureError):
            lm.phase_margin(FREQUENCY, loop)

    def test_frequency_must_increase(self):
        with self.assertRaises(MeasureError):
            lm.phase_margin(FREQUENCY[::-1], two_pole(FREQUENCY[::-1], 1000, 100, 1e6))

    def test_sign_of_quadrature_loop_raises(self):
        with self.assertRaises(MeasureError):
            lm.low_frequency_sign(FREQUENCY, 1j * two_pole(FREQUENCY, 1000, 100, 1e6))

    def test_sign_of_negative_feedback(self):
        self.assertEqual(lm.low_frequency_sign(FREQUENCY, two_pole(FREQUENCY, 1000, 100, 1e6)), 1)


# SWEEPS AND TRANSIENTS

class Sweeps(unittest.TestCase):
    x = np.linspace(0.45, 0.55, 41)

    def test_interpolate(self):
        self.assertAlmostEqual(lm.interpolate_at(self.x, 3 * self.x - 1, 0.47), 0.41, places=12)

    def test_interpolate_outside_raises(self):
        with self.assertRaises(MeasureError):
            lm.interpolate_at(self.x, self.x, 0.56)

    def test_extremes_include_interpolated_ends(self):
        low, high = lm.window_extremes(self.x, 2 * self.x, 0.47, 0.53)
        self.assertAlmostEqual(low, 0.94, places=12)
        self.assertAlmostEqual(high, 1.06, places=12)

    def test_extremes_low_first_and_high_first(self):
        for values in (self.x - 0.5, 0.5 - self.x):
            low, high = lm.window_extremes(self.x, values, 0.47, 0.53)
            self.assertAlmostEqual(low, -0.03, places=12)
            self.assertAlmostEqual(high, 0.03, places=12)

    def test_extremes_inside_window(self):
        values = np.sin((self.x - 0.45) / 0.1 * 2 * math.pi)
        low, high = lm.window_extremes(self.x, values, 0.46, 0.54)
        self.assertAlmostEqual(high, 1, places=12)
        self.assertAlmostEqual(low, -1, places=12)

    def test_window_outside_raises(self):
        with self.assertRaises(MeasureError):
            lm.window_extremes(self.x, self.x, 0.44, 0.53)

    def test_deviation_high_side_larger_in_both_orders(self):
        for values in (4.0 + 10 * (self.x - 0.47), 4.0 + 10 * (0.53 - self.x)):
            self.assertAlmostEqual(lm.worst_deviation_pct(self.x, values, 0.47, 0.53, 4.0), 15.0, places=9)

    def test_deviation_low_side_larger_in_both_orders(self):
        for values in (4.0 - 10 * (self.x - 0.47) + 0.2, 4.0 - 10 * (0.53 - self.x) + 0.2):
            self.assertAlmostEqual(lm.worst_deviation_pct(self.x, values, 0.47, 0.53, 4.0), 10.0, places=9)

    def test_crossing_of_falling_and_rising_lines(self):
        well = np.linspace(-0.7, 0.7, 141)
        self.assertAlmostEqual(lm.crossing_at(well, 4.0 - 2.0 * (well - 0.13), 4.0), 0.13, places=9)
        self.assertAlmostEqual(lm.crossing_at(well, 4.0 + 2.0 * (well + 0.25), 4.0), -0.25, places=9)

    def test_crossing_missing_raises(self):
        with self.assertRaises(MeasureError):
            lm.crossing_at(self.x, self.x, 0.6)

    def test_crossing_nan_raises(self):
        values = self.x.copy()
        values[3] = math.nan
        with self.assertRaises(MeasureError):
            lm.crossing_at(self.x, values, 0.5)

    def test_split_nested_sweep(self):
        inner = np.linspace(-0.7, 0.7, 5)
        blocks = lm.split_sweeps(np.concatenate([inner, inner, inner]))
        self.assertEqual(blocks, [(0, 5), (5, 10), (10, 15)])

    def test_split_single_sweep_raises(self):
        with self.assertRaises(MeasureError):
            lm.split_sweeps(np.linspace(0, 1, 5))

    def test_deviation_needs_nominal(self):
        with self.assertRaises(MeasureError):
            lm.worst_deviation_pct(self.x, self.x, 0.47, 0.53, 0)

    def test_x_must_increase(self):
        with self.assertRaises(MeasureError):
            lm.window_extremes(self.x[::-1], self.x, 0.47, 0.53)


class Transients(unittest.TestCase):
    time = np.concatenate((np.linspace(0, 5e-6, 51), np.linspace(5.01e-6, 60e-6, 20000)))

    def first_order(self, tau, start=5e-6, initial=0.0, final=8e-6):
        after = np.clip(self.time - start, 0, None)
        return final + (initial - final) * np.exp(-after / tau)

    def test_first_order_rise(self):
        value = self.first_order(2e-6)
        settle = lm.settling_time(self.time, value, 5e-6, 8e-6)
        self.assertAlmostEqual(settle / (2e-6 * math.log(10)), 1, delta=0.003)

    def test_first_order_fall(self):
        value = self.first_order(1e-6, initial=24e-6)
        settle = lm.settling_time(self.time, value, 5e-6, 8e-6)
        self.assertAlmostEqual(settle / (1e-6 * math.log(20)), 1, delta=0.003)

    def test_last_exit_counts_not_first_entry(self):
        time = np.array([0, 1, 2, 3, 4, 10.0])
        value = np.array([0, 1.05, 1.3, 1.0, 1.0, 1.0])
        self.assertAlmostEqual(lm.settling_time(time, value, 0, 1.0), 2 + 0.2 / 0.3, places=12)

    def test_within_band_from_start(self):
        self.assertEqual(lm.settling_time(self.time, np.full_like(self.time, 8e-6), 5e-6, 8e-6), 0.0)

    def test_not_settled_raises(self):
        value = self.first_order(100e-6)
        with self.assertRaises(MeasureError):
            lm.settling_time(self.time, value, 5e-6, 8e-6)

    def test_zero_final_raises(self):
        with self.assertRaises(MeasureError):
            lm.settling_time(self.time, self.first_order(1e-6), 5e-6, 0.0)

    def test_time_mean_of_ramp_on_uneven_steps(self):
        time = np.array([0, 0.1, 0.15, 0.7, 1.0])
        self.assertAlmostEqual(lm.time_mean(time, 2 * time, 0.2, 0.8), 1.0, places=12)

    def test_rising_crossing(self):
        time = np.linspace(0, 10e-6, 1001)
        enable = np.clip((time - 5e-6) / 10e-9, 0, 1) * 1.2
        self.assertAlmostEqual(lm.rising_crossing(time, enable, 0.6), 5.005e-6, delta=1e-10)

    def test_no_rising_crossing(self):
        time = np.linspace(0, 1, 11)
        with self.assertRaises(MeasureError):
            lm.rising_crossing(time, 1 - time, 0.5)

    def test_edges_of_a_pulse(self):
        time = np.array([0, 1, 2, 3, 4, 5.0])
        value = np.array([0, 0, 1.2, 1.2, 0, 0])
        self.assertEqual(lm.edges(time, value, 0.3), [(1.25, 1), (3.75, -1)])

    def test_edges_falling_first(self):
        time = np.array([0, 1, 2, 3, 4.0])
        value = np.array([1.2, 0, 0, 1.2, 1.2])
        self.assertEqual(lm.edges(time, value, 0.6), [(0.5, -1), (2.5, 1)])

    def test_no_edges(self):
        time = np.linspace(0, 1, 11)
        self.assertEqual(lm.edges(time, np.full_like(time, 1.2), 0.6), [])

    def test_edges_nan_raises(self):
        time = np.linspace(0, 1, 3)
        with self.assertRaises(MeasureError):
            lm.edges(time, np.array([0, np.nan, 1.2]), 0.6)


# POST SCRIPTS

POINTS = ("in0463", "in0475", "in0488", "in0500", "in0513", "in0525", "in0538")
INPUTS = (0.4625, 0.475, 0.4875, 0.5, 0.5125, 0.525, 0.5375)
SIGNAL = (50, 1e4, 2e6)
COMMON = (30, 3e4, 5e6)
WELL = (300, 1e3, 3e6)
CLAMP_OFF = (1e-3, 1e3, 3e6)  # a clamp inside its knee


def stb_loop_files(name, loop):
    """Injection files of one loop, a unilateral loop behind 10 kOhm into 1 MOhm."""
    v_x, v_y, i_x, i_y = injections(loop, 1e4, 1e6)
    kind = name.rsplit("_", 1)[0] if name.startswith("clamp") else name.split("_")[0]
    nodes, meters, pair = {"sig": (("fb", "sum"), ("vret", "vinj"), -1), "cm": (("drv", "out"), ("vretc", "vinjc"), 1),
                           "well": (("ea_out", "well"), ("vretw", "vinjw"), 0),
                           "clamp_hi": (("clamp_hi", "ea_out"), ("vreth", "vinjh"), 0),
                           "clamp_lo": (("clamp_lo", "ea_out"), ("vretl", "vinjl"), 0)}[kind]
    # Antiphase probes see half the differential quantity on each side, in-phase probes half
    # the common-mode sum.
    if pair:
        voltages = {f"v({nodes[0]}_p)": v_x / 2, f"v({nodes[0]}_n)": pair * v_x / 2,
                    f"v({nodes[1]}_p)": v_y / 2, f"v({nodes[1]}_n)": pair * v_y / 2}
        currents = {f"i({meters[0]}p)": i_x / 2, f"i({meters[0]}n)": pair * i_x / 2,
                    f"i({meters[1]}p)": -i_y / 2, f"i({meters[1]}n)": -pair * i_y / 2}
    else:
        voltages = {f"v({nodes[0]})": v_x, f"v({nodes[1]})": v_y}
        currents = {f"i({meters[0]})": i_x, f"i({meters[1]})": -i_y}
    return {f"stb_{name}_v.dat": {"frequency": FREQUENCY, **voltages},
            f"stb_{name}_i.dat": {"frequency": FREQUENCY, **currents}}


def stb_files(loops=None, shift=0.0):
    """Files of bench stb. loops maps a loop and point (say "cm_in0500") to its return ratio; the
    rest are two-pole loops of SIGNAL, COMMON and WELL, and clamps inside their knees. shift moves
    every input off its point (V)."""
    loops = loops or {}
    files = {}
    for point, at in zip(POINTS, INPUTS):
        # One step is the input moving by 0.0375 VDD, half the range.
        step = (at - 0.5) / 0.0375
        files[f"stb_op_{point}.dat"] = {"yes": [1.0], "in_cm": [at * 1.2 + shift],
                                        "gate_cm": [(0.8 * at + 0.1) * 1.2], "out_cm": [0.6 - 0.01 * step],
                                        "well_rel": [0.1 - 0.2 * step], "rail": [1.2], "m5_vgs": [0.43 + 0.01 * step],
                                        "m5_vds": [0.6], "m6_vsg": [0.48 - 0.02 * step], "m6_vsd": [0.59]}
        for kind, args in (("sig", SIGNAL), ("cm", COMMON), ("well", WELL), ("clamp_hi", CLAMP_OFF), ("clamp_lo", CLAMP_OFF)):
            name = f"{kind}_{point}"
            files.update(stb_loop_files(name, loops.get(name, two_pole(FREQUENCY, *args))))
    return files


def crossing_of(loop, low, high):
    """Frequency in (low, high) where |loop(f)| is 1, by bisection in log frequency, and its phase."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (abs(loop(low)) - 1) * (abs(loop(middle)) - 1) <= 0:
            high = middle
        else:
            low = middle
    return low, math.degrees(np.angle(loop(low)))


class PostStb(unittest.TestCase):
    def test_every_loop_at_every_point(self):
        # Behind 10 kOhm into 1 MOhm, each loop reads 1/1.01 of the two-pole gain.
        code, figures = run_post("post_stb.py", stb_files())
        self.assertEqual(code, 0)
        for point in POINTS:
            for kind, args in (("sig", SIGNAL), ("cm", COMMON), ("well", WELL)):
                unity, margin = two_pole_margin(args[0] / 1.01, *args[1:])
                self.assertAlmostEqual(figures[f"pm_{kind}_{point}_deg"], margin, delta=0.3)
                self.assertAlmostEqual(figures[f"{kind}_{point}_unity_khz"] / (unity / 1e3), 1, delta=0.01)
                self.assertAlmostEqual(figures[f"{kind}_{point}_gain_db"], 20 * math.log10(args[0] / 1.01), delta=0.01)
                self.assertEqual(figures[f"{kind}_{point}_sign"], 1)
        self.assertAlmostEqual(figures["gate_in0463"], 0.47, places=9)
        self.assertAlmostEqual(figures["gate_in0538"], 0.53, places=9)
        self.assertAlmostEqual(figures["out_cm_in0463_mv"], 10, places=6)
        self.assertAlmostEqual(figures["out_cm_in0538_mv"], -10, places=6)
        self.assertAlmostEqual(figures["well_in0538_v"], -0.1, places=9)
        self.assertAlmostEqual(figures["in_in0538"], 0.5375, places=9)
        self.assertAlmostEqual(figures["m5_vgs_in0538_v"], 0.44, places=9)
        self.assertAlmostEqual(figures["m5_vds_in0463_v"], 0.6, places=9)
        self.assertAlmostEqual(figures["m6_vsg_in0538_v"], 0.46, places=9)
        self.assertAlmostEqual(figures["m6_vsd_in0500_v"], 0.59, places=9)
        self.assertEqual(figures["ea_crossing_points"], len(POINTS))
        self.assertEqual(figures["clamp_hi_crossing_points"], 0)
        self.assertEqual(figures["clamp_lo_crossing_points"], 0)
        self.assertEqual(figures["clamp_lo_in0500_crossings"], 0)
        self.assertNotIn("pm_clamp_hi_deg", figures)
        self.assertAlmostEqual(figures["pm_ea_deg"], figures["pm_well_deg"], places=9)

    def test_worst_point_in_both_orders(self):
        # Margins fall from 0.47 to 0.53 VDD for the signal loop and rise for the others, then
        # the other way round.
        gains = (20, 30, 45, 60, 90, 130, 180)
        for order in (1, -1):
            loops = {}
            for index, point in enumerate(POINTS):
                gain = gains[::order][index]
                loops[f"sig_{point}"] = two_pole(FREQUENCY, gain, 1e4, 2e6)
                loops[f"cm_{point}"] = two_pole(FREQUENCY, gains[::-order][index], 3e4, 5e6)
                loops[f"well_{point}"] = two_pole(FREQUENCY, gains[::-order][index] * 5, 1e3, 3e6)
            code, figures = run_post("post_stb.py", stb_files(loops))
            self.assertEqual(code, 0)
            worst_sig = two_pole_margin(180 / 1.01, 1e4, 2e6)[1]
            worst_cm = two_pole_margin(180 / 1.01, 3e4, 5e6)[1]
            worst_well = two_pole_margin(900 / 1.01, 1e3, 3e6)[1]
            self.assertAlmostEqual(figures["pm_sig_deg"], worst_sig, delta=0.3)
            self.assertAlmostEqual(figures["pm_cm_deg"], worst_cm, delta=0.3)
            self.assertAlmostEqual(figures["pm_well_deg"], worst_well, delta=0.3)
            self.assertLess(figures["pm_sig_deg"], two_pole_margin(20 / 1.01, 1e4, 2e6)[1] - 10)

    def test_clamped_well_has_no_crossing(self):
        loops = {"well_in0463": two_pole(FREQUENCY, 0.5, 1e3, 3e6), "well_in0538": -two_pole(FREQUENCY, 0.3, 1e3, 3e6)}
        code, figures = run_post("post_stb.py", stb_files(loops))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["well_in0463_gain_db"], 20 * math.log10(0.5 / 1.01), delta=0.01)
        self.assertEqual(figures["well_in0463_crossings"], 0)
        self.assertEqual(figures["well_in0538_crossings"], 0)
        self.assertNotIn("pm_well_in0463_deg", figures)
        self.assertEqual(figures["ea_crossing_points"], len(POINTS) - 2)
        self.assertAlmostEqual(figures["pm_well_deg"], two_pole_margin(300 / 1.01, 1e3, 3e6)[1], delta=0.3)

    def test_well_with_a_band_above_one_is_judged(self):
        # Below 1 at low frequency, above 1 from about 15 kHz to 8 MHz.
        def loop(frequency):
            s = 2j * math.pi * np.asarray(frequency)
            return 0.8 * (1 + s / (2 * math.pi * 2e4)) / ((1 + s / (2 * math.pi * 2e5)) * (1 + s / (2 * math.pi * 1e6)))
        code, figures = run_post("post_stb.py", stb_files({"well_in0500": loop(FREQUENCY)}))
        self.assertEqual(code, 0)
        unity, phase = crossing_of(lambda f: loop(f) / 1.01, 3e5, 1e8)
        self.assertAlmostEqual(figures["well_in0500_unity_khz"] / (unity / 1e3), 1, delta=0.01)
        self.assertAlmostEqual(figures["pm_well_in0500_deg"], 180 + phase, delta=0.3)
        self.assertEqual(figures["ea_crossing_points"], len(POINTS))

    def test_positive_well_with_a_band_above_one_fails(self):
        s = 2j * math.pi * FREQUENCY
        loop = -0.8 * (1 + s / (2 * math.pi * 2e4)) / ((1 + s / (2 * math.pi * 2e5)) * (1 + s / (2 * math.pi * 1e6)))
        code, figures = run_post("post_stb.py", stb_files({"well_in0500": loop}))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures["well_in0500_sign"], -1)
        self.assertNotIn("pm_well_deg", figures)

    def test_well_without_any_crossing_fails(self):
        loops = {f"well_{point}": two_pole(FREQUENCY, 0.5, 1e3, 3e6) for point in POINTS}
        code, figures = run_post("post_stb.py", stb_files(loops))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures["ea_crossing_points"], 0)
        self.assertEqual(figures["clamp_lo_crossing_points"], 0)
        self.assertNotIn("pm_well_deg", figures)

    def test_clamp_loop_where_it_holds_the_well(self):
        # The lower clamp holds the well at 0.5375 VDD, where the error amplifier's loop has no
        # gain, and the upper clamp at 0.4625 VDD beside a crossing of the error amplifier's.
        lower, upper = (20, 3e5, 1e6), (8, 2e5, 4e5)
        loops = {"well_in0538": two_pole(FREQUENCY, 0.05, 1e3, 3e6), "clamp_lo_in0538": two_pole(FREQUENCY, *lower),
                 "clamp_hi_in0463": two_pole(FREQUENCY, *upper)}
        code, figures = run_post("post_stb.py", stb_files(loops))
        self.assertEqual(code, 0)
        unity, lower_margin = two_pole_margin(lower[0] / 1.01, *lower[1:])
        self.assertAlmostEqual(figures["pm_clamp_lo_in0538_deg"], lower_margin, delta=0.3)
        self.assertAlmostEqual(figures["clamp_lo_in0538_unity_khz"] / (unity / 1e3), 1, delta=0.01)
        self.assertAlmostEqual(figures["clamp_lo_in0538_gain_db"], 20 * math.log10(lower[0] / 1.01), delta=0.01)
        upper_margin = two_pole_margin(upper[0] / 1.01, *upper[1:])[1]
        self.assertAlmostEqual(figures["pm_clamp_hi_deg"], upper_margin, delta=0.3)
        self.assertEqual(figures["clamp_lo_crossing_points"], 1)
        self.assertEqual(figures["clamp_hi_crossing_points"], 1)
        self.assertEqual(figures["ea_crossing_points"], len(POINTS) - 1)
        self.assertLess(lower_margin, upper_margin - 5)
        self.assertAlmostEqual(figures["pm_well_deg"], lower_margin, delta=0.3)

    def test_worst_of_the_three_well_loops_in_both_orders(self):
        # A clamp's loop below the error amplifier's margin, then above it, on either clamp.
        ea_margin = two_pole_margin(WELL[0] / 1.01, *WELL[1:])[1]
        for clamp in ("clamp_hi", "clamp_lo"):
            for gain, worse in ((30, True), (2, False)):
                loop = two_pole(FREQUENCY, gain, 1e5, 1e6)
                code, figures = run_post("post_stb.py", stb_files({f"{clamp}_in0500": loop}))
                self.assertEqual(code, 0)
                clamp_margin = two_pole_margin(gain / 1.01, 1e5, 1e6)[1]
                self.assertNotAlmostEqual(clamp_margin, ea_margin, delta=5)
                self.assertEqual(clamp_margin < ea_margin, worse)
                self.assertAlmostEqual(figures[f"pm_{clamp}_deg"], clamp_margin, delta=0.3)
                self.assertAlmostEqual(figures["pm_ea_deg"], ea_margin, delta=0.3)
                self.assertAlmostEqual(figures["pm_well_deg"], min(clamp_margin, ea_margin), delta=0.3)

    def test_clamp_alone_crossing_is_enough(self):
        loops = {f"well_{point}": two_pole(FREQUENCY, 0.05, 1e3, 3e6) for point in POINTS}
        loops["clamp_hi_in0500"] = two_pole(FREQUENCY, 20, 3e5, 1e6)
        code, figures = run_post("post_stb.py", stb_files(loops))
        self.assertEqual(code, 0)
        self.assertEqual(figures["ea_crossing_points"], 0)
        self.assertNotIn("pm_ea_deg", figures)
        self.assertAlmostEqual(figures["pm_well_deg"], two_pole_margin(20 / 1.01, 3e5, 1e6)[1], delta=0.3)

    def test_positive_clamp_loop_fails(self):
        for name in ("clamp_hi_in0463", "clamp_lo_in0538"):
            code, figures = run_post("post_stb.py", stb_files({name: -two_pole(FREQUENCY, 3, 1e4, 3e6)}))
            self.assertNotEqual(code, 0)
            self.assertEqual(figures[f"{name}_sign"], -1)
            self.assertNotIn("pm_well_deg", figures)

    def test_positive_feedback_above_one_fails(self):
        for name in ("cm_in0500", "well_in0538", "sig_in0463"):
            code, figures = run_post("post_stb.py", stb_files({name: -two_pole(FREQUENCY, 3, 1e4, 3e6)}))
            self.assertNotEqual(code, 0)
            self.assertEqual(figures[f"{name}_sign"], -1)
            self.assertNotIn(f"pm_{name}_deg", figures)
            self.assertNotIn(f"pm_{name.split('_')[0]}_deg", figures)

    def test_signal_and_common_mode_below_one_fail(self):
        for name in ("sig_in0500", "cm_in0538"):
            code, figures = run_post("post_stb.py", stb_files({name: two_pole(FREQUENCY, 0.5, 1e4, 3e6)}))
            self.assertNotEqual(code, 0)
            self.assertNotIn(f"pm_{name.split('_')[0]}_deg", figures)

    def test_missing_file_fails(self):
        for name in ("stb_cm_in0500_i.dat", "stb_op_in0538.dat", "stb_well_in0463_v.dat", "stb_clamp_hi_in0500_i.dat",
                     "stb_clamp_lo_in0538_v.dat"):
            files = stb_files()
            del files[name]
            code, figures = run_post("post_stb.py", files)
            self.assertNotEqual(code, 0)
            self.assertNotIn("pm_cm_deg", figures)
            self.assertNotIn("pm_well_deg", figures)

    def test_point_off_the_input_fails(self):
        code, figures = run_post("post_stb.py", stb_files(shift=0.003))
        self.assertNotEqual(code, 0)
        self.assertNotIn("gate_in0463", figures)
        self.assertNotIn("pm_sig_deg", figures)

    def test_point_within_a_millivolt_is_kept(self):
        code, figures = run_post("post_stb.py", stb_files(shift=0.0008))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["in_in0500"], 0.5 + 0.0008 / 1.2, places=5)

    def test_garbled_file_fails(self):
        files = stb_files()
        files["stb_sig_in0500_v.dat"] = " frequency v(fb_p) v(fb_p)\n 1.0 0.5 x\n 2.0 0.5 0.1\n"
        code, figures = run_post("post_stb.py", files)
        self.assertNotEqual(code, 0)
        self.assertNotIn("pm_sig_deg", figures)


CM_POINTS = (("in0463", 0.4625), ("in0500", 0.5), ("in0538", 0.5375))


class PostCm(unittest.TestCase):
    def sweep(self, slope, well_slope, need_slope=-5.0, need_reach=0.7, out_error=lambda position: 0 * position,
              hi_sink=lambda position: 0 * position, lo_source=lambda position: 0 * position, grid=(0.45, 0.55)):
        # Input common mode at the pins from 0.455 to 0.545 VDD at 1.2 V; the gates sit at 0.8 of
        # it plus 0.1 VDD.
        position = np.linspace(0.455, 0.545, 37)
        in_cm = position * 1.2
        sum_cm = 0.8 * in_cm + 0.1 * 1.2
        rail = np.full_like(in_cm, 1.2)
        files = {"cm_sweep.dat": {"v-sweep": in_cm - 0.001, "in_cm": in_cm, "sum_cm": sum_cm,
                                  "pair": 8e-6 * (1 + slope * (position - 0.5)),
                                  "well_rel": 0.1 + well_slope * (position - 0.5), "rail": rail,
                                  "hi_sink": hi_sink(position), "lo_source": lo_source(position)},
                 "cm_out.dat": {"v-sweep": in_cm - 0.001, "in_cm": in_cm, "out_cm": 0.6 + out_error(position), "rail": rail}}
        # The input stage alone over gates from grid[0] to grid[1] VDD: the well from -0.6 V to
        # need_reach. The pair current falls by 3% for each 10 mV of well and is nominal at the
        # well that the gate needs, which moves by need_slope per VDD of input.
        wells = np.linspace(-0.6, need_reach, 181)
        columns = {"v-sweep": [], "gate_cm": [], "pair": [], "well_rel": [], "rail": []}
        for gate in np.arange(grid[0], grid[1] + 1e-9, 0.01):
            need = 0.1 + need_slope * ((gate - 0.1) / 0.8 - 0.5)
            columns["v-sweep"].append(wells)
            columns["gate_cm"].append(np.full_like(wells, gate * 1.2))
            columns["pair"].append(8e-6 * (1 - 3.0 * (wells - need)))
            columns["well_rel"].append(wells)
            columns["rail"].append(np.full_like(wells, 1.2))
        files["cm_need.dat"] = {name: np.concatenate(parts) for name, parts in columns.items()}
        return files

    def test_well_needed_in_both_slopes(self):
        for need_slope in (-5.0, 4.0):
            code, figures = run_post("post_cm.py", self.sweep(0.0, 1.0, need_slope=need_slope))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["well_need_in0463_v"], 0.1 - need_slope * 0.0375, places=4)
            self.assertAlmostEqual(figures["well_need_in0500_v"], 0.1, places=4)
            self.assertAlmostEqual(figures["well_need_in0538_v"], 0.1 + need_slope * 0.0375, places=4)

    def test_well_needed_beyond_the_sweep_fails(self):
        code, figures = run_post("post_cm.py", self.sweep(0.0, 1.0, need_reach=0.2))
        self.assertNotEqual(code, 0)
        self.assertNotIn("well_need_in0538_v", figures)

    def test_gates_outside_the_grid_fail(self):
        code, figures = run_post("post_cm.py", self.sweep(0.0, 1.0, grid=(0.48, 0.55)))
        self.assertNotEqual(code, 0)
        self.assertNotIn("well_need_in0463_v", figures)

    def test_rising_and_falling_current(self):
        for slope in (2.0, -2.0):
            code, figures = run_post("post_cm.py", self.sweep(slope, -5.0))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["i_dev_pct"], 7.5, places=3)
            self.assertAlmostEqual(figures["i_cm_in0500_ua"], 4.0, places=4)
            self.assertAlmostEqual(figures["i_cm_in0538_ua"], 4.0 * (1 + slope * 0.0375), places=4)

    def test_gate_common_mode_at_each_point(self):
        code, figures = run_post("post_cm.py", self.sweep(0.0, 1.0))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["gate_in0463"], 0.47, places=9)
        self.assertAlmostEqual(figures["gate_in0500"], 0.50, places=9)
        self.assertAlmostEqual(figures["gate_in0538"], 0.53, places=9)

    def test_well_extremes_in_both_orders(self):
        for well_slope in (-4.0, 4.0):
            code, figures = run_post("post_cm.py", self.sweep(0.0, well_slope))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["well_lo_v"], 0.1 - 0.15, places=5)
            self.assertAlmostEqual(figures["well_hi_v"], 0.1 + 0.15, places=5)
            self.assertAlmostEqual(figures["well_in0463_v"], 0.1 - well_slope * 0.0375, places=5)

    def test_clamp_currents_and_their_largest_total(self):
        # The upper clamp sinks 30 nA at the low end and the lower one sources 10 nA at the high
        # end, falling linearly to zero at mid-range; then the other way round.
        for upper, lower in ((30e-9, 10e-9), (10e-9, 30e-9)):
            code, figures = run_post("post_cm.py", self.sweep(
                0.0, 1.0, hi_sink=lambda x: upper * np.clip((0.5 - x) / 0.0375, 0, None),
                lo_source=lambda x: lower * np.clip((x - 0.5) / 0.0375, 0, None)))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["clamp_na"], max(upper, lower) * 1e9, places=6)
            self.assertAlmostEqual(figures["clamp_hi_sink_in0463_na"], upper * 1e9, places=6)
            self.assertAlmostEqual(figures["clamp_lo_source_in0538_na"], lower * 1e9, places=6)
            self.assertAlmostEqual(figures["clamp_hi_sink_in0538_na"], 0.0, places=9)

    def test_clamp_current_of_either_sign_adds_up(self):
        # A lower clamp that sinks counts by its size, and both clamps together.
        code, figures = run_post("post_cm.py", self.sweep(0.0, 1.0, hi_sink=lambda x: 2e-9 + 0 * x,
                                                            lo_source=lambda x: -3e-9 + 0 * x))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["clamp_na"], 5.0, places=6)
        self.assertAlmostEqual(figures["clamp_lo_source_in0500_na"], -3.0, places=6)

    def test_clamp_current_outside_window_ignored(self):
        code, figures = run_post("post_cm.py", self.sweep(0.0, 1.0, lo_source=lambda x: 1e-6 * (x > 0.54)))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["clamp_na"], 0.0, places=9)

    def test_missing_clamp_column_fails(self):
        files = self.sweep(0.0, 1.0)
        del files["cm_sweep.dat"]["lo_source"]
        code, figures = run_post("post_cm.py", files)
        self.assertNotEqual(code, 0)
        self.assertNotIn("clamp_na", figures)

    def test_sweep_too_narrow_fails(self):
        files = self.sweep(1.0, 1.0)
        for name, column in files["cm_sweep.dat"].items():
            files["cm_sweep.dat"][name] = column[5:]
        code, _ = run_post("post_cm.py", files)
        self.assertNotEqual(code, 0)

    def test_missing_file_fails(self):
        code, figures = run_post("post_cm.py", {})
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_well_sweep_fails(self):
        files = self.sweep(0.0, 1.0)
        del files["cm_need.dat"]
        code, figures = run_post("post_cm.py", files)
        self.assertNotEqual(code, 0)
        self.assertNotIn("well_need_in0500_v", figures)

    def test_output_error_larger_low_and_high(self):
        for slope in (0.5, -0.5):
            code, figures = run_post("post_cm.py", self.sweep(0.0, 1.0, out_error=lambda x: -0.02 + slope * (x - 0.5)))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["out_cm_err_mv"], 20 + 37.5 * 0.5, places=6)
            self.assertAlmostEqual(figures["out_cm_in0463_mv"], -20 - slope * 37.5, places=6)
            self.assertAlmostEqual(figures["out_cm_in0500_mv"], -20, places=6)
            self.assertAlmostEqual(figures["out_cm_in0538_mv"], -20 + slope * 37.5, places=6)

    def test_output_error_peak_inside_window(self):
        code, figures = run_post("post_cm.py", self.sweep(0.0, 1.0, out_error=lambda x: 0.04 * np.exp(-((x - 0.4925) / 0.001) ** 2)))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["out_cm_err_mv"], 40.0, places=3)

    def test_output_error_outside_window_ignored(self):
        code, figures = run_post("post_cm.py", self.sweep(0.0, 1.0, out_error=lambda x: 0.3 * (x > 0.54)))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["out_cm_err_mv"], 0.0, places=9)

    def test_output_file_missing_or_garbled_fails(self):
        for text in (None, " in_cm out_cm rail\n 0.56 0.6 1.2\n 0.57 zero 1.2\n"):
            files = self.sweep(0.0, 1.0)
            if text is None:
                del files["cm_out.dat"]
            else:
                files["cm_out.dat"] = text
            code, figures = run_post("post_cm.py", files)
            self.assertNotEqual(code, 0)
            self.assertNotIn("out_cm_err_mv", figures)

    def test_output_sweep_too_narrow_fails(self):
        files = self.sweep(0.0, 1.0)
        for name, column in files["cm_out.dat"].items():
            files["cm_out.dat"][name] = column[:-5]
        code, figures = run_post("post_cm.py", files)
        self.assertNotEqual(code, 0)
        self.assertNotIn("out_cm_err_mv", figures)


class PostStartup(unittest.TestCase):
    def files(self, tau, stop=65e-6, bias33=0.4e-6):
        time = np.concatenate((np.linspace(0, 5e-6, 51), np.linspace(5.002e-6, stop, 12000)))
        enable = np.clip((time - 5e-6) / 10e-9, 0, 1) * 1.2
        after = np.clip(time - 5.005e-6, 0, None)
        pair = 8e-6 * (1 - np.exp(-after / tau)) + 1e-12
        return {"startup_tran.dat": {"time": time, "pair": pair, "well_rel": np.interp(after, [0, 1e-6, 3e-6, stop], [0, 0.2, -0.1, -0.1]),
                                     "enable": enable, "rail": np.full_like(time, 1.2),
                                     "idd": 30e-6 * (time > 5e-6) + 1e-6, "idd33": np.full_like(time, 1.5e-6)},
                "startup_op.dat": {"yes": [1.0], "idd_op": [31e-6], "idd33_op": [1.6e-6], "pair_op": [8e-6],
                                   "idd33_bias_op": [bias33]}}

    def test_first_order_settling(self):
        code, figures = run_post("post_startup.py", self.files(3e-6))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["settle_us"], 3 * math.log(10), delta=0.02)
        self.assertAlmostEqual(figures["idd_ua"], 31.0, places=3)
        self.assertAlmostEqual(figures["idd33_ua"], 1.5, places=4)
        self.assertAlmostEqual(figures["pair_final_ua"], 8.0, places=3)
        self.assertAlmostEqual(figures["well_peak_v"], 0.2, places=2)
        self.assertAlmostEqual(figures["well_low_v"], -0.1, places=3)
        self.assertAlmostEqual(figures["idd33_op_ua"], 1.6, places=6)
        self.assertAlmostEqual(figures["idd33_bias_ua"], 0.4, places=6)
        self.assertAlmostEqual(figures["idd33_rest_ua"], 1.2, places=6)
        self.assertAlmostEqual(figures["idd33_bias_pct"], 25.0, places=4)

    def test_bias_share_beyond_the_total_or_negative_fails(self):
        for bias33 in (1.7e-6, -0.1e-6):
            code, figures = run_post("post_startup.py", self.files(3e-6, bias33=bias33))
            self.assertNotEqual(code, 0)
            self.assertNotIn("idd33_bias_ua", figures)

    def test_still_drifting_fails(self):
        code, figures = run_post("post_startup.py", self.files(80e-6))
        self.assertNotEqual(code, 0)
        self.assertNotIn("settle_us", figures)

    def test_missing_operating_point_fails(self):
        files = self.files(3e-6)
        del files["startup_op.dat"]
        code, _ = run_post("post_startup.py", files)
        self.assertNotEqual(code, 0)

    def test_missing_bias_column_fails(self):
        files = self.files(3e-6)
        del files["startup_op.dat"]["idd33_bias_op"]
        code, figures = run_post("post_startup.py", files)
        self.assertNotEqual(code, 0)
        self.assertNotIn("idd33_op_ua", figures)


class PostOpstart(unittest.TestCase):
    ENABLED = {"rail": 1.2, "rail33": 3.3, "en33": 3.3, "en_i": 1.2, "bias_line": 0.42, "reference": 0.42,
               "pair": 8.04e-6, "well_rel": -0.002, "idd": 31.7e-6, "idd33": 2.0e-6}

    def files(self, **change):
        point = dict(self.ENABLED, **change)
        return {"opstart.dat": {"yes": [1.0], **{name: [value] for name, value in point.items()}}}

    def test_enabled(self):
        code, figures = run_post("post_opstart.py", self.files())
        self.assertEqual(code, 0)
        self.assertEqual(figures["enabled"], 1)
        self.assertAlmostEqual(figures["pair_ua"], 8.04, places=6)
        self.assertAlmostEqual(figures["en33_v"], 3.3, places=6)
        self.assertAlmostEqual(figures["idd33_ua"], 2.0, places=6)

    def test_each_disabled_sign_reads_zero(self):
        for change in ({"en33": 0.0}, {"en33": 2.9}, {"en_i": 0.01}, {"bias_line": 0.0}, {"pair": 1.9e-6},
                       {"pair": -8e-6}):
            with self.subTest(change):
                code, figures = run_post("post_opstart.py", self.files(**change))
                self.assertEqual(code, 0)
                self.assertEqual(figures["enabled"], 0)

    def test_just_inside_each_threshold_reads_one(self):
        code, figures = run_post("post_opstart.py", self.files(en33=2.98, en_i=1.09, bias_line=0.38, pair=2.1e-6))
        self.assertEqual(code, 0)
        self.assertEqual(figures["enabled"], 1)

    def test_reference_absent_fails(self):
        code, figures = run_post("post_opstart.py", self.files(reference=0.05, bias_line=0.05))
        self.assertNotEqual(code, 0)
        self.assertNotIn("enabled", figures)

    def test_missing_or_garbled_file_fails(self):
        files = self.files()
        del files["opstart.dat"]["bias_line"]
        for case in ({}, files, {"opstart.dat": " rail en33\n 1.2 high\n"}):
            code, figures = run_post("post_opstart.py", case)
            self.assertNotEqual(code, 0)
            self.assertNotIn("enabled", figures)


def pulse_train(time, corners, high=1.2):
    """en from (time, level) corners, the form of a PWL source."""
    points, levels = zip(*corners)
    return np.interp(time, points, levels) * high


class PostEnableoff(unittest.TestCase):
    CORNERS = [(0, 0), (1e-6, 0), (1.01e-6, 1), (20e-6, 1), (20.01e-6, 0), (30e-6, 0), (30.01e-6, 1),
               (50e-6, 1), (50.01e-6, 0), (50.03e-6, 0), (50.04e-6, 1), (70e-6, 1), (70.01e-6, 0),
               (70.15e-6, 0), (70.16e-6, 1), (90e-6, 1), (90.01e-6, 0), (92e-6, 0), (92.01e-6, 1),
               (110e-6, 1), (110.01e-6, 0), (112e-6, 0), (112.01e-6, 1), (113e-6, 1), (113.01e-6, 0),
               (120e-6, 0), (120.01e-6, 1), (140e-6, 1)]

    def files(self, slow_rise, peak_at, dip_at):
        """The pair settles with tau 1 us after each rise, 2 us after the one at slow_rise."""
        time = np.unique(np.round(np.concatenate((np.linspace(0, 140e-6, 28001), [at for at, _ in self.CORNERS])), 12))
        enable = pulse_train(time, self.CORNERS)
        pair = np.zeros_like(time)
        crossings = lm.edges(time, enable, 0.6)
        for index, (at, direction) in enumerate(crossings):
            if direction < 0:
                continue
            stop = crossings[index + 1][0] if index + 1 < len(crossings) else time[-1] + 1
            tau = 2e-6 if abs(at - slow_rise) < 1e-7 else 1e-6
            inside = (time >= at) & (time < stop)
            pair[inside] = 8e-6 * (1 - np.exp(-(time[inside] - at) / tau))
        well = (0.45 * np.exp(-((time - 3e-6) / 0.3e-6) ** 2)
                + 0.3 * np.exp(-((time - peak_at) / 0.2e-6) ** 2)
                - 0.2 * np.exp(-((time - dip_at) / 0.2e-6) ** 2))
        return {"enableoff.dat": {"time": time, "pair": pair, "well_rel": well, "enable": enable,
                                  "rail": np.full_like(time, 1.2)}}

    def test_peak_then_dip(self):
        code, figures = run_post("post_enableoff.py", self.files(70.155e-6, 60e-6, 80e-6))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["well_peak_v"], 0.3, places=3)
        self.assertAlmostEqual(figures["well_low_v"], -0.2, places=3)
        self.assertAlmostEqual(figures["well_off_v"], 0.0, places=6)
        self.assertAlmostEqual(figures["pair_off_ua"], 0.0, places=6)
        self.assertEqual(figures["quick_reenables"], 3)
        self.assertAlmostEqual(figures["resettle_us"], 2 * math.log(10), delta=0.01)

    def test_dip_then_peak_and_slow_rise_first(self):
        code, figures = run_post("post_enableoff.py", self.files(50.035e-6, 80e-6, 60e-6))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["well_peak_v"], 0.3, places=3)
        self.assertAlmostEqual(figures["well_low_v"], -0.2, places=3)
        self.assertAlmostEqual(figures["resettle_us"], 2 * math.log(10), delta=0.01)

    def test_enable_never_falls(self):
        files = self.files(70.155e-6, 60e-6, 80e-6)
        files["enableoff.dat"]["enable"] = np.full_like(files["enableoff.dat"]["time"], 1.2)
        code, figures = run_post("post_enableoff.py", files)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_column_fails(self):
        files = self.files(70.155e-6, 60e-6, 80e-6)
        del files["enableoff.dat"]["pair"]
        code, figures = run_post("post_enableoff.py", files)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


class PostVddramp(unittest.TestCase):
    def files(self, tau=2e-6):
        time = np.unique(np.round(np.concatenate((np.linspace(0, 60e-6, 12001), [1e-6, 9.3e-6, 11e-6])), 12))
        rail = np.interp(time, [0, 1e-6, 11e-6, 60e-6], [0, 0, 1.2, 1.2])
        after = np.clip(time - 9.3e-6, 0, None)
        pair = np.where(time > 9.3e-6, 8e-6 * (1 - np.exp(-after / tau)), 1e-9)
        well = (-0.27 * np.exp(-((time - 9.5e-6) / 0.2e-6) ** 2)
                + 0.14 * np.exp(-((time - 12e-6) / 0.5e-6) ** 2))
        return {"vddramp.dat": {"time": time, "pair": pair, "well_rel": well, "rail": rail,
                                "idd": np.full_like(time, 31e-6), "idd33": np.full_like(time, 1.5e-6),
                                "en33": np.where(time < 9.3e-6, 0.0, 3.3)}}

    def test_known_ramp(self):
        code, figures = run_post("post_vddramp.py", self.files())
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["ramp_us"], 9.8, places=3)
        self.assertAlmostEqual(figures["well_peak_v"], 0.14, places=3)
        self.assertAlmostEqual(figures["well_low_v"], -0.27, places=3)
        self.assertAlmostEqual(figures["release_vdd_v"], 0.996, delta=0.002)
        self.assertAlmostEqual(figures["pair_final_ua"], 8.0, places=3)
        self.assertAlmostEqual(figures["settle_us"], 9.3 + 2 * math.log(10) - 10.9, delta=0.01)
        self.assertAlmostEqual(figures["settle_release_us"], 2 * math.log(10), delta=0.01)
        self.assertAlmostEqual(figures["idd_ua"], 31.0, places=4)
        self.assertAlmostEqual(figures["idd33_ua"], 1.5, places=4)

    def test_vdd_not_from_zero_fails(self):
        files = self.files()
        files["vddramp.dat"]["rail"] = np.full_like(files["vddramp.dat"]["time"], 1.2)
        code, figures = run_post("post_vddramp.py", files)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_still_drifting_fails(self):
        code, figures = run_post("post_vddramp.py", self.files(tau=50e-6))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_file_named_by_argument(self):
        files = {"fastramp.dat": self.files()["vddramp.dat"]}
        with tempfile.TemporaryDirectory() as folder:
            for name, columns in files.items():
                write_wrdata(os.path.join(folder, name), columns)
            result = subprocess.run([sys.executable, os.path.join("benches", "post_vddramp.py"), "fastramp.dat"],
                                    cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
        self.assertEqual(result.returncode, 0)
        self.assertIn("settle_release_us = 4.60", result.stdout)

    def test_missing_file_fails(self):
        code, figures = run_post("post_vddramp.py", {})
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
