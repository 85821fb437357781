"""VOUT after it is dragged low in the low-power mode: at the end of the next window, and after lp_en falls,
from the lpwake.txt that the deck writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lp_window import edges, level_before, part_of_period, windows, worst_deviation  # noqa: E402
from waves import WaveError, fail, read_table, run_folder  # noqa: E402

VECTORS = ["v(vout)", "v(ea_sleep)", "v(lpsrc)", "v(dragsrc)", "v(xdut.xea.enable)", "v(vin)"]
LOGIC_HIGH = 0.6

# the drag must pull vout at least this low, and the shifter is judged from this long after its start
DRAGGED = 0.55
SHIFTER_SETTLES = 2e-6

# spans judged at the end of the next window and after lp_en falls
WINDOW_END_SPAN = 10e-6
EXIT_FROM = 50e-6
EXIT_TO = 80e-6


def figures(time, vout, sleep, lp_en, drag, enable, vin):
    """Worst |vout - level| over each judged span in %, against vout before the drag, and the lowest
    level of the shifter's output during the drags in % of VIN."""
    rises, falls = edges(drag > LOGIC_HIGH)
    if rises.size != 2 or falls.size != 2 or np.any(falls < rises):
        raise WaveError(f"{rises.size} drags in the record, not two")
    exits = edges(lp_en > LOGIC_HIGH)[1]
    if exits.size != 1:
        raise WaveError(f"lp_en falls {exits.size} times, not once")
    exit_time = float(time[exits[0]])
    found = windows(time, vout, sleep)

    levels, shifted = [], []
    for rise, fall in zip(rises, falls):
        start, end = float(time[rise]), float(time[fall])
        if part_of_period(found, start) != "gap" or part_of_period(found, end) != "gap":
            raise WaveError(f"the drag from {start * 1e6:.1f} us is not inside a gap")
        lowest = float(np.min(vout[(time >= start) & (time <= end)]))
        if lowest > DRAGGED:
            raise WaveError(f"the drag from {start * 1e6:.1f} us holds vout at {lowest:.3f} V, not below {DRAGGED} V")
        levels.append((start, end, level_before(time, vout, start), lowest))
        held = (time >= start + SHIFTER_SETTLES) & (time <= end)
        shifted.append(float(np.min(enable[held] / vin[held])))

    first_start, first_end, first_level, first_lowest = levels[0]
    following = [(start, end) for start, end in found if start > first_end]
    if not following or following[0][1] > levels[1][0]:
        raise WaveError("no whole window between the two drags")
    window_end = following[0][1]
    second_start, second_end, second_level, second_lowest = levels[1]
    if not second_end < exit_time or time[-1] < exit_time + EXIT_TO:
        raise WaveError("lp_en does not fall after the second drag with the record running on")

    at_window = worst_deviation(time, vout, window_end - WINDOW_END_SPAN, window_end, first_level) / first_level
    at_exit = worst_deviation(time, vout, exit_time + EXIT_FROM, exit_time + EXIT_TO, second_level) / second_level
    return {
        "lp_wake_window_pct": at_window * 100,
        "lp_wake_exit_pct": at_exit * 100,
        "lp_wake_dragged_v": max(first_lowest, second_lowest),
        "lp_wake_drag_enable_pct": min(shifted) * 100,
    }


def main():
    try:
        table = read_table(os.path.join(run_folder(), "lpwake.txt"), VECTORS)
        result = figures(table["time"], table["v(vout)"], table["v(ea_sleep)"], table["v(lpsrc)"],
                         table["v(dragsrc)"], table["v(xdut.xea.enable)"], table["v(vin)"])
    except WaveError as error:
        fail(str(error))
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
