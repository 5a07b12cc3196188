import math

import numpy as np

import loop_measure as lm

NOMINAL = 4.0e-6  # A, each main device
WINDOW = (0.47, 0.53)  # pair gate common mode over vdd
NEED_POINTS = (0.47, 0.50, 0.53)


# GAIN NETWORK

def feedback_factor(ri, rf, rs):
    """Share of the output that reaches a summing node, source resistance on the input side."""
    for value, name in ((ri, "ri"), (rf, "rf"), (rs, "rs")):
        if not (math.isfinite(value) and value > 0):
            raise lm.MeasureError(f"{name} = {value!r} is not a positive resistance")
    return (ri + rs) / (ri + rs + rf)


# OPEN LOOP

def crossover_poles(dc_gain, crossover, margin_deg):
    """Two poles (f1, p2) that give a loop of DC gain dc_gain unit magnitude at crossover with
    margin_deg of phase margin.

    atan(fc/f1) + atan(fc/p2) = 180 - margin and (1 + (fc/f1)^2)(1 + (fc/p2)^2) = dc_gain^2, solved
    by bisection on the first pole's phase.
    """
    if not (math.isfinite(dc_gain) and dc_gain > 1):
        raise lm.MeasureError(f"a loop gain of {dc_gain:g} has no crossover")
    if not (math.isfinite(crossover) and crossover > 0):
        raise lm.MeasureError("the crossover frequency is not positive")
    lag = math.radians(180 - margin_deg)
    if not 0 < lag < math.pi:
        raise lm.MeasureError(f"a phase margin of {margin_deg:g} deg fits no pair of poles")

    def excess(first):
        second = lag - first
        return math.log((1 + math.tan(first) ** 2) * (1 + math.tan(second) ** 2)) - 2 * math.log(dc_gain)

    # The first pole takes at least half of the lag and its excess rises with it.
    low = lag / 2
    high = min(lag, math.pi / 2) - 1e-12
    if excess(low) > 0:
        raise lm.MeasureError(f"a DC gain of {dc_gain:g} is too low for {margin_deg:g} deg at the crossover")
    if excess(high) < 0:
        raise lm.MeasureError(f"a DC gain of {dc_gain:g} is too high for {margin_deg:g} deg with two poles")
    for _ in range(200):
        middle = (low + high) / 2
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    first = (low + high) / 2
    return crossover / math.tan(first), crossover / math.tan(lag - first)


def loop_parameters(frequency, loop_gain, beta):
    """Open-loop a0, GBW and second pole that reproduce the measured loop's DC gain, crossover
    frequency and phase margin with the feedback factor beta."""
    if not 0 < beta < 1:
        raise lm.MeasureError(f"feedback factor {beta!r} outside 0 to 1")
    margin, crossover = lm.phase_margin(frequency, loop_gain)
    dc_gain = abs(loop_gain[0])
    first, second = crossover_poles(dc_gain, crossover, margin)
    a0 = dc_gain / beta
    return {
        "a0": a0,
        "gbw_mhz": a0 * first / 1e6,
        "p2_mhz": second / 1e6,
        "loop_dc_db": 20 * math.log10(dc_gain),
        "loop_unity_khz": crossover / 1e3,
        "loop_pm_deg": margin,
    }


# COMMON-MODE WINDOW

def need_line(need, rail):
    """Well that holds the nominal current at 0.47, 0.50 and 0.53 VDD (gate common mode) from the
    input stage on a driven well, and the current's slope against the well at VDD/2.

    need holds gate_cm, pair (both devices) and well_rel, one well sweep per point in order.
    """
    if not rail > 0:
        raise lm.MeasureError("the supply is not positive")
    blocks = lm.split_sweeps(need["well_rel"])
    if len(blocks) != len(NEED_POINTS):
        raise lm.MeasureError(f"the well sweep splits into {len(blocks)} runs, expected {len(NEED_POINTS)}")
    wells = []
    slope = None
    for at, (start, stop) in zip(NEED_POINTS, blocks):
        position = need["gate_cm"][start] / rail
        if abs(position - at) > 1e-3:
            raise lm.MeasureError(f"a well sweep is at {position:.4f} VDD, expected {at}")
        well = need["well_rel"][start:stop]
        device = need["pair"][start:stop] / 2
        level = lm.crossing_at(well, device, NOMINAL)
        wells.append(level)
        if at == 0.50:
            gradient = np.gradient(device, well)
            slope = float(np.interp(level, well, gradient))
    if slope >= 0:
        raise lm.MeasureError("the pair current does not fall as the well rises")
    span = (NEED_POINTS[-1] - NEED_POINTS[0]) * rail
    return {
        "well_mid_v": wells[1],
        "well_slope": (wells[2] - wells[0]) / span,
        "i_well_slope": -slope / NOMINAL,
        "i_nom_ua": NOMINAL * 1e6,
    }


