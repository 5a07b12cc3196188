import os

import loop_measure as lm

NOMINAL_PAIR = 8.0e-6  # A, both main devices
PAIR_SHARE = 0.25  # of nominal, least pair current that counts as enabled
LOGIC_SHARE = 0.9  # of the rail, least en_i and en33 that count as high
BIAS_SHARE = 0.9  # of the reference diode's voltage, least bias line that counts as connected
REFERENCE_LEAST = 0.2  # V on the reference diode, so that iref counts as present
COLUMNS = ["rail", "rail33", "en33", "en_i", "bias_line", "reference", "pair", "well_rel", "idd", "idd33"]


def measure(folder):
    point = lm.read_wrdata(os.path.join(folder, "opstart.dat"), COLUMNS, min_rows=1)
    value = {name: float(point[name][0]) for name in COLUMNS}
    if value["rail"] <= 0 or value["rail33"] <= 0:
        raise lm.MeasureError("a supply is not positive")
    if value["reference"] < REFERENCE_LEAST:
        raise lm.MeasureError(f"the reference diode sits at {value['reference']:.3g} V, so iref is not present")

    yield "en33_v", value["en33"]
    yield "en_i_v", value["en_i"]
    yield "bn_v", value["bias_line"]
    yield "iref_v", value["reference"]
    yield "pair_ua", value["pair"] * 1e6
    yield "well_v", value["well_rel"]
    yield "idd_ua", value["idd"] * 1e6
    yield "idd33_ua", value["idd33"] * 1e6

    checks = (value["en33"] >= LOGIC_SHARE * value["rail33"],
              value["en_i"] >= LOGIC_SHARE * value["rail"],
              value["bias_line"] >= BIAS_SHARE * value["reference"],
              value["pair"] >= PAIR_SHARE * NOMINAL_PAIR)
    yield "enabled", 1 if all(checks) else 0


if __name__ == "__main__":
    lm.report(measure)
