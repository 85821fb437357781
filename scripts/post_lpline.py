"""Worst deviation of vout after steps of VIN in the low-power mode, from the lpline.txt that the deck writes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from load_steps import match_levels, plateaus  # noqa: E402
from lp_window import level_before, part_of_period, windows, worst_deviation  # noqa: E402
from waves import WaveError, fail, read_table, run_folder  # noqa: E402

VECTORS = ["v(vout)", "v(vsup)", "v(ea_sleep)"]

# 1.5 V settled, then up and down in a gap and up and down inside a window
LEVELS = [1.5, 1.95, 1.5, 1.95, 1.5]
PARTS = ["gap", "gap", "window", "window"]
LEVEL_TOLERANCE = 1e-3
LEAST_PLATEAU = 5e-6


def figures(time, vout, supply, sleep):
    """Every figure of the bench in mV, keyed by its printed name."""
    found = windows(time, vout, sleep)
    spans = plateaus(time, supply, tolerance=LEVEL_TOLERANCE, least_length=LEAST_PLATEAU)
    match_levels(spans, LEVELS, tolerance=LEVEL_TOLERANCE)
    result = {}
    for number, ((start, end, level), part) in enumerate(zip(spans[1:], PARTS)):
        moment = float(time[start])
        found_part = part_of_period(found, moment)
        if found_part != part:
            raise WaveError(f"the step at {moment * 1e6:.1f} us falls in a {found_part}, not a {part}")
        before = level_before(time, vout, moment)
        deviation = worst_deviation(time, vout, moment, float(time[end]), before)
        direction = "up" if level > spans[number][2] else "down"
        result[f"lp_line_{part}_{direction}_mv"] = deviation * 1e3
    result["lp_line_mv"] = max(result.values())
    return result


def main():
    try:
        table = read_table(os.path.join(run_folder(), "lpline.txt"), VECTORS)
        result = figures(table["time"], table["v(vout)"], table["v(vsup)"], table["v(ea_sleep)"])
    except WaveError as error:
        fail(str(error))
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
