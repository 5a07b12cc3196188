import os

from signal_measure import harmonic_phasors, read_table, report, signed_gain, thd_dbc

FREQUENCY = 1e3
PERIODS = 2


def measure(folder):
    data = read_table(os.path.join(folder, "sine.dat"), ["time", "vod", "vid"])
    time, output, stimulus = data["time"], data["vod"], data["vid"]
    fundamental = abs(harmonic_phasors(time, output, FREQUENCY, PERIODS, 1)[0])
    return [
        ("gain", signed_gain(time, output, stimulus, FREQUENCY, PERIODS)),
        ("thd_dbc", thd_dbc(time, output, FREQUENCY, PERIODS)),
        ("out_vpp", 2 * fundamental),
    ]


report(measure)