def clamp_levels(well):
    """Lowest and highest well from the error amplifier alone at its full pull and push."""
    lm.check_finite(well, "well")
    if len(well) < 2:
        raise lm.MeasureError("the clamp sweep needs two points or more")
    low, high = float(np.min(well)), float(np.max(well))
    if not low < high:
        raise lm.MeasureError("the clamp sweep does not move the well")
    return {"well_min_v": low, "well_max_v": high}


def common_mode_output(gate_cm, out_cm, rail):
    """Output common mode against the gate common mode inside the window: its value at VDD/2 in mV
    and its slope, from a straight-line fit."""
    lm.check_increasing(gate_cm, "gate common mode")
    grid, values = lm.window(gate_cm / rail, out_cm, *WINDOW)
    slope, middle = np.polyfit((grid - 0.5) * rail, values, 1)
    return {"ocm_mv": (middle - rail / 2) * 1e3, "ocm_slope": float(slope)}


def gm_scale(gate_cm, found, exponent):
    """The model's pair gm against its nominal at a gate common mode (from VDD/2): the well the
    pair needs, clamped, sets the current, and gm follows the current to the given power."""
    need = found["well_mid_v"] + found["well_slope"] * gate_cm
    well = min(max(need, found["well_min_v"]), found["well_max_v"])
    current = 1 + found["i_well_slope"] * (need - well)
    if current <= 0:
        raise lm.MeasureError(f"the model's pair is off at a gate common mode of {gate_cm:+.4f} V")
    return current ** exponent


def joined_sweep(down, up):
    """One sweep in rising order from two halves that each start at the middle."""
    names = list(down)
    joined = {}
    for name in names:
        joined[name] = np.concatenate((down[name][::-1], up[name][1:]))
    lm.check_increasing(joined[names[0]], names[0])
    return joined


# OUTPUT AND OFFSET

def output_swing(out_p, out_n, rail):
    """Headroom of the outputs to vss and to vdd when the inputs overdrive them."""
    low = float(min(np.min(out_p), np.min(out_n)))
    high = float(max(np.max(out_p), np.max(out_n)))
    if not 0 <= low < high <= rail:
        raise lm.MeasureError(f"outputs from {low:g} to {high:g} V lie outside the rails")
    return {"sat_lo_v": low, "sat_hi_v": rail - high}


def input_offset_mv(out_d, gain):
    """Input-referred offset, the output's differential at zero input over the closed-loop gain."""
    if gain == 0 or not math.isfinite(gain):
        raise lm.MeasureError("no gain to refer the offset to")
    return out_d / gain * 1e3


def power_down(in_cm, in_d, out_cm, out_d):
    if in_d == 0:
        raise lm.MeasureError("the power-down point has no differential input")
    return {"pd_gain": out_d / in_d, "pd_ocm_mv": (out_cm - in_cm) * 1e3}


def turn_on_us(time, pair, enable, rail, tail=5e-6):
    """Time from en rising until the pair current stays within 10% of its final value."""
    edge = lm.rising_crossing(time, enable, rail / 2)
    if time[-1] - tail <= edge:
        raise lm.MeasureError("the run ends too soon after the enable edge")
    final = lm.time_mean(time, pair, time[-1] - tail, time[-1])
    return lm.settling_time(time, pair, edge, final, 0.1) * 1e6


# PREDICTION AGAINST TRANSISTORS

def error_pct(model, transistor):
    if not (math.isfinite(transistor) and transistor > 0 and math.isfinite(model)):
        raise lm.MeasureError(f"cannot compare {model!r} with {transistor!r}")
    return abs(model - transistor) / transistor * 100
