import math
import os

import numpy as np

import loop_measure as lm

WELL_TARGET = 0.075  # V above vdd, mid of the -0.35 to 0.5 V window
WELL_TOLERANCE = 0.005  # V
OUTPUT_BREAK = (["v(drv_p)", "v(drv_n)"], ["v(out_p)", "v(out_n)"], ["i(vretcp)", "i(vretcn)"], ["i(vinjcp)", "i(vinjcn)"])


def loop_gain(folder, name, returned, driven, return_meters, inject_meters, common=False):
    """Return ratio of one loop. With two nodes a side the break is differential (p minus n), or
    common mode (p plus n) where common is set."""
    voltages = lm.read_wrdata(os.path.join(folder, f"stb_{name}_v.dat"), ["frequency", *returned, *driven])
    currents = lm.read_wrdata(os.path.join(folder, f"stb_{name}_i.dat"), ["frequency", *return_meters, *inject_meters])
    frequency = voltages["frequency"].real
    if len(frequency) != len(currents["frequency"]) or not np.allclose(frequency, currents["frequency"].real):
        raise lm.MeasureError(f"the {name} loop's two runs have different frequencies")

    def differential(table, names):
        if len(names) == 1:
            return table[names[0]]
        return table[names[0]] + table[names[1]] if common else table[names[0]] - table[names[1]]

    # Vinj reads the current flowing out of the driven side, so it is negated.
    gain = lm.double_injection(differential(voltages, returned), differential(voltages, driven),
                               differential(currents, return_meters), -differential(currents, inject_meters))
    return frequency, gain


def figures(frequency, gain, prefix):
    margin, unity = lm.phase_margin(frequency, gain)
    yield f"{prefix}_gain_db", 20 * math.log10(abs(gain[0]))
    yield f"{prefix}_unity_khz", unity / 1e3
    yield f"pm_{prefix}_deg", margin


def well_operating_point(folder):
    table = lm.read_wrdata(os.path.join(folder, "stb_well_op.dat"),
                           ["well_found", "well_shift", "well_mid", "well_nominal", "search_steps"], min_rows=1)
    point = {name: float(values[0]) for name, values in table.items()}
    yield "well_nominal_v", point["well_nominal"]
    if point["well_found"] != 1 or abs(point["well_mid"] - WELL_TARGET) > WELL_TOLERANCE:
        raise lm.MeasureError(f"the input common-mode search left the well at {point['well_mid']:.3f} V above vdd, "
                              f"not {WELL_TARGET} V, after {point['search_steps']:.0f} steps")
    yield "well_shift_v", point["well_shift"]
    yield "well_mid_v", point["well_mid"]


def measure(folder):
    frequency, gain = loop_gain(folder, "sig", ["v(fb_p)", "v(fb_n)"], ["v(sum_p)", "v(sum_n)"],
                                ["i(vretp)", "i(vretn)"], ["i(vinjp)", "i(vinjn)"])
    yield from figures(frequency, gain, "sig")

    frequency, gain = loop_gain(folder, "cmnom", *OUTPUT_BREAK, common=True)
    yield "cm_nominal_t0", float(gain[0].real)

    yield from well_operating_point(folder)
    frequency, gain = loop_gain(folder, "cm", *OUTPUT_BREAK, common=True)
    yield from figures(frequency, gain, "cm")

    frequency, gain = loop_gain(folder, "well", ["v(ea_out)"], ["v(well)"], ["i(vretw)"], ["i(vinjw)"])
    sign = lm.low_frequency_sign(frequency, gain)
    yield "well_loop_sign", sign
    yield from figures(frequency, gain, "well")


if __name__ == "__main__":
    lm.report(measure)
