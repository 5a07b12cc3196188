import os

import loop_measure as lm
import tail_compare as tc

SUM_TOLERANCE = 0.01  # of the current into the pair's sources


def measure(folder):
    point = tc.operating_point(os.path.join(folder, "paircurrent.dat"),
                               ["rail", "gate_cm", "well_rel", "pair", "i_a", "i_b"])
    if point["rail"] <= 0:
        raise lm.MeasureError("the supply column is not positive")

    # The devices are read at the load, so their sum must match what Vpair feeds the sources
    total = point["i_a"] + point["i_b"]
    if point["pair"] <= 0 or abs(total - point["pair"]) > SUM_TOLERANCE * point["pair"]:
        raise lm.MeasureError(f"the devices carry {total * 1e6:.4g} uA together, "
                              f"the pair's sources {point['pair'] * 1e6:.4g} uA")

    yield "i_dev_pct", tc.deviation_pct(point["i_a"] * 1e6, point["i_b"] * 1e6)
    yield "i_pair_ua", point["pair"] * 1e6
    yield "well_v", point["well_rel"]
    yield "gate_cm_pct", point["gate_cm"] / point["rail"] * 100


if __name__ == "__main__":
    lm.report(measure)
