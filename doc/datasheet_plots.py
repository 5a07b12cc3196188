#!/usr/bin/env python3
# Datasheet figures from a signoff sim run, which extracts laota_pair and laota_ea from build/layout.
import argparse
import csv
import math
import os
import shlex
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop_measure as lm  # noqa: E402
import post_cm  # noqa: E402
import post_startup  # noqa: E402
import signal_measure as sm  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
PLOTS = ("response", "cm", "startup", "spectrum", "model")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
CORE = ("laota_pair", "laota_ea")

WELL_WINDOW = (-0.35, 0.5)  # V from VDD
CURRENT_BAND = 0.1  # share of the nominal device current

# Bench sine as post_sine.py takes it
SINE_FREQUENCY = 1e3
SINE_PERIODS = 2
SINE_SPAN = 20e3  # Hz shown

STARTUP_SPAN = (-1e-6, 10e-6)  # s from the enable edge
STARTUP_CEILING = 3  # current axis, times the nominal device current

# Rows of values.csv by figure
THD_ROW = "thd"  # sine.thd_dbc
MODEL_ROW = "model_bandwidth"  # model.bw_err_pct

WIDTH, HEIGHT, DPI = 8, 5, 100


class DatasheetError(Exception):
    pass


MEASURE_ERRORS = (sm.MeasureError, lm.MeasureError)


def about(path, error):
    """The error with its file named, once."""
    text = str(error)
    return DatasheetError(text if str(path) in text else f"{path}: {text}")


# READERS

def read_values(path):
    """{(row, corner): (value, unit)} from a values.csv of signoff sim."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from error
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: no header row,where,value,unit,netlist")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, expected 5")
        row, where, value, unit, _ = fields
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path} line {number}: value {value!r} is not finite")
        if (row, where) in values:
            raise DatasheetError(f"{path} line {number}: row {row} at {where} appears twice")
        values[(row, where)] = (number_value, unit)
    return values


def value_of(values, path, row, corner):
    try:
        return values[(row, corner)]
    except KeyError:
        raise DatasheetError(f"{path} has no row {row} at {corner}") from None


def read_response(path):
    """Frequency and gain in dB from a model bench file: a # header line, then two columns."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from error
    if not lines or not lines[0][0].startswith("#"):
        raise DatasheetError(f"{path}: no # header line")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, expected 2")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise DatasheetError(f"{path} line {number}: {error}") from None
    if len(rows) < 2:
        raise DatasheetError(f"{path} has {len(rows)} data rows, expected at least 2")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path} holds a value that is not finite")
    frequency, gain_db = data[:, 0], data[:, 1]
    try:
        sm.check_frequency(frequency)
    except MEASURE_ERRORS as error:
        raise about(path, error) from None
    return frequency, gain_db


def netlist_source(run):
    """'extracted core' or 'schematic', from the netlists that signoff sim kept for the run."""
    folder = os.path.join(run, "netlists")
    extracted = [os.path.isfile(os.path.join(folder, f"{cell}.spice")) for cell in CORE]
    drawn = [os.path.isfile(os.path.join(folder, f"{cell}.schematic.spice")) for cell in CORE]
    if all(extracted) and not any(drawn):
        return "extracted core"
    if all(drawn) and not any(extracted):
        return "schematic"
    raise DatasheetError(f"{folder}: cannot tell whether {' and '.join(CORE)} were extracted")


# MEASUREMENTS

def response_db(frequency, gain_db):
    """Low-frequency gain in dB and -3 dB frequency of a magnitude response."""
    return gain_db[0], sm.closed_loop(frequency, 10 ** (gain_db / 20))[1]


def spectrum_dbc(time, value, frequency=SINE_FREQUENCY, periods=SINE_PERIODS):
    """Frequencies and levels in dBc over the last whole periods, on post_sine.py's grid."""
    sm.check_time(time)
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise sm.MeasureError(f"run holds fewer than {periods} periods of {frequency:g} Hz")

    count = int(periods) * 1024
    grid = start + np.arange(count) * (stop - start) / count
    amplitude = np.abs(np.fft.rfft(np.interp(grid, time, value)) * 2 / count)
    fundamental = amplitude[int(periods)]
    if fundamental == 0:
        raise sm.MeasureError("no fundamental")
    bins = np.arange(len(amplitude)) * frequency / periods
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude / fundamental)
    return bins[1:], level[1:]


def startup_settling(time, pair, enable, rail):
    """Enable edge, final pair current and settling time as post_startup.py finds them."""
    edge = lm.rising_crossing(time, enable, rail[0] / 2)
    stop = time[-1]
    if stop - post_startup.FINAL_WINDOW <= edge:
        raise lm.MeasureError("the run ends too soon after the enable edge to settle")
    final = lm.time_mean(time, pair, stop - post_startup.FINAL_WINDOW, stop)
    settle = lm.settling_time(time, pair, edge, final, post_startup.TOLERANCE)
    return edge, final, settle


# LOADING

