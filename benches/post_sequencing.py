import os

from signal_measure import MeasureError, extremes, plateaus, read_table, report, time_mean

SKIP = 1e-6  # start-up edge left out of the well extremes
TAIL = 2e-6


def measure(folder):
    data = read_table(os.path.join(folder, "sequencing.dat"),
                      ["time", "well", "rail33", "idd", "i_vdd33", "i_pair"])
    time = data["time"]
    dead = [stretch for stretch in plateaus(time, data["rail33"], 1e-6, 5e-6) if abs(stretch[2]) < 1e-3]
    if not dead or dead[0][0] != time[0]:
        raise MeasureError("vdd33 is not held at 0 V from the start")
    absent_end = dead[0][1]
    if time[-1] - absent_end < 2 * TAIL:
        raise MeasureError("the run ends with vdd33 still absent")

    def absent(name):
        return time_mean(time, data[name], absent_end - TAIL, absent_end)

    def final(name):
        return time_mean(time, data[name], time[-1] - TAIL, time[-1])

    well_low, well_high = extremes(time, data["well"], time[0] + SKIP)
    return [
        ("well_lo_v", well_low),
        ("well_hi_v", well_high),
        ("well_absent_v", absent("well")),
        ("i_absent_ua", absent("i_pair") * 1e6),
        ("i_end_ua", final("i_pair") * 1e6),
        ("idd_absent_ua", absent("idd") * 1e6),
        ("idd_end_ua", final("idd") * 1e6),
        ("i_vdd33_absent_ua", absent("i_vdd33") * 1e6),
    ]


report(measure)
