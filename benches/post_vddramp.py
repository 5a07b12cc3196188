import os
import sys

import loop_measure as lm

TOLERANCE = 0.1  # settling band, share of the final value
FINAL_WINDOW = 5e-6  # s at the end of the run
DRIFT_LIMIT = 0.02  # share of the final value between the halves of the final window
EDGE = 0.01  # share of the final vdd that marks the start and the end of the ramp


def measure(folder, name="vddramp.dat"):
    run = lm.read_wrdata(os.path.join(folder, name),
                         ["time", "pair", "well_rel", "rail", "idd", "idd33", "en33"])
    time, pair, rail = run["time"], run["pair"], run["rail"]
    supply = rail[-1]
    if supply <= 0 or rail[0] > EDGE * supply:
        raise lm.MeasureError("vdd does not ramp up from 0 V")
    start = lm.rising_crossing(time, rail, EDGE * supply)
    end = lm.rising_crossing(time, rail, (1 - EDGE) * supply)
    stop = time[-1]
    if stop - end < 2 * FINAL_WINDOW:
        raise lm.MeasureError("the run ends too soon after the ramp to settle")

    figures = [("ramp_us", (end - start) * 1e6)]
    low, high = lm.window_extremes(time, run["well_rel"], time[0], stop)
    figures += [("well_peak_v", high), ("well_low_v", low)]

    # vdd when the tie lets the well go
    release = lm.rising_crossing(time, run["en33"], max(run["en33"]) / 2)
    figures.append(("release_vdd_v", float(lm.interpolate_at(time, rail, release))))

    final = lm.time_mean(time, pair, stop - FINAL_WINDOW, stop)
    middle = stop - FINAL_WINDOW / 2
    drift = (lm.time_mean(time, pair, middle, stop) - lm.time_mean(time, pair, stop - FINAL_WINDOW, middle)) / final
    if abs(drift) > DRIFT_LIMIT:
        raise lm.MeasureError(f"the pair current still drifts by {drift * 100:.1f}% at the end")
    figures += [("pair_final_ua", final * 1e6),
                ("settle_us", lm.settling_time(time, pair, end, final, TOLERANCE) * 1e6),
                ("settle_release_us", lm.settling_time(time, pair, release, final, TOLERANCE) * 1e6),
                ("idd_ua", lm.time_mean(time, run["idd"], stop - FINAL_WINDOW, stop) * 1e6),
                ("idd33_ua", lm.time_mean(time, run["idd33"], stop - FINAL_WINDOW, stop) * 1e6)]
    return figures


if __name__ == "__main__":
    # The fast power-on bench writes the same columns under its own name.
    lm.report(lambda folder: measure(folder, *sys.argv[1:2]))
