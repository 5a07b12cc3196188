import os
import re

import loop_measure as lm

NOMINAL = 4.0e-6  # A, each main device
POINTS = (0.47, 0.50, 0.53)  # gate common mode over vdd
METER = re.compile(r"^i\(v(l\d{3}_w\d{4}_n\d)\)$")


def sizes(path):
    """The size tags of the meters in the file's header, in their order."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise lm.MeasureError(f"cannot read {path}: {error.strerror}") from error
    found = [match.group(1) for match in map(METER.match, header) if match]
    if not found:
        raise lm.MeasureError(f"{path} has no size meters")
    return found


def measure(folder):
    path = os.path.join(folder, "wellspan.dat")
    tags = sizes(path)
    table = lm.read_wrdata(path, ["gate_cm", "well_rel", "rail", "temp_c", *(f"i(v{tag})" for tag in tags)])
    yield "rail_v", float(table["rail"][0])
    yield "temp_c", float(table["temp_c"][0])
    blocks = lm.split_sweeps(table["well_rel"])
    if len(blocks) != len(POINTS):
        raise lm.MeasureError(f"wellspan.dat holds {len(blocks)} well sweeps, expected {len(POINTS)}")

    # A size whose current stays on one side of nominal over the whole sweep has no figure at
    # that point; it is counted, never given a well.
    unreached = 0
    for at, (start, stop) in zip(POINTS, blocks):
        position = table["gate_cm"][start] / table["rail"][start]
        if abs(position - at) > 1e-3:
            raise lm.MeasureError(f"a well sweep is at {position:.4f} VDD, expected {at}")
        well = table["well_rel"][start:stop]
        for tag in tags:
            name = f"need_{tag}_{round(at * 100):03d}_v"
            try:
                yield name, lm.crossing_at(well, table[f"i(v{tag})"][start:stop], NOMINAL)
            except lm.MeasureError:
                unreached += 1
    yield "unreached", unreached


if __name__ == "__main__":
    lm.report(measure)
