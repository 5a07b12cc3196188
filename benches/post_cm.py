import os

import numpy as np

import loop_measure as lm

NOMINAL = 4.0e-6  # A, each main device
WINDOW = (0.4625, 0.5375)  # input common mode at in_p and in_n, over vdd
POINTS = (("in0463", 0.4625), ("in0500", 0.5), ("in0538", 0.5375))


def positions(sweep):
    if min(sweep["rail"]) <= 0:
        raise lm.MeasureError("the supply column is not positive")
    return sweep["in_cm"] / sweep["rail"]


def output_common_mode(folder):
    """Output common mode from VDD/2 over the same input range."""
    sweep = lm.read_wrdata(os.path.join(folder, "cm_out.dat"), ["in_cm", "out_cm", "rail"])
    position = positions(sweep)
    error = (sweep["out_cm"] - sweep["rail"] / 2) * 1e3
    _, inside = lm.window(position, error, *WINDOW)
    yield "out_cm_err_mv", float(np.max(np.abs(inside)))
    for label, at in POINTS:
        yield f"out_cm_{label}_mv", lm.interpolate_at(position, error, at)


def well_needed(folder, gates):
    """The well that holds the nominal device current, from the input stage alone with its well
    driven over a grid of gate common modes, interpolated to the gate common mode that the
    amplifier sets at each point."""
    need = lm.read_wrdata(os.path.join(folder, "cm_need.dat"), ["gate_cm", "pair", "well_rel", "rail"])
    if min(need["rail"]) <= 0:
        raise lm.MeasureError("cm_need.dat: the supply is not positive")
    blocks = lm.split_sweeps(need["well_rel"])
    grid = np.array([need["gate_cm"][start] / need["rail"][start] for start, _ in blocks])
    lm.check_increasing(grid, "the grid of gate common modes")
    for label, _ in POINTS:
        gate = gates[label]
        if not grid[0] <= gate <= grid[-1]:
            raise lm.MeasureError(f"the gates sit at {gate:.4f} VDD at {label}, outside the grid of "
                                  f"{grid[0]:.4f} to {grid[-1]:.4f} VDD")
        upper = min(int(np.searchsorted(grid, gate)), len(grid) - 1)
        lower = max(upper - 1, 0)
        wells = []
        for index in (lower, upper):
            start, stop = blocks[index]
            wells.append(lm.crossing_at(need["well_rel"][start:stop], need["pair"][start:stop] / 2, NOMINAL))
        share = 0.0 if upper == lower else (gate - grid[lower]) / (grid[upper] - grid[lower])
        yield f"well_need_{label}_v", wells[0] + share * (wells[1] - wells[0])


def measure(folder):
    sweep = lm.read_wrdata(os.path.join(folder, "cm_sweep.dat"),
                           ["in_cm", "sum_cm", "pair", "well_rel", "rail", "hi_sink", "lo_source"])
    position = positions(sweep)
    gate = sweep["sum_cm"] / sweep["rail"]
    device = sweep["pair"] / 2
    well = sweep["well_rel"]

    yield "i_dev_pct", lm.worst_deviation_pct(position, device, *WINDOW, NOMINAL)
    low, high = lm.window_extremes(position, well, *WINDOW)
    yield "well_lo_v", low
    yield "well_hi_v", high

    # Clamp currents: the upper clamp sinks from the well and the lower one sources into it, each
    # printed positive in its own direction.
    total = np.abs(sweep["hi_sink"]) + np.abs(sweep["lo_source"])
    _, inside = lm.window(position, total, *WINDOW)
    yield "clamp_na", float(np.max(inside)) * 1e9

    gates = {}
    for label, at in POINTS:
        gates[label] = lm.interpolate_at(position, gate, at)
        yield f"gate_{label}", gates[label]
        yield f"i_cm_{label}_ua", lm.interpolate_at(position, device, at) * 1e6
        yield f"well_{label}_v", lm.interpolate_at(position, well, at)
        yield f"clamp_hi_sink_{label}_na", lm.interpolate_at(position, sweep["hi_sink"], at) * 1e9
        yield f"clamp_lo_source_{label}_na", lm.interpolate_at(position, sweep["lo_source"], at) * 1e9

    yield from output_common_mode(folder)
    yield from well_needed(folder, gates)


if __name__ == "__main__":
    lm.report(measure)
