import os

import numpy as np

import loop_measure as lm

ENDS = (0.40, 0.60)  # input common mode over vdd
PULL = 0.0  # A into the replica diode: copy off, full sink on the lower clamp
PUSH = 8e-6  # A, four times the nominal replica current, on the upper clamp
ALIVE = 0.1e-6  # A, each main device; less means the amplifier is off, not clamped
COLUMNS = ["in_cm", "pair", "well_rel", "rail"]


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

    levels = lm.read_wrdata(os.path.join(folder, "clamps_levels.dat"), ["i-sweep", "well_rel"])
    figures.append(("lower_v", lm.interpolate_at(levels["i-sweep"], levels["well_rel"], PULL)))
    figures.append(("upper_v", lm.interpolate_at(levels["i-sweep"], levels["well_rel"], PUSH)))
    yield from figures


if __name__ == "__main__":
    lm.report(measure)
