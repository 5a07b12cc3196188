import math
import os
import sys

import numpy as np


class MeasureError(ValueError):
    pass


# FILES

def read_table(path, columns, min_rows=2):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = lines[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")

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
    return {name: data[:, names.index(name)] for name in columns}


# WAVEFORMS

def check_time(time):
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")


def time_mean(time, value, start, stop):
    """Mean over [start, stop] of a waveform sampled at uneven steps."""
    check_time(time)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return area / (stop - start)


def extremes(time, value, start, stop=None):
    """Lowest and highest sample from start on (to stop), the window edges interpolated."""
    check_time(time)
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    samples = np.concatenate((value[inside], np.interp([start, stop], time, value)))
    return float(np.min(samples)), float(np.max(samples))


def plateaus(time, value, tolerance, min_duration):
    """(start, stop, level) of every stretch where value holds still for min_duration."""
    check_time(time)
    found = []
    first = 0
    for index in range(1, len(time) + 1):
        if index < len(time) and abs(value[index] - value[first]) <= tolerance:
            continue
        if time[index - 1] - time[first] >= min_duration:
            found.append((time[first], time[index - 1], float(value[first])))
        first = index
    return found


def settled_levels(time, output, stimulus, tolerance, min_duration, tail):
    """(stimulus level, mean output over the last tail seconds) for every stimulus plateau."""
    levels = []
    for start, stop, level in plateaus(time, stimulus, tolerance, min_duration):
        if stop - start < tail:
            raise MeasureError(f"plateau at {start:g} s is shorter than {tail:g} s")
        levels.append((level, time_mean(time, output, stop - tail, stop)))
    return levels


def offset_referrals(output, gain):
    """Offset at in_p and in_n (output over the gain) and at the summing nodes (over 1 + |gain|)."""
    if gain == 0 or not math.isfinite(gain):
        raise MeasureError("no gain to refer the offset to")
    return output / gain, output / (1 + abs(gain))


# SPECTRA

def harmonic_phasors(time, value, frequency, periods, harmonics):
    """Complex peak amplitudes of harmonics 1..harmonics over the last whole periods."""
    check_time(time)
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise MeasureError(f"run holds fewer than {periods} periods of {frequency:g} Hz")

    count = int(periods) * 1024
    grid = start + np.arange(count) * (stop - start) / count
    spectrum = np.fft.rfft(np.interp(grid, time, value)) * 2 / count
    bins = [int(periods) * k for k in range(1, harmonics + 1)]
    if bins[-1] >= len(spectrum):
        raise MeasureError("too many harmonics for the sample grid")
    return spectrum[bins]


def thd_dbc(time, value, frequency, periods=2, harmonics=10):
    amplitudes = np.abs(harmonic_phasors(time, value, frequency, periods, harmonics))
    if amplitudes[0] == 0:
        raise MeasureError("no fundamental")
    distortion = math.sqrt(np.sum(amplitudes[1:] ** 2))
    if distortion == 0:
        raise MeasureError("no harmonic at all, the waveform looks synthetic")
    return 20 * math.log10(distortion / amplitudes[0])


def signed_ratio(ratio):
    """Magnitude of a complex ratio, negative where its phase is nearer 180 than 0 degrees."""
    if ratio == 0 or not np.isfinite(ratio):
        raise MeasureError("no response")
    cosine = math.cos(np.angle(ratio))
    if abs(cosine) < 0.5:
        raise MeasureError(f"phase {math.degrees(np.angle(ratio)):.0f} deg gives no sign")
    return math.copysign(abs(ratio), cosine)


def signed_gain(time, output, stimulus, frequency, periods=2):
    out = harmonic_phasors(time, output, frequency, periods, 1)[0]
    source = harmonic_phasors(time, stimulus, frequency, periods, 1)[0]
    if source == 0:
        raise MeasureError("no stimulus")
    return signed_ratio(out / source)


# FREQUENCY RESPONSE

def check_frequency(frequency):
    if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not increase from above zero")


def closed_loop(frequency, response):
    """Low-frequency gain (signed), -3 dB frequency and peaking in dB of a complex response."""
    check_frequency(frequency)
    magnitude = np.abs(response)
    reference = magnitude[0]
    if reference == 0:
        raise MeasureError("no response at the lowest frequency")

    below = np.nonzero(magnitude < reference / math.sqrt(2))[0]
    if len(below) == 0:
        raise MeasureError("the response never falls by 3 dB")
    index = below[0]
    level = 20 * np.log10(magnitude[index - 1:index + 1] / reference)
    octave = np.log10(frequency[index - 1:index + 1])
    target = 20 * math.log10(1 / math.sqrt(2))
    corner = octave[0] + (target - level[0]) * (octave[1] - octave[0]) / (level[1] - level[0])

    peaking = 20 * math.log10(np.max(magnitude) / reference)
    return signed_ratio(response[0]), 10 ** corner, peaking


def log_interpolate(frequency, value, at):
    check_frequency(frequency)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    if np.any(value <= 0):
        raise MeasureError("a density or magnitude is not positive")
    return 10 ** np.interp(math.log10(at), np.log10(frequency), np.log10(value))


def rejection_db(gain, leakage, floor=1e-12):
    """20 log10(|gain| / |leakage|) and whether the floor stood in for an exactly zero leakage."""
    gain = abs(gain)
    leakage = abs(leakage)
    if not (math.isfinite(gain) and math.isfinite(leakage)) or gain == 0:
        raise MeasureError("no gain to refer the leakage to")
    floored = leakage == 0
    return 20 * math.log10(gain / (floor if floored else leakage)), floored


# REPORT

def report(measure):
    """Run a post script's measure on $SIGNOFF_DIR and print its figures, or exit 1."""
    try:
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError:
        sys.exit(f"{sys.argv[0]}: SIGNOFF_DIR is not set")
    try:
        figures = measure(folder)
    except MeasureError as error:
        sys.exit(f"{sys.argv[0]}: {error}")
    for name, value in figures:
        if not math.isfinite(value):
            sys.exit(f"{sys.argv[0]}: {name} is not finite")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
