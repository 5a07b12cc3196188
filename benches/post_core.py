import os

import numpy as np

import loop_measure as lm
from post_stb import LOWER_CLAMP_BREAK, UPPER_CLAMP_BREAK, WELL_BREAK, judged, loop_gain, well_margin

POINTS = ("047", "050", "053")  # pair gate common mode, hundredths of vdd
SWEEP_START = 0.47  # pair gate common mode, share of vdd
SWEEP_STOP = 0.53


def operating_point(folder, point):
    table = lm.read_wrdata(os.path.join(folder, f"core_op_{point}.dat"), ["gate_cm", "well_rel", "pair", "rail"], min_rows=1)
    rail = float(table["rail"][0])
    if rail <= 0:
        raise lm.MeasureError(f"core_op_{point}.dat: the supply is not positive")
    yield f"gate_{point}", float(table["gate_cm"][0]) / rail
    yield f"well_{point}_v", float(table["well_rel"][0])
    # Vpair carries both devices of the main pair.
    yield f"i_dev_{point}_ua", float(table["pair"][0]) / 2 * 1e6


def junction_bias(folder):
    """Worst forward (source above well) and reverse (well above source) bias over the sweep."""
    sweep = lm.read_wrdata(os.path.join(folder, "core_sweep.dat"), ["gate_cm", "source", "well", "rail"])
    rail = sweep["rail"]
    if np.any(rail <= 0):
        raise lm.MeasureError("core_sweep.dat: the supply is not positive")
    position = sweep["gate_cm"] / rail
    if position.min() > SWEEP_START + 1e-3 or position.max() < SWEEP_STOP - 1e-3:
        raise lm.MeasureError(f"core_sweep.dat covers {position.min():.4f} to {position.max():.4f} VDD, "
                              f"not {SWEEP_START} to {SWEEP_STOP}")
    inside = (position >= SWEEP_START - 1e-3) & (position <= SWEEP_STOP + 1e-3)
    forward = (sweep["source"] - sweep["well"])[inside]
    reverse = -forward
    position = position[inside]
    yield "well_forward_v", float(forward.max())
    yield "well_forward_at", float(position[np.argmax(forward)])
    yield "well_reverse_v", float(reverse.max())
    yield "well_reverse_at", float(position[np.argmax(reverse)])


def measure(folder):
    breaks = {"well": WELL_BREAK, "clamp_hi": UPPER_CLAMP_BREAK, "clamp_lo": LOWER_CLAMP_BREAK}
    margins = {loop: [] for loop in breaks}
    for point in POINTS:
        yield from operating_point(folder, point)
        for loop, probes in breaks.items():
            frequency, gain = loop_gain(folder, f"{loop}_{point}", *probes, prefix="core")
            yield from judged(frequency, gain, f"{loop}_{point}", margins[loop], may_stay_below_one=True)

    yield from well_margin(margins)
    yield from junction_bias(folder)


if __name__ == "__main__":
    lm.report(measure)
