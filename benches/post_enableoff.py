import os

import numpy as np

import loop_measure as lm

TOLERANCE = 0.1  # settling band, share of the cycle's final value
FINAL_WINDOW = 2e-6  # s at the end of an enabled stretch
QUICK = 5e-6  # off time below which a rising edge counts as a quick re-enable
SETTLED_HIGH = 10e-6  # shortest enabled stretch that has a final value


def measure(folder):
    run = lm.read_wrdata(os.path.join(folder, "enableoff.dat"), ["time", "pair", "well_rel", "enable", "rail"])
    time, pair, well = run["time"], run["pair"], run["well_rel"]
    crossings = lm.edges(time, run["enable"], run["rail"][0] / 2)
    falls = [at for at, direction in crossings if direction < 0]
    if not falls:
        raise lm.MeasureError("en never falls")

    figures = []
    low, high = lm.window_extremes(time, well, falls[0], time[-1])
    figures += [("well_peak_v", high), ("well_low_v", low)]

    # The first off stretch, ended by the next rising edge or the run
    rises = [at for at, direction in crossings if direction > 0 and at > falls[0]]
    off_end = rises[0] if rises else time[-1]
    if off_end - falls[0] < 2 * FINAL_WINDOW:
        raise lm.MeasureError("the first off stretch is too short to read the well at rest")
    tied = lm.time_mean(time, well, off_end - FINAL_WINDOW, off_end)
    figures.append(("well_off_v", tied))
    figures.append(("pair_off_ua", lm.time_mean(time, pair, off_end - FINAL_WINDOW, off_end) * 1e6))

    # Past the span from the tied well to the settled well of the last enabled stretch
    last_at, last_direction = crossings[-1]
    if last_direction < 0 or time[-1] - last_at < SETTLED_HIGH:
        raise lm.MeasureError("the run does not end on an enabled stretch long enough to settle")
    settled = lm.time_mean(time, well, time[-1] - FINAL_WINDOW, time[-1])
    under, over = lm.excursions(time, well, falls[0], time[-1], min(tied, settled), max(tied, settled))
    figures += [("well_overshoot_v", over), ("well_undershoot_v", under)]

    # Settling after each quick re-enable whose enabled stretch lasts long enough to settle
    settles = []
    for index, (at, direction) in enumerate(crossings):
        if direction < 0 or index == 0 or at - crossings[index - 1][0] >= QUICK:
            continue
        stop = crossings[index + 1][0] if index + 1 < len(crossings) else time[-1]
        if stop - at < SETTLED_HIGH:
            continue
        first = int(np.searchsorted(time, at)) - 1
        last = int(np.searchsorted(time, stop))
        end = time[last - 1]
        final = lm.time_mean(time, pair, end - FINAL_WINDOW, end)
        settles.append(lm.settling_time(time[first:last], pair[first:last], at, final, TOLERANCE))
    if not settles:
        raise lm.MeasureError("no quick re-enable is followed by a stretch long enough to settle")
    figures.append(("quick_reenables", float(len(settles))))
    figures.append(("resettle_us", max(settles) * 1e6))
    return figures


if __name__ == "__main__":
    lm.report(measure)