def load_response(run, corners):
    curves = {}
    for corner in corners:
        path = os.path.join(run, "spec", "ac", corner, "ac.dat")
        try:
            data = sm.read_table(path, ["frequency", "gain_re", "gain_im"])
            response = data["gain_re"] + 1j * data["gain_im"]
            gain, bandwidth, _ = sm.closed_loop(data["frequency"], response)
        except MEASURE_ERRORS as error:
            raise about(path, error) from None
        curves[corner] = (data["frequency"], 20 * np.log10(np.abs(response)), 20 * math.log10(abs(gain)), bandwidth)
    return curves


def load_cm(run, corners):
    curves = {}
    for corner in corners:
        path = os.path.join(run, "spec", "cm", corner, "cm_sweep.dat")
        try:
            sweep = lm.read_wrdata(path, ["in_cm", "pair", "well_rel", "rail"])
            if min(sweep["rail"]) <= 0:
                raise lm.MeasureError("the supply column is not positive")
            lm.check_increasing(sweep["in_cm"], "in_cm")
        except MEASURE_ERRORS as error:
            raise about(path, error) from None
        curves[corner] = (sweep["in_cm"] / sweep["rail"], sweep["pair"] / 2, sweep["well_rel"])
    return curves


def load_startup(run, corners):
    curves = {}
    for corner in corners:
        path = os.path.join(run, "spec", "startup", corner, "startup_tran.dat")
        try:
            data = lm.read_wrdata(path, ["time", "pair", "well_rel", "enable", "rail"])
            edge, _, settle = startup_settling(data["time"], data["pair"], data["enable"], data["rail"])
        except MEASURE_ERRORS as error:
            raise about(path, error) from None
        curves[corner] = (data["time"] - edge, data["pair"] / 2, data["well_rel"], settle)
    return curves


def load_spectrum(run, values, values_path):
    path = os.path.join(run, "spec", "sine", "tt", "sine.dat")
    try:
        data = sm.read_table(path, ["time", "vod"])
        frequency, level = spectrum_dbc(data["time"], data["vod"])
    except MEASURE_ERRORS as error:
        raise about(path, error) from None
    thd, unit = value_of(values, values_path, THD_ROW, "tt")
    return frequency, level, thd, unit


def load_model(run, corners, values, values_path):
    curves = {}
    for corner in corners:
        folder = os.path.join(run, "spec", "model", corner)
        pair = []
        for name in ("transistor_response.txt", "model_response.txt"):
            path = os.path.join(folder, name)
            frequency, gain_db = read_response(path)
            try:
                pair.append((frequency, gain_db, response_db(frequency, gain_db)[1]))
            except MEASURE_ERRORS as error:
                raise about(path, error) from None
        error_pct, _ = value_of(values, values_path, MODEL_ROW, corner)
        curves[corner] = (*pair, error_pct)
    return curves


# DRAWING

def colour(corner):
    return COLOURS.get(corner, "tab:green")


def figure(rows=1):
    plt.rcParams.update({"font.size": 9})
    shape, axes = plt.subplots(rows, 1, figsize=(WIDTH, HEIGHT), dpi=DPI, sharex=True, squeeze=False)
    return shape, axes[:, 0]


def save(shape, path, title, footer):
    shape.suptitle(title)
    shape.text(0.01, 0.01, footer, fontsize=6.5, color="dimgray", linespacing=1.3)
    shape.tight_layout(rect=(0, 0.05, 1, 1))
    shape.savefig(path, dpi=DPI, metadata={"Software": None, "Description": footer})
    plt.close(shape)


def draw_response(curves, path, source, footer):
    shape, (axis,) = figure()
    for corner, (frequency, gain_db, low_db, bandwidth) in curves.items():
        axis.semilogx(frequency, gain_db, color=colour(corner), label=f"{corner}, -3 dB at {bandwidth / 1e3:.0f} kHz")
        axis.plot(bandwidth, low_db - 20 * math.log10(math.sqrt(2)), "o", color=colour(corner))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left")
    save(shape, path, f"Closed-loop differential response, bench ac, {source}", footer)


def draw_cm(curves, path, source, footer):
    shape, (current, well) = figure(2)
    nominal = post_cm.NOMINAL * 1e6
    for axis in (current, well):
        axis.axvspan(*post_cm.WINDOW, color="gold", alpha=0.2, lw=0)
        axis.grid(True, alpha=0.3)
    current.axhspan(nominal * (1 - CURRENT_BAND), nominal * (1 + CURRENT_BAND), color="tab:green", alpha=0.15, lw=0,
                    label=f"{nominal:g} uA +/-{CURRENT_BAND:.0%}")
    well.axhspan(*WELL_WINDOW, color="tab:green", alpha=0.15, lw=0)
    for corner, (position, device, well_rel) in curves.items():
        current.plot(position, device * 1e6, color=colour(corner), label=corner)
        well.plot(position, well_rel, color=colour(corner))
    current.set_ylabel("current per main device (uA)")
    well.set_ylabel(f"well from VDD (V),\n{WELL_WINDOW[0]:+g} to {WELL_WINDOW[1]:+g} shaded")
    well.set_xlabel(f"input common mode at in_p and in_n (VDD), {post_cm.WINDOW[0]} to {post_cm.WINDOW[1]} shaded")
    current.legend(loc="upper right", fontsize=7)
    save(shape, path, f"Pair current and well against input common mode, bench cm, {source}", footer)


