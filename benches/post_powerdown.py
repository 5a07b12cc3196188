import os

from signal_measure import read_table, report, time_mean

TAIL = 10e-6


def measure(folder):
    data = read_table(os.path.join(folder, "powerdown.dat"),
                      ["time", "well", "idd", "idd33", "out_p", "out_n"])
    time = data["time"]

    def settled(name):
        return time_mean(time, data[name], time[-1] - TAIL, time[-1])

    return [
        ("idd_ua", abs(settled("idd")) * 1e6),
        ("idd33_ua", abs(settled("idd33")) * 1e6),
        ("out_p_v", settled("out_p")),
        ("out_n_v", settled("out_n")),
        ("well_v", settled("well")),
    ]


report(measure)
