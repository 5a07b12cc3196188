#!/usr/bin/env python3
import math
import os
import sys

import klayout.db as db

# KIT LAYERS
# Layer and datatype numbers from the SG13G2 layer table, named as there.
LAYERS = {
    "Activ.drawing": (1, 0),
    "pSD.drawing": (14, 0),
    "nSD.block": (7, 21),
    "NWell.drawing": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub.drawing": (60, 0),
    "Metal1.drawing": (8, 0),
    "Metal2.drawing": (10, 0),
    "Metal3.drawing": (30, 0),
    "Metal4.drawing": (50, 0),
    "Metal5.drawing": (67, 0),
    "TopMetal2.drawing": (134, 0),
    "IND.drawing": (27, 0),
}

# KIT RULES
LU_B_UM = 20.0  # N+ Activ in PWell to the nearest pSD PWell tie, at most

# key, entry in the kit's rule table, layer, wider than, run above, space at least (um)
WIDE_RULES = (
    ("m1_e", "M1_e", "Metal1", 0.3, 1.0, 0.22),
    ("m1_f", "M1_f", "Metal1", 10.0, 10.0, 0.6),
    ("m2_e", "Mn_e", "Metal2", 0.39, 1.0, 0.24),
    ("m2_f", "Mn_f", "Metal2", 10.0, 10.0, 0.6),
    ("m3_e", "Mn_e", "Metal3", 0.39, 1.0, 0.24),
    ("m3_f", "Mn_f", "Metal3", 10.0, 10.0, 0.6),
    ("m4_e", "Mn_e", "Metal4", 0.39, 1.0, 0.24),
    ("m4_f", "Mn_f", "Metal4", 10.0, 10.0, 0.6),
    ("m5_e", "Mn_e", "Metal5", 0.39, 1.0, 0.24),
    ("m5_f", "Mn_f", "Metal5", 10.0, 10.0, 0.6),
    ("tm2_br", "TM2_bR", "TopMetal2", 5.0, 50.0, 5.0),
)

SEARCH_FACTOR = 5  # neighbours are looked for out to this many times the rule's space
CIRCLE_POINTS = 128
LU_B_STEP_UM = 0.005


class LayoutError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise LayoutError("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"unreadable ({str(error).splitlines()[0]})")

    tops = list(layout.top_cells())
    if len(tops) != 1:
        stem = os.path.splitext(os.path.basename(path))[0]
        tops = [cell for cell in tops if cell.name == stem]
    if len(tops) != 1:
        raise LayoutError("no single top cell")
    return layout, tops[0]


def region(layout, top, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius):
    """A polygon inscribed in a circle, so the dilation it gives never overstates coverage."""
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])


def farthest_distance(areas, ties, step):
    """Largest distance in dbu from any point of areas to the nearest tie, by bisection."""
    def covered(distance):
        return (areas - ties.minkowski_sum(circle(distance)).merged()).is_empty()

    box = areas.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 2
    if not covered(high):
        raise LayoutError("LU.b bisection found no upper bound")
    if covered(0):
        return 0
    while high - low > step:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


# LU.B
def latchup(layout, top, dbu):
    figures, findings, failures = [], [], []

    chip = db.Region(top.bbox())
    digisub = region(layout, top, "DigiSub.drawing")
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = chip - region(layout, top, "PWell.block") - region(layout, top, "NWell.drawing") - digisub_gap
    activ = region(layout, top, "Activ.drawing")
    psd = region(layout, top, "pSD.drawing")
    nactiv = activ - (psd + region(layout, top, "nSD.block"))
    areas = nactiv & pwell
    ties = (activ & psd) & pwell

    if areas.is_empty() and ties.is_empty():
        failures.append("lu_b")
        findings.append("LU.b: no N+ Activ outside an n-well and no substrate tie")
        return figures, findings, failures
    if areas.is_empty():
        findings.append("LU.b: no N+ Activ outside an n-well, so nothing to measure")
        return figures, findings, failures
    if ties.is_empty():
        failures.append("lu_b")
        findings.append("LU.b: N+ Activ outside an n-well but no substrate tie")
        return figures, findings, failures

    farthest = farthest_distance(areas, ties, max(1, round(LU_B_STEP_UM / dbu))) * dbu
    figures.append(("lu_b_max_um", f"{farthest:.2f}"))
    figures.append(("lu_b_rule_um", f"{LU_B_UM:.2f}"))
    figures.append(("lu_b_margin_um", f"{LU_B_UM - farthest:.2f}"))
    if farthest > LU_B_UM:
        failures.append("lu_b")
    return figures, findings, failures


# WIDE-LINE SPACING
def wide_lines(layout, top, dbu):
    figures, findings, failures = [], [], []

    metals = {rule[2]: region(layout, top, rule[2] + ".drawing") for rule in WIDE_RULES}
    if all(metal.is_empty() for metal in metals.values()):
        failures.append("metal")
        findings.append("no shape on Metal1 to Metal5 or TopMetal2")
        return figures, findings, failures

    inductor = region(layout, top, "IND.drawing")
    for key, _, layer, width, run, space in WIDE_RULES:
        metal = metals[layer]
        half = round(width / 2 / dbu)
        # The kit leaves inductor windings out of the wide TopMetal2 lines
        core = metal - inductor if layer == "TopMetal2" else metal
        wide = core.sized(-half).sized(half)
        if wide.is_empty():
            findings.append(f"{key}: no {layer} line wider than {width:g} um")
            continue

        # The wide part is checked against every shape on its layer, as the kit's deck does
        search = round(SEARCH_FACTOR * space / dbu)
        pairs = metal.separation_check(wide, search, False, db.Region.Euclidian, None,
                                       round(run / dbu) + 1, None)
        if pairs.is_empty():
            findings.append(f"{key}: no space under {SEARCH_FACTOR * space:g} um beside a {layer} line "
                            f"wider than {width:g} um over a run above {run:g} um")
            continue

        smallest = min(pair.distance() for pair in pairs.each()) * dbu
        figures.append((f"{key}_space_um", f"{smallest:.3f}"))
        figures.append((f"{key}_rule_um", f"{space:.3f}"))
        figures.append((f"{key}_margin_um", f"{smallest - space:.3f}"))
        if smallest < space - dbu / 2:
            failures.append(key)
    return figures, findings, failures


def check(path):
    name = os.path.splitext(os.path.basename(path))[0]
    try:
        layout, top = load(path)
        dbu = layout.dbu
        results = [latchup(layout, top, dbu), wide_lines(layout, top, dbu)]
    except LayoutError as error:
        print(f"{name}: {path} {error}")
        return False
    except Exception as error:
        print(f"{name}: {type(error).__name__}: {error}")
        return False

    failures = []
    for figures, findings, failed in results:
        for key, value in figures:
            print(f"{name}.{key} = {value}")
        for finding in findings:
            print(f"{name}: {finding}")
        failures += failed
    print(f"{name}: {'FAIL ' + ', '.join(failures) if failures else 'PASS'}")
    return not failures


def main(paths):
    if not paths:
        print("usage: rule_margins.py GDS...")
        print("FAIL")
        return 2
    passed = [check(path) for path in paths]
    print("PASS" if all(passed) else "FAIL")
    return 0 if all(passed) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