def draw_startup(curves, path, source, footer):
    shape, (current, well) = figure(2)
    well.axhspan(*WELL_WINDOW, color="tab:green", alpha=0.15, lw=0)
    # The edge's inrush runs far above the settled current, so the axis stops short of it and the
    # legend gives its peak.
    for corner, (time, device, well_rel, settle) in curves.items():
        shown = (time >= STARTUP_SPAN[0]) & (time <= STARTUP_SPAN[1])
        peak = np.max(device[time >= 0]) * 1e6
        current.plot(time[shown] * 1e6, device[shown] * 1e6, color=colour(corner),
                     label=f"{corner}, peak {peak:.0f} uA, within {post_startup.TOLERANCE:.0%} after {settle * 1e6:.2f} us")
        current.axvline(settle * 1e6, color=colour(corner), ls=":")
        well.plot(time[shown] * 1e6, well_rel[shown], color=colour(corner))
    for axis in (current, well):
        axis.axvline(0, color="dimgray", lw=0.8)
        axis.grid(True, alpha=0.3)
    current.set_ylim(0, STARTUP_CEILING * post_cm.NOMINAL * 1e6)
    current.set_ylabel("current per main device (uA)")
    well.set_ylabel(f"well from VDD (V),\n{WELL_WINDOW[0]:+g} to {WELL_WINDOW[1]:+g} shaded")
    well.set_xlabel("time from the enable edge (us)")
    current.legend(loc="upper right", fontsize=7)
    save(shape, path, f"Start-up after enable, bench startup, {source}", footer)


def draw_spectrum(frequency, level, thd, unit, path, source, footer):
    shape, (axis,) = figure()
    shown = frequency <= SINE_SPAN
    floor = -160
    axis.vlines(frequency[shown] / 1e3, floor, np.maximum(level[shown], floor), color="tab:blue")
    axis.set_ylim(floor, 10)
    axis.set_xlim(0, SINE_SPAN / 1e3)
    axis.set_xlabel(f"frequency (kHz), last {SINE_PERIODS} periods, {SINE_FREQUENCY / SINE_PERIODS:g} Hz bins")
    axis.set_ylabel("output level (dBc)")
    axis.grid(True, alpha=0.3)
    save(shape, path, f"Output spectrum, 0.8 Vpp differential at 1 kHz, bench sine at tt, {source}, THD {thd:.1f} {unit}",
         footer)


def draw_model(curves, path, source, footer):
    shape, (axis,) = figure()
    for corner, (transistors, model, error_pct) in curves.items():
        axis.semilogx(transistors[0], transistors[1], color=colour(corner),
                      label=f"{corner} transistors, -3 dB at {transistors[2] / 1e3:.0f} kHz")
        axis.semilogx(model[0], model[1], color=colour(corner), ls="--",
                      label=f"{corner} model, -3 dB at {model[2] / 1e3:.0f} kHz, bandwidth error {error_pct:.1f}%")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left", fontsize=7)
    save(shape, path, f"Model against transistors ({source}), closed-loop response, bench model", footer)


# MAIN

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder given to signoff sim --out")
    parser.add_argument("--out", required=True, help="folder for datasheet_*.png")
    parser.add_argument("--plots", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    command = shlex.join(["python3", os.path.relpath(os.path.abspath(__file__)), *argv])

    # Every input is read before the first picture is written.
    values_path = os.path.join(args.run, "spec", "values.csv")
    try:
        source = netlist_source(args.run)
        values = read_values(values_path) if {"spectrum", "model"} & set(args.plots) else {}
        loaded = {}
        if "response" in args.plots:
            loaded["response"] = load_response(args.run, corners)
        if "cm" in args.plots:
            loaded["cm"] = load_cm(args.run, corners)
        if "startup" in args.plots:
            loaded["startup"] = load_startup(args.run, corners)
        if "spectrum" in args.plots:
            loaded["spectrum"] = load_spectrum(args.run, values, values_path)
        if "model" in args.plots:
            loaded["model"] = load_model(args.run, corners, values, values_path)
    except DatasheetError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    for name, data in loaded.items():
        path = os.path.join(args.out, f"datasheet_{name}.png")
        where = "tt" if name == "spectrum" else ", ".join(corners)
        footer = f"Drawn by {command}\nfrom signoff sim runs at {where}, {source}"
        if name == "response":
            draw_response(data, path, source, footer)
        elif name == "cm":
            draw_cm(data, path, source, footer)
        elif name == "startup":
            draw_startup(data, path, source, footer)
        elif name == "spectrum":
            draw_spectrum(*data, path, source, footer)
        else:
            draw_model(data, path, source, footer)
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
