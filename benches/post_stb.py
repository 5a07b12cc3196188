import math
import os

import numpy as np

import loop_measure as lm

POINTS = {"in0463": 0.4625, "in0475": 0.475, "in0488": 0.4875, "in0500": 0.5, "in0513": 0.5125, "in0525": 0.525,
          "in0538": 0.5375}  # input common mode at in_p and in_n, over vdd
POINT_TOLERANCE = 1e-3  # of vdd
STAGE2 = ("m5_vgs", "m5_vds", "m6_vsg", "m6_vsd")
SIGNAL_BREAK = (["v(fb_p)", "v(fb_n)"], ["v(sum_p)", "v(sum_n)"], ["i(vretp)", "i(vretn)"], ["i(vinjp)", "i(vinjn)"])
OUTPUT_BREAK = (["v(drv_p)", "v(drv_n)"], ["v(out_p)", "v(out_n)"], ["i(vretcp)", "i(vretcn)"], ["i(vinjcp)", "i(vinjcn)"])
WELL_BREAK = (["v(ea_out)"], ["v(well)"], ["i(vretw)"], ["i(vinjw)"])
UPPER_CLAMP_BREAK = (["v(clamp_hi)"], ["v(ea_out)"], ["i(vreth)"], ["i(vinjh)"])
LOWER_CLAMP_BREAK = (["v(clamp_lo)"], ["v(ea_out)"], ["i(vretl)"], ["i(vinjl)"])
WELL_LOOPS = {"well": "ea", "clamp_hi": "clamp_hi", "clamp_lo": "clamp_lo"}  # the error amplifier's and each clamp's


def loop_gain(folder, name, returned, driven, return_meters, inject_meters, common=False, prefix="stb"):
    """Return ratio of one loop. With two nodes a side the break is differential (p minus n), or
    common mode (p plus n) where common is set."""
    voltages = lm.read_wrdata(os.path.join(folder, f"{prefix}_{name}_v.dat"), ["frequency", *returned, *driven])
    currents = lm.read_wrdata(os.path.join(folder, f"{prefix}_{name}_i.dat"), ["frequency", *return_meters, *inject_meters])
    frequency = voltages["frequency"].real
    if len(frequency) != len(currents["frequency"]) or not np.allclose(frequency, currents["frequency"].real):
        raise lm.MeasureError(f"the {name} loop's two runs have different frequencies")

    def combined(table, names):
        if len(names) == 1:
            return table[names[0]]
        return table[names[0]] + table[names[1]] if common else table[names[0]] - table[names[1]]

    # Vinj reads the current flowing out of the driven side, so it is negated.
    gain = lm.double_injection(combined(voltages, returned), combined(voltages, driven),
                               combined(currents, return_meters), -combined(currents, inject_meters))
    return frequency, gain


def operating_point(folder, point):
    table = lm.read_wrdata(os.path.join(folder, f"stb_op_{point}.dat"),
                           ["in_cm", "gate_cm", "out_cm", "well_rel", "rail", *STAGE2], min_rows=1)
    rail = float(table["rail"][0])
    if rail <= 0:
        raise lm.MeasureError(f"stb_op_{point}.dat: the supply is not positive")
    position = float(table["in_cm"][0]) / rail
    if abs(position - POINTS[point]) > POINT_TOLERANCE:
        raise lm.MeasureError(f"stb_op_{point}.dat is at an input of {position:.4f} VDD, expected {POINTS[point]}")
    yield f"in_{point}", position
    yield f"gate_{point}", float(table["gate_cm"][0]) / rail
    yield f"out_cm_{point}_mv", (float(table["out_cm"][0]) - rail / 2) * 1e3
    yield f"well_{point}_v", float(table["well_rel"][0])
    for name in STAGE2:
        yield f"{name}_{point}_v", float(table[name][0])


def judged(frequency, gain, name, margins, may_stay_below_one=False):
    """Figures of one loop at one point. Its margin is added to margins, or None where a loop that
    may do so stays below a gain of 1 at every frequency and has no crossing to judge."""
    lm.check_frequency(frequency, gain)
    yield f"{name}_gain_db", 20 * math.log10(abs(gain[0]))
    if may_stay_below_one and np.max(np.abs(gain)) < 1:
        yield f"{name}_crossings", 0
        margins.append(None)
        return

    sign = lm.low_frequency_sign(frequency, gain)
    yield f"{name}_sign", sign
    if sign < 0:
        raise lm.MeasureError(f"the {name} loop is positive feedback at low frequency, with a gain of {abs(gain[0]):.3g}")
    if abs(gain[0]) > 1 or not may_stay_below_one:
        margin, unity = lm.phase_margin(frequency, gain)
    else:
        # A clamp that loads the well at low frequency only can leave a band above a gain of 1.
        margin, unity = min((180 + phase, at) for at, phase in lm.unity_crossings(frequency, gain))
    yield f"{name}_unity_khz", unity / 1e3
    yield f"pm_{name}_deg", margin
    margins.append(margin)


def well_margin(margins):
    """The well's margin from the margins of its three loops at each point.

    A loop without gain at a point has no margin there: the error amplifier's where a clamp holds
    the well, a clamp's wherever the well is inside its knee. The well's margin is the worst of
    the three loops over the points where each crosses unity.
    """
    crossing = []
    for loop, name in WELL_LOOPS.items():
        found = [margin for margin in margins[loop] if margin is not None]
        yield f"{name}_crossing_points", len(found)
        if found:
            yield f"pm_{name}_deg", min(found)
        crossing += found
    if not crossing:
        raise lm.MeasureError("the well loop has no unity-gain crossing at any point")
    yield "pm_well_deg", min(crossing)


def measure(folder):
    margins = {"sig": [], "cm": [], "well": [], "clamp_hi": [], "clamp_lo": []}
    loops = (("sig", SIGNAL_BREAK, False), ("cm", OUTPUT_BREAK, True), ("well", WELL_BREAK, False),
             ("clamp_hi", UPPER_CLAMP_BREAK, False), ("clamp_lo", LOWER_CLAMP_BREAK, False))
    for point in POINTS:
        yield from operating_point(folder, point)
        for loop, probes, common in loops:
            frequency, gain = loop_gain(folder, f"{loop}_{point}", *probes, common=common)
            yield from judged(frequency, gain, f"{loop}_{point}", margins[loop], may_stay_below_one=loop in WELL_LOOPS)
    yield "pm_sig_deg", min(margins["sig"])
    yield "pm_cm_deg", min(margins["cm"])

    yield from well_margin(margins)


if __name__ == "__main__":
    lm.report(measure)
