import os

import numpy as np

import loop_measure as lm

POINTS = {"in0463": 0.4625, "in0500": 0.5, "in0538": 0.5375}  # input common mode at in_p and in_n, over vdd
POINT_TOLERANCE = 1e-3  # of vdd
PULSES = {"up": (1e-6, 10e-6), "down": (10e-6, 19e-6)}  # start of each pulse and end of its watch, s
PULSE_LENGTH = 0.1e-6
BASE = 0.5e-6  # the well before a pulse is its mean over this time
WINDOW = 4e-6  # the ring left at the end of a watch is looked for over this time
HYSTERESIS = 0.01  # of the peak: a smaller reversal is not a turn
LEAST_PEAK = 1e-6  # V


def turns(time, value, hysteresis):
    """(time, value) of each turn of a waveform, where it reverses by more than hysteresis."""
    found = []
    direction = 0
    extreme_at, extreme = time[0], value[0]
    for at, level in zip(time[1:], value[1:]):
        if direction == 0:
            if abs(level - extreme) > hysteresis:
                direction = 1 if level > extreme else -1
                extreme_at, extreme = at, level
        elif (level - extreme) * direction >= 0:
            extreme_at, extreme = at, level
        elif abs(level - extreme) > hysteresis:
            found.append((extreme_at, extreme))
            direction = -direction
            extreme_at, extreme = at, level
    return found


def ring_down(time, well, start, stop):
    """Peak of the well's excursion after a pulse at start, and the largest swing between turns
    in the last WINDOW before stop, in percent of that peak."""
    lm.check_increasing(time, "time")
    lm.check_finite(well, "well")
    if len(well) != len(time):
        raise lm.MeasureError("time and well differ in length")
    base = lm.time_mean(time, well, start - BASE, start)
    grid, values = lm.window(time, well, start, stop)
    excursion = values - base
    peak = float(np.max(np.abs(excursion)))
    if peak < LEAST_PEAK:
        raise lm.MeasureError(f"the pulse at {start * 1e6:g} us moved the well by less than {LEAST_PEAK * 1e6:g} uV")

    after = grid >= start + PULSE_LENGTH
    found = [(at, level) for at, level in turns(grid[after], excursion[after], HYSTERESIS * peak)
             if at >= stop - WINDOW]
    swings = [abs(b[1] - a[1]) for a, b in zip(found, found[1:])]
    return peak, 100 * max(swings, default=0.0) / peak, len(found)


def measure(folder):
    worst = []
    for point, expected in POINTS.items():
        table = lm.read_wrdata(os.path.join(folder, f"ring_{point}.dat"), ["time", "in_cm", "well_rel", "rail"])
        time = table["time"]
        rail = float(table["rail"][0])
        if rail <= 0:
            raise lm.MeasureError(f"ring_{point}.dat: the supply is not positive")
        position = float(table["in_cm"][0]) / rail
        if abs(position - expected) > POINT_TOLERANCE:
            raise lm.MeasureError(f"ring_{point}.dat is at an input of {position:.4f} VDD, expected {expected}")
        yield f"in_{point}", position
        yield f"well_{point}_v", float(table["well_rel"][0])
        for name, (start, stop) in PULSES.items():
            peak, ring, count = ring_down(time, table["well_rel"], start, stop)
            yield f"peak_{point}_{name}_mv", peak * 1e3
            yield f"turns_{point}_{name}", count
            yield f"ring_{point}_{name}_pct", ring
            worst.append(ring)
    yield "ring_pct", max(worst)


if __name__ == "__main__":
    lm.report(measure)
