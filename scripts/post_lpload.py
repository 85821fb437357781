"""Worst deviation of vout after 0 to 100 uA steps in the low-power mode, and its recovery within one period,
from the lpload.txt that the deck writes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from load_steps import match_levels, plateaus  # noqa: E402
from lp_window import PERIOD, level_before, part_of_period, windows, worst_deviation  # noqa: E402
from waves import WaveError, fail, read_table, run_folder  # noqa: E402

VECTORS = ["v(vout)", "v(ea_sleep)", "i(vsense)"]

# no load settled, then 100 uA and back from a gap and from just before a window
LOADS = [0, 100e-6, 0, 100e-6, 0]
PARTS = ["gap", "gap", "before_window", "before_window"]
LOAD_TOLERANCE = 0.5e-6
LEAST_PLATEAU = 5e-6

# recovery is judged over the last part of the period that follows an edge, up to the next edge
RECOVERY_SPAN = 30e-6


def figures(time, vout, sleep, load):
    """Peak deviation in mV and worst error at the end of the period after each edge in %."""
    found = windows(time, vout, sleep)
    spans = plateaus(time, load, tolerance=LOAD_TOLERANCE, least_length=LEAST_PLATEAU)
    match_levels(spans, LOADS, tolerance=LOAD_TOLERANCE)
    result = {}
    peaks, recoveries = [], []
    for number, ((start, end, level), part) in enumerate(zip(spans[1:], PARTS), 1):
        moment, finish = float(time[start]), float(time[end])
        found_part = part_of_period(found, moment)
        if found_part != part:
            raise WaveError(f"the step at {moment * 1e6:.1f} us falls in a {found_part}, not a {part}")
        last = min(finish, moment + PERIOD)
        if last < moment + PERIOD - RECOVERY_SPAN / 2:
            raise WaveError(f"the step at {moment * 1e6:.1f} us is not followed by a whole period")
        before = level_before(time, vout, moment)
        peak = worst_deviation(time, vout, moment, finish, before)
        late = worst_deviation(time, vout, moment + PERIOD - RECOVERY_SPAN, last, before) / before
        result[f"step{number}_mv"] = peak * 1e3
        result[f"step{number}_recovery_pct"] = late * 100
        peaks.append(peak)
        recoveries.append(late)
    result["lp_load_mv"] = max(peaks) * 1e3
    result["lp_load_recovery_pct"] = max(recoveries) * 100
    return result


def main():
    try:
        table = read_table(os.path.join(run_folder(), "lpload.txt"), VECTORS)
        result = figures(table["time"], table["v(vout)"], table["v(ea_sleep)"], table["i(vsense)"])
    except WaveError as error:
        fail(str(error))
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
