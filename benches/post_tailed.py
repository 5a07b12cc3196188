import os

import loop_measure as lm
import tail_compare as tc


def measure(folder):
    point = tc.operating_point(os.path.join(folder, "tailed.dat"), ["rail", "gate_cm", "tail_node", "i_a", "i_b"])
    yield "i_dev_pct", tc.deviation_pct(point["i_a"] * 1e6, point["i_b"] * 1e6)
    yield "tail_vsd_v", point["rail"] - point["tail_node"]
    yield "pair_vsg_v", point["tail_node"] - point["gate_cm"]


if __name__ == "__main__":
    lm.report(measure)
