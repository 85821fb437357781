"""Worst deviation of vout from its settled value after each line step."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from load_steps import match_levels, plateaus, settled_level  # noqa: E402
from waves import WaveError, fail, read_table, run_folder  # noqa: E402

# 1.5 V settled, 1.95 V, back to 1.5 V
LEVELS = [1.5, 1.95, 1.5]
LEVEL_TOLERANCE = 1e-3
LEAST_PLATEAU = 5e-6


def deviation(vout, start, end, level):
    """Largest |vout - level| within [start, end], in volts."""
    return float(np.max(np.abs(vout[start:end + 1] - level)))


def figures(time, vout, supply):
    """Every figure of the bench in mV, keyed by its printed name."""
    spans = plateaus(time, supply, tolerance=LEVEL_TOLERANCE, least_length=LEAST_PLATEAU)
    match_levels(spans, LEVELS, tolerance=LEVEL_TOLERANCE)
    low, high, back = spans

    # the output must have settled before the first step, as after each
    settled_level(time, vout, low[1])
    up = deviation(vout, high[0], high[1], settled_level(time, vout, high[1]))
    down = deviation(vout, back[0], back[1], settled_level(time, vout, back[1]))
    return {"step_up_mv": up * 1e3, "step_down_mv": down * 1e3, "deviation_mv": max(up, down) * 1e3}


def main():
    try:
        table = read_table(os.path.join(run_folder(), "linestep.txt"), ["v(vout)", "v(vsup)"])
        result = figures(table["time"], table["v(vout)"], table["v(vsup)"])
    except WaveError as error:
        fail(str(error))
    for name in ["deviation_mv", "step_up_mv", "step_down_mv"]:
        print(f"{name} = {result[name]:.4g}")


if __name__ == "__main__":
    main()
