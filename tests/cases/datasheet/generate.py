#!/usr/bin/env python3
# Writes the synthetic signoff sim folder beside it: python3 tests/cases/datasheet/generate.py
import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))

RAILS = {"tt": 1.2, "slow_cold": 1.14, "fast_hot": 1.26}
BANDWIDTH = {"tt": 400e3, "slow_cold": 300e3, "fast_hot": 500e3}  # Hz, first-order closed loop
MODEL_ERROR = {"tt": 2.5, "slow_cold": 4.0, "fast_hot": 1.5}  # % wide of the transistors
CM_SLOPE = {"tt": 0.0, "slow_cold": -5.0, "fast_hot": 5.0}  # current change per VDD of common mode
SETTLE_TAU = {"tt": 1.0e-6, "slow_cold": 0.8e-6, "fast_hot": 0.5e-6}
GAIN = 4.0
HARMONIC_3 = 0.01  # of the fundamental, -40 dBc
EDGE = 5.05e-6


def write_table(path, columns):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<13}" for name in columns) + "\n")
        for row in np.column_stack(list(columns.values())):
            handle.write(" " + " ".join(f"{value: .6e}" for value in row) + "\n")


def write_response(path, frequency, gain_db):
    with open(path, "w") as handle:
        handle.write("# frequency_hz gain_db\n")
        for at, level in zip(frequency, gain_db):
            handle.write(f"{at:.6e} {level:.6f}\n")


def first_order_db(frequency, corner):
    return 20 * np.log10(GAIN / np.abs(1 + 1j * frequency / corner))


def main():
    frequency = np.logspace(1, 8, 71)
    for corner, rail in RAILS.items():
        spec = os.path.join(HERE, "spec")

        # AC
        response = -GAIN / (1 + 1j * frequency / BANDWIDTH[corner])
        write_table(os.path.join(spec, "ac", corner, "ac.dat"),
                    {"frequency": frequency, "gain_re": response.real, "gain_im": response.imag})

        # CM
        position = np.linspace(0.46, 0.54, 9)
        pair = 8e-6 * (1 + CM_SLOPE[corner] * (position - 0.5))
        write_table(os.path.join(spec, "cm", corner, "cm_sweep.dat"),
                    {"v-sweep": position * rail, "in_cm": position * rail, "pair": pair,
                     "well_rel": 0.1 - 2 * (position - 0.5), "rail": np.full_like(position, rail)})

        # STARTUP
        time = np.concatenate((np.arange(0, 5.01e-6, 1e-6), np.arange(5.1e-6, 12e-6, 0.1e-6),
                               np.arange(12e-6, 25.01e-6, 1e-6)))
        after = np.clip(time - EDGE, 0, None)
        pair = 8e-6 * (1 - np.exp(-after / SETTLE_TAU[corner]))
        write_table(os.path.join(spec, "startup", corner, "startup_tran.dat"),
                    {"time": time, "pair": pair, "well_rel": -0.1 * pair / 8e-6,
                     "enable": np.where(time > EDGE, rail, 0.0), "rail": np.full_like(time, rail),
                     "idd": np.full_like(time, 30e-6), "idd33": np.full_like(time, 2e-6)})

        # MODEL
        folder = os.path.join(spec, "model", corner)
        os.makedirs(folder, exist_ok=True)
        write_response(os.path.join(folder, "transistor_response.txt"), frequency,
                       first_order_db(frequency, BANDWIDTH[corner]))
        write_response(os.path.join(folder, "model_response.txt"), frequency,
                       first_order_db(frequency, BANDWIDTH[corner] * (1 + MODEL_ERROR[corner] / 100)))

    # SINE
    time = 1e-3 + np.arange(257) * 2e-3 / 256
    phase = 2 * math.pi * 1e3 * time
    stimulus = 0.1 * np.sin(phase)
    output = -GAIN * (stimulus + HARMONIC_3 * 0.1 * np.sin(3 * phase))
    write_table(os.path.join(HERE, "spec", "sine", "tt", "sine.dat"), {"time": time, "vod": output, "vid": stimulus})

    # VALUES
    with open(os.path.join(HERE, "spec", "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for corner in RAILS:
            handle.write(f"bandwidth,{corner},{BANDWIDTH[corner] / 1e3:g},kHz,schematic\n")
        for corner in RAILS:
            handle.write(f"thd,{corner},{20 * math.log10(HARMONIC_3):g},dBc,schematic\n")
        for corner in RAILS:
            handle.write(f"model_bandwidth,{corner},{MODEL_ERROR[corner]:g},%,schematic\n")

    # NETLISTS
    # The plots read only which netlists exist, so these hold a comment alone.
    os.makedirs(os.path.join(HERE, "netlists"), exist_ok=True)
    for cell in ("laota_pair", "laota_ea"):
        with open(os.path.join(HERE, "netlists", f"{cell}.spice"), "w") as handle:
            handle.write(f"* {cell}, stand-in for the extracted netlist\n")


if __name__ == "__main__":
    main()
