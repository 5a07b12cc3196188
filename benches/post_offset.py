import os

from signal_measure import MeasureError, offset_referrals, read_table, report, settled_levels

TOLERANCE = 1e-7  # V, input plateau
MIN_DURATION = 20e-6
TAIL = 10e-6  # averaged at the end of each plateau


def measure(folder):
    data = read_table(os.path.join(folder, "offset.dat"), ["time", "vod", "vid"])
    levels = settled_levels(data["time"], data["vod"], data["vid"], TOLERANCE, MIN_DURATION, TAIL)
    if len(levels) != 3:
        raise MeasureError(f"expected 3 input plateaus (zero, step up, step down), found {len(levels)}")
    (zero_in, zero_out), (high_in, high_out), (low_in, low_out) = levels
    if abs(zero_in) > TOLERANCE or high_in <= low_in:
        raise MeasureError("input plateaus are not zero, high, low in that order")

    gain = (high_out - low_out) / (high_in - low_in)
    at_input, at_sum = offset_referrals(zero_out, gain)
    return [
        ("gain", gain),
        ("vod_mv", zero_out * 1e3),
        ("vos_mv", at_input * 1e3),
        ("vos_sum_mv", at_sum * 1e3),
    ]


report(measure)
