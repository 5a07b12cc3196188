import os

import numpy as np

import loop_measure as lm

NOMINAL = 4.0e-6  # A, each main device
WINDOW = (0.47, 0.53)  # pair gate common mode over vdd
POINTS = (0.47, 0.50, 0.53)


def output_common_mode(folder):
    """Output common mode from VDD/2 over the same sweep, against the pair's gate common mode."""
    sweep = lm.read_wrdata(os.path.join(folder, "cm_out.dat"), ["sum_cm", "out_cm", "rail"])
    if min(sweep["rail"]) <= 0:
        raise lm.MeasureError("the supply column is not positive")
    position = sweep["sum_cm"] / sweep["rail"]
    error = (sweep["out_cm"] - sweep["rail"] / 2) * 1e3
    _, inside = lm.window(position, error, *WINDOW)
    yield "out_cm_err_mv", float(np.max(np.abs(inside)))
    for at in POINTS:
        yield f"out_cm_{round(at * 100):03d}_mv", lm.interpolate_at(position, error, at)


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

    yield from output_common_mode(folder)

    # The well that holds the nominal device current, from the input stage alone with its well
    # driven: one well sweep at each gate common mode.
    need = lm.read_wrdata(os.path.join(folder, "cm_need.dat"), ["gate_cm", "pair", "well_rel", "rail"])
    blocks = lm.split_sweeps(need["well_rel"])
    if len(blocks) != len(POINTS):
        raise lm.MeasureError(f"cm_need.dat holds {len(blocks)} well sweeps, expected {len(POINTS)}")
    for at, (start, stop) in zip(POINTS, blocks):
        position = need["gate_cm"][start] / need["rail"][start]
        if abs(position - at) > 1e-3:
            raise lm.MeasureError(f"a well sweep is at {position:.4f} VDD, expected {at}")
        well = lm.crossing_at(need["well_rel"][start:stop], need["pair"][start:stop] / 2, NOMINAL)
        yield f"well_need_{round(at * 100):03d}_v", well


if __name__ == "__main__":
    lm.report(measure)
