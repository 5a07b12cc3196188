import os

import loop_measure as lm

NOMINAL = 4.0e-6  # A, each main device
WINDOW = (0.47, 0.53)  # pair gate common mode over vdd
POINTS = (0.47, 0.50, 0.53)


def measure(folder):
    sweep = lm.read_wrdata(os.path.join(folder, "cm_sweep.dat"), ["sum_cm", "pair", "well_rel", "rail"])
    if min(sweep["rail"]) <= 0:
        raise lm.MeasureError("the supply column is not positive")
    position = sweep["sum_cm"] / sweep["rail"]
    device = sweep["pair"] / 2
    well = sweep["well_rel"]

    yield "i_dev_pct", lm.worst_deviation_pct(position, device, *WINDOW, NOMINAL)
    low, high = lm.window_extremes(position, well, *WINDOW)
    yield "well_lo_v", low
    yield "well_hi_v", high

    for at in POINTS:
        yield f"i_cm_{round(at * 100):03d}_ua", lm.interpolate_at(position, device, at) * 1e6
    for at in POINTS:
        yield f"well_{round(at * 100):03d}_v", lm.interpolate_at(position, well, at)


if __name__ == "__main__":
    lm.report(measure)
