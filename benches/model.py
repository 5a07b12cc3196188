import math
import os
import re
import subprocess
import sys

import numpy as np

import loop_measure as lm
import model_fit as fit
import signal_measure as sm
from post_stb import SIGNAL_BREAK, loop_gain

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = ("model_amp", "model_loop")
SOURCE_KOHM = 10.0  # every bench's source resistance
GM_EXPONENT = 0.5  # not fitted: the pair's gm against its current, near square law at 4 uA

# In the order of the model's parameter list.
PARAMETERS = ("rin_kohm", "rf_kohm", "rs_kohm", "a0", "gbw_mhz", "p2_mhz", "gm_exponent",
              "ocm_mv", "ocm_slope", "sat_lo_v", "sat_hi_v", "vos_mv", "i_nom_ua", "well_mid_v",
              "well_slope", "well_min_v", "well_max_v", "i_well_slope", "t_on_us", "pd_gain",
              "pd_ocm_mv")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# DECKS

def write_deck(name, folder, header, netlist):
    """The bench's deck with the corner's header and the cells' netlist in front of its body."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    body = body.replace(".include ../spice/", f".include {ROOT}/spice/")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return path


def simulate(name, folder, header, netlist):
    deck = write_deck(name, folder, header, netlist)
    log = os.path.join(folder, f"{name}.log")
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise lm.MeasureError(f"ngspice failed on {name}.sp with exit {result.returncode}; see {log}")

    # ngspice -b exits 0 after an error in the control block, so its log is read too.
    with open(log) as handle:
        for line in handle:
            if line.startswith("Error") or "simulation(s) aborted" in line:
                raise lm.MeasureError(f"{name}.sp: {line.strip()}; see {log}")


# PARAMETERS

def read(folder, name, columns, min_rows=2):
    return lm.read_wrdata(os.path.join(folder, name), columns, min_rows)


def parameters(folder):
    """Every model parameter from the two runs, and the transistors' own closed-loop figures."""
    found = {"rs_kohm": SOURCE_KOHM, "gm_exponent": GM_EXPONENT}

    network = read(folder, "model_rnet.dat", ["ri", "rf"], min_rows=1)
    ri, rf = float(network["ri"][0]), float(network["rf"][0])
    found["rin_kohm"], found["rf_kohm"] = ri / 1e3, rf / 1e3
    beta = fit.feedback_factor(ri, rf, SOURCE_KOHM * 1e3)

    frequency, signal = loop_gain(folder, "sig", *SIGNAL_BREAK, prefix="model")
    loop = fit.loop_parameters(frequency.real, signal, beta)

    point = read(folder, "model_op.dat", ["gate_cm", "out_cm", "out_d", "well_rel", "pair", "rail"], min_rows=1)
    rail = float(point["rail"][0])

    response = read(folder, "model_ac.dat", ["frequency", "gain_re", "gain_im"])
    try:
        gain, corner, peaking = sm.closed_loop(response["frequency"], response["gain_re"] + 1j * response["gain_im"])
    except sm.MeasureError as error:
        raise lm.MeasureError(str(error)) from error
    transistor = {"tr_gain": gain, "tr_bw_khz": corner / 1e3, "tr_peaking_db": peaking}
    found["vos_mv"] = fit.input_offset_mv(float(point["out_d"][0]), gain)

    halves = [read(folder, f"model_cm_{side}.dat", ["in_cm", "gate_cm", "out_cm", "well_rel", "pair", "rail"])
              for side in ("down", "up")]
    sweep = fit.joined_sweep(*halves)
    output = fit.common_mode_output(sweep["gate_cm"], sweep["out_cm"], rail)
    found.update(output)

    swing = read(folder, "model_dif.dat", ["in_d", "out_p_v", "out_n_v", "rail"])
    found.update(fit.output_swing(swing["out_p_v"], swing["out_n_v"], rail))

    need = read(folder, "model_need.dat", ["gate_cm", "pair", "well_rel", "rail"])
    found.update(fit.need_line(need, rail))
    clamps = read(folder, "model_clamps.dat", ["well_rel"])
    found.update(fit.clamp_levels(clamps["well_rel"]))

    down = read(folder, "model_pd.dat", ["in_cm", "in_d", "out_cm", "out_d", "pair"], min_rows=1)
    found.update(fit.power_down(*(float(down[name][0]) for name in ("in_cm", "in_d", "out_cm", "out_d"))))

    start = read(folder, "model_startup.dat", ["time", "pair", "enable", "rail"])
    found["t_on_us"] = fit.turn_on_us(start["time"], start["pair"], start["enable"], rail)

    # The loop was measured at the bench's own pair current, which the model scales from nominal
    # where the well sits on a clamp, so the gain and GBW are referred back to nominal current.
    scale = fit.gm_scale(float(point["gate_cm"][0]) - rail / 2, found, GM_EXPONENT)
    found["a0"] = loop["a0"] / scale
    found["gbw_mhz"] = loop["gbw_mhz"] / scale
    found["p2_mhz"] = loop["p2_mhz"]
    transistor["gm_scale_op"] = scale
    transistor.update({key: loop[key] for key in ("loop_dc_db", "loop_unity_khz", "loop_pm_deg")})
    transistor["tr_well_v"] = float(point["well_rel"][0])
    transistor["tr_i_dev_ua"] = float(point["pair"][0]) / 2 * 1e6
    transistor["tr_ocm_v"] = float(point["out_cm"][0])
    return found, transistor, rail, response


