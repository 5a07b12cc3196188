import glob
import math
import os
import re
import sys

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.14, 1.2, 1.26)  # V
TEMPERATURES = (0.0, 27.0, 70.0)  # C
POINTS = ("047", "050", "053")  # gate common mode in hundredths of vdd
WINDOW = (-0.35, 0.5)  # V, well minus vdd
DRAWN = "l560_w0784_n4"
FIRST_CUT = "l280_w0448_n4"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NEED = re.compile(r"^need_(l\d{3}_w\d{4}_n\d)_(\d{3})_v$")


class ReportError(ValueError):
    pass


# READING

def read_log(path):
    """Figures of one post.log, every line a 'name = number'."""
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle if line.strip()]
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error
    figures = {}
    for number, line in enumerate(lines, start=1):
        match = FIGURE.match(line)
        if not match:
            raise ReportError(f"{path} line {number} is not a figure: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise ReportError(f"{path} line {number}: {error}") from error
        if not math.isfinite(value):
            raise ReportError(f"{path} line {number}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    for name in ("rail_v", "temp_c", "unreached"):
        if name not in figures:
            raise ReportError(f"{path} has no {name}")
    return figures


def closest(value, choices, what, path):
    best = min(choices, key=lambda choice: abs(choice - value))
    if abs(best - value) > 1e-3:
        raise ReportError(f"{path}: {what} {value:g} is none of {', '.join(map(str, choices))}")
    return best


def read_runs(top):
    """needs[(process, vdd, temp, point)][size] = well, from top/PROCESS/spec/wellspan/*/post.log."""
    needs = {}
    for process in PROCESSES:
        logs = sorted(glob.glob(os.path.join(top, process, "spec", "wellspan", "*", "post.log")))
        if not logs:
            raise ReportError(f"no runs of process {process} under {top}")
        for path in logs:
            figures = read_log(path)
            vdd = closest(figures["rail_v"], SUPPLIES, "supply", path)
            temp = closest(figures["temp_c"], TEMPERATURES, "temperature", path)
            for name, value in figures.items():
                match = NEED.match(name)
                if match:
                    key = (process, vdd, temp, match.group(2))
                    if match.group(1) in needs.setdefault(key, {}):
                        raise ReportError(f"{path}: {name} appears twice for {key}")
                    needs[key][match.group(1)] = value
    expected = {(p, v, t, c) for p in PROCESSES for v in SUPPLIES for t in TEMPERATURES for c in POINTS}
    missing = sorted(expected - set(needs))
    if missing:
        raise ReportError(f"{len(missing)} conditions have no run, the first {missing[0]}")
    return needs


# ANALYSIS

def sizes_of(needs):
    everywhere = None
    for found in needs.values():
        everywhere = set(found) if everywhere is None else everywhere & set(found)
    every = set().union(*needs.values())
    return sorted(every), sorted(everywhere)


def spread(needs, size, keep):
    """Lowest and highest need of one size over the conditions that keep accepts."""
    values = [found[size] for key, found in needs.items() if keep(*key)]
    if not values:
        raise ReportError("no condition is selected")
    return min(values), max(values)


def causes(needs, size):
    """Span of the need from each cause alone, the others at tt, 1.2 V, 27 C and 0.50 VDD."""
    return [
        ("gate common mode 0.47 to 0.53 VDD", spread(needs, size, lambda p, v, t, c: (p, v, t) == ("tt", 1.2, 27.0))),
        ("VDD 1.14 to 1.26 V", spread(needs, size, lambda p, v, t, c: (p, t, c) == ("tt", 27.0, "050"))),
        ("temperature 0 to 70 C", spread(needs, size, lambda p, v, t, c: (p, v, c) == ("tt", 1.2, "050"))),
        ("process (tt ss ff sf fs)", spread(needs, size, lambda p, v, t, c: (v, t, c) == (1.2, 27.0, "050"))),
        ("all together", spread(needs, size, lambda p, v, t, c: True)),
    ]


def shortfall(low, high):
    """How far the need passes each edge of the window, zero where it stays inside."""
    return max(0.0, WINDOW[0] - low), max(0.0, high - WINDOW[1])


# REPORT

def report(needs):
    lines = []
    every, complete = sizes_of(needs)
    if DRAWN not in complete:
        raise ReportError(f"the drawn size {DRAWN} lacks a figure at some condition")

    lines.append(f"Well minus VDD that holds 4 uA in the drawn device ({DRAWN}), V")
    lines.append("process  vdd   temp   0.47 VDD  0.50 VDD  0.53 VDD")
    for process in PROCESSES:
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                row = [needs[(process, vdd, temp, point)][DRAWN] for point in POINTS]
                lines.append(f"{process:7s}  {vdd:4.2f}  {temp:4.0f}  " + "  ".join(f"{value:+8.3f}" for value in row))

    for label, size in (("drawn device", DRAWN), ("first cut", FIRST_CUT)):
        if size not in complete:
            continue
        lines.append("")
        lines.append(f"Span of the need by cause, {label} ({size}), V (window {WINDOW[0]:+.2f} to {WINDOW[1]:+.2f})")
        for cause, (low, high) in causes(needs, size):
            lines.append(f"{cause:36s} {high - low:6.3f}  ({low:+.3f} to {high:+.3f})")

    lines.append("")
    lines.append("Every size over every condition, V")
    lines.append("size            lowest   highest  span    below window  above window")
    spans = []
    for size in every:
        if size not in complete:
            lines.append(f"{size:14s}  4 uA not reached at some condition inside the sweep")
            continue
        low, high = spread(needs, size, lambda *key: True)
        below, above = shortfall(low, high)
        spans.append((high - low, size))
        lines.append(f"{size:14s}  {low:+7.3f}  {high:+7.3f}  {high - low:6.3f}  {below:12.3f}  {above:12.3f}")
    if not spans:
        raise ReportError("no size has a figure at every condition")

    span, size = min(spans)
    fits = [name for width, name in spans if width <= WINDOW[1] - WINDOW[0]]
    lines.append("")
    lines.append(f"Smallest span: {span:.3f} V ({size}), against a window of {WINDOW[1] - WINDOW[0]:.2f} V.")
    lines.append(f"Sizes whose span fits the window: {', '.join(fits) if fits else 'none'}.")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        sys.exit(f"usage: {argv[0]} FOLDER")
    try:
        print(report(read_runs(argv[1])))
    except ReportError as problem:
        sys.exit(f"{argv[0]}: {problem}")


if __name__ == "__main__":
    main(sys.argv)
