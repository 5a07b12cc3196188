import os

from signal_measure import extremes, read_table, report, time_mean

TAIL = 2e-6


def measure(folder):
    data = read_table(os.path.join(folder, "irefabsent.dat"), ["time", "well", "idd", "idd33"])
    time = data["time"]
    well_low, well_peak = extremes(time, data["well"], time[0])

    def final(name):
        return time_mean(time, data[name], time[-1] - TAIL, time[-1])

    return [
        ("well_peak_v", well_peak),
        ("well_low_v", well_low),
        ("well_end_v", final("well")),
        ("idd_ua", abs(final("idd")) * 1e6),
        ("idd33_ua", abs(final("idd33")) * 1e6),
    ]


report(measure)