def write_parameters(folder, found, rail, vdd33):
    path = os.path.join(folder, "laota_params.svh")
    with open(path, "w") as handle:
        handle.write(f"// Written by benches/model.py at corner {os.environ.get('SIGNOFF_CORNER', '?')}\n")
        for name in PARAMETERS:
            handle.write(f"localparam real {name} = {found[name]:.9g};\n")
        handle.write(f"localparam real vdd_v = {rail:.9g};\n")
        handle.write(f"localparam real vdd33_v = {vdd33:.9g};\n")
    return path


def write_response(path, frequency, gain_re, gain_im):
    with open(path, "w") as handle:
        handle.write("# frequency_hz gain_db, transistors, closed loop\n")
        for at, level in zip(frequency, 20 * np.log10(np.abs(gain_re + 1j * gain_im))):
            handle.write(f"{at:.6g} {level:.6g}\n")


# MODEL

def run_model(folder):
    """Compile and run the model's testbench on the parameters, and return its figures."""
    binary = os.path.join(folder, "laota_tb.vvp")
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", folder, "-I", os.path.join(ROOT, "model"), "-o", binary,
         os.path.join(ROOT, "model", "laota.sv"), os.path.join(ROOT, "model", "laota_tb.sv")],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise lm.MeasureError(f"iverilog failed: {compile_run.stderr.strip()}")
    response = os.path.join(folder, "model_response.txt")
    model_run = subprocess.run(["vvp", "-n", binary, f"+response={response}"],
                               capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "model_tb.log"), "w") as handle:
        handle.write(model_run.stdout + model_run.stderr)
    if model_run.returncode != 0:
        raise lm.MeasureError(f"the model's testbench exited {model_run.returncode}; see model_tb.log")
    return model_figures(model_run.stdout)


def model_figures(text):
    figures = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise lm.MeasureError(f"the testbench printed an unreadable figure: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise lm.MeasureError(f"the testbench printed {line.strip()!r}") from error
        if not math.isfinite(value):
            raise lm.MeasureError(f"the testbench printed {line.strip()!r}")
        figures[match.group(1)] = value
    if "bw_khz" not in figures:
        raise lm.MeasureError("the testbench printed no bw_khz")
    return figures


def measure(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd33 = os.environ.get("SIGNOFF_VDD33")
    if not (header and netlist and vdd33):
        raise lm.MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD33 must be set")

    for name in DECKS:
        simulate(name, folder, header, netlist)
    found, transistor, rail, response = parameters(folder)
    write_parameters(folder, found, rail, float(vdd33))
    write_response(os.path.join(folder, "transistor_response.txt"),
                   response["frequency"], response["gain_re"], response["gain_im"])

    yield from transistor.items()
    yield from ((name, found[name]) for name in PARAMETERS)
    figures = run_model(folder)
    yield from ((f"tb_{name}", value) for name, value in figures.items())
    yield "bw_err_pct", fit.error_pct(figures["bw_khz"], transistor["tr_bw_khz"])


if __name__ == "__main__":
    lm.report(measure)
