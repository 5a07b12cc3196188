import os

import numpy as np

from signal_measure import log_interpolate, read_table, report

FREQUENCY = 10e3


def measure(folder):
    gain = read_table(os.path.join(folder, "noise_gain.dat"), ["frequency", "gain_re", "gain_im"])
    noise = read_table(os.path.join(folder, "noise_output.dat"), ["frequency", "onoise_spectrum"])
    magnitude = np.hypot(gain["gain_re"], gain["gain_im"])
    closed_loop = log_interpolate(gain["frequency"], magnitude, FREQUENCY)
    output = log_interpolate(noise["frequency"], noise["onoise_spectrum"], FREQUENCY)
    return [
        ("en_nv", output / closed_loop * 1e9),
        ("out_noise_nv", output * 1e9),
        ("gain_10k", closed_loop),
    ]


report(measure)
