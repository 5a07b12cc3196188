import math
import os
import sys

import numpy as np


class MeasureError(ValueError):
    pass


# FILES

def read_wrdata(path, columns, min_rows=2):
    """Named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name (real, then imaginary) and is returned complex.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
    if len(rows) < min_rows:
        raise MeasureError(f"{path} has {len(rows)} data rows, expected at least {min_rows}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")

    found = {}
    for name in columns:
        places = [index for index, label in enumerate(names) if label == name]
        if not places:
            raise MeasureError(f"{path} has no column {name}")
        if len(places) == 1:
            found[name] = data[:, places[0]]
        elif len(places) == 2 and places[1] == places[0] + 1:
            found[name] = data[:, places[0]] + 1j * data[:, places[1]]
        else:
            raise MeasureError(f"{path}: column {name} appears {len(places)} times")
    return found


# CHECKS

def check_increasing(x, what="x"):
    x = np.asarray(x)
    if x.ndim != 1 or len(x) < 2:
        raise MeasureError(f"{what} needs at least two points")
    if not np.all(np.isfinite(x)) or np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what} does not increase")


def check_finite(values, what):
    values = np.asarray(values)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} holds a value that is not finite")


def check_frequency(frequency, response):
    check_increasing(frequency, "frequency")
    if frequency[0] <= 0:
        raise MeasureError("frequency does not start above zero")
    if len(response) != len(frequency):
        raise MeasureError("response and frequency differ in length")
    check_finite(response, "response")


# LOOP GAIN

def double_injection(v_x, v_y, i_x, i_y):
    """Return ratio from Middlebrook's voltage and current injections at one break.

    x is the side that returns the loop's signal, y the side it drives. v_x and v_y come from the
    voltage injection (source between x and y), i_x and i_y from the current injection into the
    joined break: i_x flows from x into the break, i_y from the break into y. Negative feedback
    gives a return ratio with a positive real part at low frequency.
    """
    arrays = [np.asarray(value, dtype=complex) for value in (v_x, v_y, i_x, i_y)]
    if len({array.shape for array in arrays}) != 1:
        raise MeasureError("injection vectors differ in length")
    for array, name in zip(arrays, ("v_x", "v_y", "i_x", "i_y")):
        check_finite(array, name)
    v_x, v_y, i_x, i_y = arrays

    # T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -v_x / v_y and Ti = -i_x / i_y, cleared of fractions
    # so that a driven side drawing no current (a bare gate at DC) leaves T = Tv.
    numerator = v_x * i_x - v_y * i_y
    denominator = 2 * v_y * i_y - v_x * i_y - v_y * i_x
    if np.any(denominator == 0):
        raise MeasureError("the double injection is singular")
    return numerator / denominator


def unwrapped_phase_deg(response):
    """Phase in degrees, continuous, with the lowest frequency inside -180..180."""
    phase = np.unwrap(np.angle(response))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    return np.degrees(phase)


def low_frequency_sign(frequency, loop_gain):
    """+1 where the loop is negative feedback at the lowest frequency, -1 where it is positive."""
    check_frequency(frequency, loop_gain)
    real = loop_gain[0].real
    if real == 0 or abs(real) < 0.5 * abs(loop_gain[0]):
        raise MeasureError(f"the low-frequency loop gain has phase {math.degrees(np.angle(loop_gain[0])):.0f} deg, no clear sign")
    return 1 if real > 0 else -1


def unity_crossings(frequency, loop_gain):
    """(frequency, phase in degrees) wherever |T| crosses 1, interpolated in log frequency and dB."""
    check_frequency(frequency, loop_gain)
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is exactly zero somewhere")
    level = 20 * np.log10(magnitude)
    decade = np.log10(frequency)
    phase = unwrapped_phase_deg(loop_gain)

    found = []
    for index in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        if level[index] == 0 and index > 0:
            continue
        share = level[index] / (level[index] - level[index + 1])
        at = decade[index] + share * (decade[index + 1] - decade[index])
        found.append((10 ** at, phase[index] + share * (phase[index + 1] - phase[index])))
    return found


def phase_margin(frequency, loop_gain):
    """Smallest 180 + phase of T over its unity crossings, and the crossing frequency it occurs at.

    The loop must be negative feedback with |T| above 1 at the lowest frequency.
    """
    if low_frequency_sign(frequency, loop_gain) < 0:
        raise MeasureError("the loop is positive feedback at low frequency")
    if abs(loop_gain[0]) <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    crossings = unity_crossings(frequency, loop_gain)
    if not crossings:
        raise MeasureError("the loop gain never falls to 1 within the sweep")
    margins = [(180 + phase, at) for at, phase in crossings]
    return min(margins)


# TRANSIENT AND SWEEPS

def interpolate_at(x, y, at):
    check_increasing(x)
    check_finite(y, "y")
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at:g} lies outside {x[0]:g} to {x[-1]:g}")
    return float(np.interp(at, x, y))


def crossing_at(x, y, level):
    """x where y first passes through level, interpolated; y may rise or fall."""
    check_increasing(x)
    check_finite(y, "y")
    if len(y) != len(x):
        raise MeasureError("x and y differ in length")
    offset = np.asarray(y, dtype=float) - level
    places = np.nonzero(np.sign(offset[:-1]) * np.sign(offset[1:]) <= 0)[0]
    if len(places) == 0:
        raise MeasureError(f"y never reaches {level:g} between x = {x[0]:g} and {x[-1]:g}")
    index = places[0]
    if offset[index] == offset[index + 1]:
        return float(x[index])
    share = offset[index] / (offset[index] - offset[index + 1])
    return float(x[index] + share * (x[index + 1] - x[index]))


def split_sweeps(x):
    """Index ranges of the inner sweeps of a nested dc run, where x starts again."""
    check_finite(x, "x")
    starts = [0] + [i + 1 for i in range(len(x) - 1) if x[i + 1] <= x[i]] + [len(x)]
    blocks = [(a, b) for a, b in zip(starts[:-1], starts[1:])]
    if len(blocks) < 2 or any(b - a < 2 for a, b in blocks):
        raise MeasureError("the nested sweep does not split into inner sweeps of two points or more")
    return blocks


def window(x, y, start, stop):
    """The samples of y for x from start to stop, both ends interpolated."""
    check_increasing(x)
    check_finite(y, "y")
    if len(y) != len(x):
        raise MeasureError("x and y differ in length")
    if not x[0] <= start < stop <= x[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside {x[0]:g} to {x[-1]:g}")
    inside = (x > start) & (x < stop)
    grid = np.concatenate(([start], x[inside], [stop]))
    return grid, np.interp(grid, x, y)


def window_extremes(x, y, start, stop):
    _, values = window(x, y, start, stop)
    return float(np.min(values)), float(np.max(values))


def excursions(x, y, start, stop, low, high):
    """How far y passes below low and above high over the window, each 0 when it stays inside."""
    if not (math.isfinite(low) and math.isfinite(high)) or low > high:
        raise MeasureError(f"the band {low:g} to {high:g} is not a band")
    least, most = window_extremes(x, y, start, stop)
    return max(0.0, low - least), max(0.0, most - high)


def worst_deviation_pct(x, y, start, stop, nominal):
    """Largest |y - nominal| over the window, in percent of nominal."""
    if nominal == 0 or not math.isfinite(nominal):
        raise MeasureError("the nominal value must be finite and not zero")
    _, values = window(x, y, start, stop)
    return float(np.max(np.abs(values - nominal)) / abs(nominal) * 100)


def time_mean(time, value, start, stop):
    """Mean over [start, stop] of a waveform sampled at uneven steps."""
    grid, samples = window(time, value, start, stop)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(area / (stop - start))


def rising_crossing(time, value, level):
    """First time value rises through level, interpolated."""
    check_increasing(time, "time")
    check_finite(value, "value")
    if len(value) != len(time):
        raise MeasureError("time and value differ in length")
    below = np.asarray(value) < level
    places = np.nonzero(below[:-1] & ~below[1:])[0]
    if len(places) == 0:
        raise MeasureError(f"the waveform never rises through {level:g}")
    index = places[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def edges(time, value, level):
    """Every crossing of level as (time, +1 rising or -1 falling), interpolated, in order."""
    check_increasing(time, "time")
    check_finite(value, "value")
    if len(value) != len(time):
        raise MeasureError("time and value differ in length")
    above = np.asarray(value) >= level
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        share = (level - value[index]) / (value[index + 1] - value[index])
        found.append((float(time[index] + share * (time[index + 1] - time[index])), 1 if above[index + 1] else -1))
    return found


def settling_time(time, value, start, final, tolerance=0.1):
    """Time from start until value last enters and then stays within tolerance of final."""
    check_increasing(time, "time")
    check_finite(value, "value")
    if len(value) != len(time):
        raise MeasureError("time and value differ in length")
    if final == 0 or not math.isfinite(final):
        raise MeasureError("the final value must be finite and not zero")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")

    band = tolerance * abs(final)
    error = np.abs(value - final) - band
    after = np.nonzero(time >= start)[0]
    outside = after[error[after] > 0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the waveform is still outside its band at the end of the run")
    share = error[last] / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


# REPORT

def report(measure):
    """Print the figures that measure yields from $SIGNOFF_DIR as they come, or exit 1."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{sys.argv[0]}: SIGNOFF_DIR is not set")
    try:
        for name, value in measure(folder):
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
            print(f"{name} = {value:.6g}", flush=True)
    except MeasureError as problem:
        sys.exit(f"{sys.argv[0]}: {problem}")
