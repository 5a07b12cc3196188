import os

import numpy as np

import loop_measure as lm

ENDS = (0.40, 0.60)  # input common mode over vdd
PULL = 0.0  # A into the replica diode: copy off, full sink on the lower clamp
PUSH = 8e-6  # A, four times the nominal replica current, on the upper clamp
ALIVE = 0.1e-6  # A, each main device; less means the amplifier is off, not clamped
KNEE = 1e-9  # A, the clamp current that marks a knee
FULL = 0.5e-6  # A, the error amplifier's full push or sink
INSIDE = 0.05  # V inside a knee, from where on a clamp must draw nothing
COLUMNS = ["in_cm", "pair", "well_rel", "rail"]
RAMPS = ["upper_fast", "upper_slow", "lower_fast", "lower_slow"]  # ramp at 1 V/us or 0.2 V/us


def knee(well, current, level):
    """Well from which on the current stays at level or above, for a clamp that acts at high well."""
    lm.check_increasing(well, "well")
    lm.check_finite(current, "current")
    below = current < level
    if below[-1]:
        raise lm.MeasureError(f"the clamp carries less than {level:g} A at the end of the sweep")
    if not below.any():
        raise lm.MeasureError(f"the clamp carries {level:g} A over the whole sweep")
    index = np.nonzero(below)[0][-1]
    share = (level - current[index]) / (current[index + 1] - current[index])
    return float(well[index] + share * (well[index + 1] - well[index]))


def wake_up(time, well, current, level, direction):
    """Time from the ramp passing the static level until the clamp current reaches FULL."""
    passed = lm.rising_crossing(time, direction * well, direction * level)
    return lm.rising_crossing(time, current, FULL) - passed


def levels(folder):
    # The level sweeps run from each end towards the middle; the upper one falls in current.
    low = lm.read_wrdata(os.path.join(folder, "clamps_levels_low.dat"), ["i-sweep", "well_rel"])
    high = lm.read_wrdata(os.path.join(folder, "clamps_levels_high.dat"), ["i-sweep", "well_rel"])
    lower = lm.interpolate_at(low["i-sweep"], low["well_rel"], PULL)
    upper = lm.interpolate_at(high["i-sweep"][::-1], high["well_rel"][::-1], PUSH)
    return lower, upper


def forced(folder):
    sweep = lm.read_wrdata(os.path.join(folder, "clamps_forced.dat"), ["well_rel", "upper", "lower"])
    well = sweep["well_rel"]
    upper, lower = sweep["upper"], sweep["lower"]
    upper_knee = knee(well, upper, KNEE)
    upper_full = knee(well, upper, FULL)
    lower_knee = -knee(-well[::-1], lower[::-1], KNEE)
    lower_full = -knee(-well[::-1], lower[::-1], FULL)
    quiet_upper = well <= upper_knee - INSIDE
    quiet_lower = well >= lower_knee + INSIDE
    if not quiet_upper.any() or not quiet_lower.any():
        raise lm.MeasureError(f"the sweep does not reach {INSIDE} V inside both knees")
    return [("upper_knee_v", upper_knee), ("upper_full_v", upper_full),
            ("lower_knee_v", lower_knee), ("lower_full_v", lower_full),
            ("upper_leak_na", float(np.max(np.abs(upper[quiet_upper]))) * 1e9),
            ("lower_leak_na", float(np.max(np.abs(lower[quiet_lower]))) * 1e9)]


def measure(folder):
    # Two halves from VDD/2, one falling to 0.40 VDD and one rising to 0.60 VDD, joined in order.
    down = lm.read_wrdata(os.path.join(folder, "clamps_down.dat"), COLUMNS)
    up = lm.read_wrdata(os.path.join(folder, "clamps_up.dat"), COLUMNS)
    sweep = {name: np.concatenate((down[name][::-1], up[name][1:])) for name in COLUMNS}
    if min(sweep["rail"]) <= 0:
        raise lm.MeasureError("the supply column is not positive")
    position = sweep["in_cm"] / sweep["rail"]
    device = sweep["pair"] / 2
    well = sweep["well_rel"]
    if min(device) < ALIVE:
        at = position[int(np.argmin(device))]
        raise lm.MeasureError(f"the pair carries {min(device) * 1e6:.3f} uA a device at {at:.3f} VDD: the amplifier is off")

    # Everything is measured before the first figure prints, so a bad file prints none.
    figures = []
    for at in ENDS:
        figures.append((f"well_{round(at * 100):03d}_v", lm.interpolate_at(position, well, at)))
    low, high = lm.window_extremes(position, well, *ENDS)
    figures += [("well_lo_v", low), ("well_hi_v", high)]
    for at in ENDS:
        figures.append((f"i_dev_{round(at * 100):03d}_ua", lm.interpolate_at(position, device, at) * 1e6))

    lower, upper = levels(folder)
    figures += [("lower_v", lower), ("upper_v", upper)]

    currents = forced(folder)
    figures += currents
    static = dict(currents)
    for ramp in RAMPS:
        side, rate = ramp.split("_")
        data = lm.read_wrdata(os.path.join(folder, f"clamps_ramp_{ramp}.dat"), ["time", "well_rel", "current"])
        direction = 1 if side == "upper" else -1
        delay = wake_up(data["time"], data["well_rel"], data["current"], static[f"{side}_full_v"], direction)
        figures.append((f"{side}_wake_{rate}_ns", delay * 1e9))
    yield from figures


if __name__ == "__main__":
    lm.report(measure)
