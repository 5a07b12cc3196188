import os

import loop_measure as lm

TOLERANCE = 0.1  # settling band, share of the final value
FINAL_WINDOW = 5e-6  # s at the end of the run
DRIFT_LIMIT = 0.02  # share of the final value between the halves of the final window


def measure(folder):
    run = lm.read_wrdata(os.path.join(folder, "startup_tran.dat"),
                         ["time", "pair", "well_rel", "enable", "rail", "idd", "idd33"])
    time, pair = run["time"], run["pair"]
    edge = lm.rising_crossing(time, run["enable"], run["rail"][0] / 2)
    stop = time[-1]
    start = stop - FINAL_WINDOW
    if start <= edge:
        raise lm.MeasureError(f"the run ends {(stop - edge) * 1e6:.1f} us after the enable edge, too soon to settle")

    yield "pair_off_ua", lm.time_mean(time, pair, time[0], edge) * 1e6
    final = lm.time_mean(time, pair, start, stop)
    yield "pair_final_ua", final * 1e6

    # A current still moving at the end has no final value to settle to.
    middle = (start + stop) / 2
    drift = (lm.time_mean(time, pair, middle, stop) - lm.time_mean(time, pair, start, middle)) / final
    yield "pair_drift_pct", drift * 100
    if abs(drift) > DRIFT_LIMIT:
        raise lm.MeasureError(f"the pair current still drifts by {drift * 100:.1f}% over the last {FINAL_WINDOW * 1e6:g} us")
    yield "settle_us", lm.settling_time(time, pair, edge, final, TOLERANCE) * 1e6

    yield "idd_ua", lm.time_mean(time, run["idd"], start, stop) * 1e6
    yield "idd33_ua", lm.time_mean(time, run["idd33"], start, stop) * 1e6

    well = run["well_rel"]
    low, high = lm.window_extremes(time, well, edge, stop)
    yield "well_end_v", float(well[-1])
    yield "well_peak_v", high
    yield "well_low_v", low

    # Past the span from the tied well to its settled value, in either direction
    tied = lm.time_mean(time, well, time[0], edge)
    settled = lm.time_mean(time, well, start, stop)
    under, over = lm.excursions(time, well, edge, stop, min(tied, settled), max(tied, settled))
    yield "well_overshoot_v", over
    yield "well_undershoot_v", under

    point = lm.read_wrdata(os.path.join(folder, "startup_op.dat"), ["idd_op", "idd33_op", "pair_op", "idd33_bias_op"],
                           min_rows=1)
    yield "idd_op_ua", float(point["idd_op"][0]) * 1e6
    idd33 = float(point["idd33_op"][0])
    yield "idd33_op_ua", idd33 * 1e6
    yield "pair_op_ua", float(point["pair_op"][0]) * 1e6

    # The bias cell's share of idd33, from a lone copy on its own rail; the rest is the error
    # amplifier's.
    bias = float(point["idd33_bias_op"][0])
    if idd33 <= 0 or not 0 <= bias <= idd33:
        raise lm.MeasureError(f"the bias cell draws {bias * 1e6:.3g} uA of an idd33 of {idd33 * 1e6:.3g} uA")
    yield "idd33_bias_ua", bias * 1e6
    yield "idd33_rest_ua", (idd33 - bias) * 1e6
    yield "idd33_bias_pct", bias / idd33 * 100


if __name__ == "__main__":
    lm.report(measure)
