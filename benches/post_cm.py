import os

import numpy as np

import loop_measure as lm

NOMINAL = 4.0e-6  # A, each main device
WINDOW = (0.4625, 0.5375)  # input common mode at in_p and in_n, over vdd
POINTS = (("in0463", 0.4625), ("in0500", 0.5), ("in0538", 0.5375))
POINT_TOLERANCE = 1e-3  # of vdd, between a well sweep's input and its point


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


def well_needed(folder):
    """The well that holds the nominal device current, from the input stage alone with its well
    driven, at the gate common mode that the amplifier sets at each point."""
    for label, at in POINTS:
        need = lm.read_wrdata(os.path.join(folder, f"cm_need_{label}.dat"), ["in_cm", "gate_cm", "pair", "well_rel", "rail"])
        rail = need["rail"][0]
        if rail <= 0:
            raise lm.MeasureError(f"cm_need_{label}.dat: the supply is not positive")
        if abs(need["in_cm"][0] / rail - at) > POINT_TOLERANCE:
            raise lm.MeasureError(f"cm_need_{label}.dat is at an input of {need['in_cm'][0] / rail:.4f} VDD, expected {at}")
        yield f"well_need_{label}_v", lm.crossing_at(need["well_rel"], need["pair"] / 2, NOMINAL)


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

    for label, at in POINTS:
        yield f"gate_{label}", lm.interpolate_at(position, gate, at)
        yield f"i_cm_{label}_ua", lm.interpolate_at(position, device, at) * 1e6
        yield f"well_{label}_v", lm.interpolate_at(position, well, at)
        yield f"clamp_hi_sink_{label}_na", lm.interpolate_at(position, sweep["hi_sink"], at) * 1e9
        yield f"clamp_lo_source_{label}_na", lm.interpolate_at(position, sweep["lo_source"], at) * 1e9

    yield from output_common_mode(folder)
    yield from well_needed(folder)


if __name__ == "__main__":
    lm.report(measure)
