import argparse
import csv
import math
import os
import re
import sys

import loop_measure as lm

NOMINAL = 4.0  # uA, each main device
BAND = 0.10  # of nominal
SUPPLY_RANGE = (1.14, 1.26)  # V, the specification's
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(\w+) vdd=(\d+(?:\.\d*)?)$")
ROWS = {
    "tailed_device_a": ("tailed", "a"),
    "tailed_device_b": ("tailed", "b"),
    "laota_device_a": ("laota", "a"),
    "laota_device_b": ("laota", "b"),
}
DESIGNS = {"tailed": "long-tailed pair", "laota": "LAOTA"}
COLORS = {"tailed": "tab:red", "laota": "tab:blue"}
CORNERS = {"tt": "-", "slow_cold": "--", "fast_hot": "-."}
SIDES = ("a", "b")


# OPERATING POINT

def operating_point(path, columns):
    """The named values of a wrdata file that holds exactly one operating point."""
    table = lm.read_wrdata(path, columns, min_rows=1)
    rows = len(table[columns[0]])
    if rows != 1:
        raise lm.MeasureError(f"{path} holds {rows} rows, expected one operating point")
    return {name: float(values[0]) for name, values in table.items()}


def deviation_pct(*currents):
    """Largest distance of the device currents (uA) from nominal, in percent of nominal."""
    if not currents:
        raise lm.MeasureError("no device current")
    for current in currents:
        if not math.isfinite(current) or current <= 0:
            raise lm.MeasureError(f"a device current of {current:g} uA is not positive")
    return max(abs(current - NOMINAL) for current in currents) / NOMINAL * 100


def worst(*currents):
    """The device current farthest from nominal."""
    deviation_pct(*currents)
    return max(currents, key=lambda current: abs(current - NOMINAL))


# VALUES

def read_values(path):
    """currents[design][corner][vdd] = {"a": uA, "b": uA} from a spec/values.csv of signoff sim."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise lm.MeasureError(f"cannot read {path}: {error.strerror}") from error
    if not lines or lines[0] != HEADER:
        raise lm.MeasureError(f"{path} does not begin with the header {','.join(HEADER)}")

    currents = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise lm.MeasureError(f"{path} line {number}: {len(fields)} fields, expected {len(HEADER)}")
        row, where, value, unit, _ = fields
        if row not in ROWS:
            raise lm.MeasureError(f"{path} line {number}: unknown row {row!r}")
        match = WHERE.match(where)
        if not match:
            raise lm.MeasureError(f"{path} line {number}: {where!r} is not a corner and one vdd")
        corner, vdd = match.group(1), round(float(match.group(2)), 4)
        if corner not in CORNERS:
            raise lm.MeasureError(f"{path} line {number}: unknown corner {corner!r}")
        if unit != "uA":
            raise lm.MeasureError(f"{path} line {number}: unit {unit!r}, expected uA")
        try:
            current = float(value)
        except ValueError as error:
            raise lm.MeasureError(f"{path} line {number}: {error}") from error
        if not math.isfinite(current):
            raise lm.MeasureError(f"{path} line {number}: {row} is not finite")

        design, side = ROWS[row]
        point = currents.setdefault(design, {}).setdefault(corner, {}).setdefault(vdd, {})
        if side in point:
            raise lm.MeasureError(f"{path} line {number}: {row} at {where} appears twice")
        point[side] = current

    check_complete(currents, path)
    return currents


def check_complete(currents, path):
    for design in DESIGNS:
        if design not in currents:
            raise lm.MeasureError(f"{path} has no figures for {DESIGNS[design]}")
    if "tt" not in currents["tailed"]:
        raise lm.MeasureError(f"{path} has no figures at tt")
    conditions = {design: {(corner, vdd) for corner, points in found.items() for vdd in points}
                  for design, found in currents.items()}
    if conditions["tailed"] != conditions["laota"]:
        corner, vdd = sorted(conditions["tailed"] ^ conditions["laota"])[0]
        raise lm.MeasureError(f"{path}: only one design has figures at {corner} vdd={vdd:g}")
    for design, found in currents.items():
        for corner, points in found.items():
            if len(points) < 2:
                raise lm.MeasureError(f"{path}: {DESIGNS[design]} at {corner} has fewer than two supplies")
            for vdd, point in points.items():
                for side in SIDES:
                    if side not in point:
                        raise lm.MeasureError(f"{path}: {DESIGNS[design]} device {side.upper()} has no figure "
                                              f"at {corner} vdd={vdd:g}")


# REPORT

def corners_of(currents):
    return [corner for corner in CORNERS if corner in currents["tailed"]]


def table(currents):
    lines = ["corner     vdd (V)  tailed A  tailed B  LAOTA A  LAOTA B  (uA)"]
    for corner in corners_of(currents):
        for vdd in sorted(currents["tailed"][corner]):
            values = [currents[design][corner][vdd][side] for design in DESIGNS for side in SIDES]
            lines.append(f"{corner:9s}  {vdd:7.2f}  " + "  ".join(f"{value:7.3f}" for value in values))
    return "\n".join(lines)


def plot(currents, png, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.axhspan(NOMINAL * (1 - BAND), NOMINAL * (1 + BAND), color="0.88", label="4 uA +/-10%")
    axes.axhline(NOMINAL, color="0.3", linewidth=0.8)
    axes.axvspan(*SUPPLY_RANGE, color="tab:green", alpha=0.08, label="specified VDD range")

    for corner in corners_of(currents):
        for design, label in DESIGNS.items():
            points = currents[design][corner]
            supplies = sorted(points)
            axes.plot(supplies, [worst(*points[vdd].values()) for vdd in supplies], CORNERS[corner],
                      color=COLORS[design], marker="o", markersize=3, label=f"{label}, {corner}")

    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("current per pair device (uA)")
    axes.set_title("Pair device current against VDD, input common mode VDD/2")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.text(0.01, 0.01, note, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(png)
    plt.close(figure)


NOTE = ("make tail-compare (signoff sim signoff/sweeps/tailcompare.toml tailed paircurrent)\n"
        "LAOTA in closed loop with its extracted core, the tailed pair from its schematic; "
        "each point is the device farther from 4 uA")


def main(argv):
    parser = argparse.ArgumentParser(prog=os.path.basename(argv[0]))
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv[1:])
    try:
        currents = read_values(os.path.join(args.folder, "spec", "values.csv"))
    except lm.MeasureError as problem:
        print(f"{parser.prog}: {problem}", file=sys.stderr)
        return 1
    print(table(currents))
    plot(currents, args.out, NOTE)
    print(f"{args.out} written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
