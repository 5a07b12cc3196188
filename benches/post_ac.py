import os

from signal_measure import closed_loop, read_table, report


def measure(folder):
    data = read_table(os.path.join(folder, "ac.dat"), ["frequency", "gain_re", "gain_im"])
    gain, corner, peaking = closed_loop(data["frequency"], data["gain_re"] + 1j * data["gain_im"])
    return [
        ("gain_lf", gain),
        ("bw_khz", corner / 1e3),
        ("peaking_db", peaking),
    ]


report(measure)
