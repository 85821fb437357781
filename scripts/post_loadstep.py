"""Undershoot and overshoot of the loadstep transient, and the settled output at no load."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from load_steps import match_levels, plateaus, settled_level  # noqa: E402
from waves import WaveError, fail, read_table, run_folder  # noqa: E402

# no load, 1 uA kick, no load, 1 uA, 50 uA, released to 0, 50 uA again
LEVELS = [0.0, 1e-6, 0.0, 1e-6, 50e-6, 0.0, 50e-6]
QUIET_WINDOW = 20e-6


def dip(vout, start, end, level):
    """How far vout falls below level within [start, end], in volts, never negative."""
    return max(0.0, level - float(np.min(vout[start:end + 1])))


def rise(vout, start, end, level):
    """How far vout climbs above level within [start, end], in volts, never negative."""
    return max(0.0, float(np.max(vout[start:end + 1])) - level)


def figures(time, vout, load):
    """Every figure of the bench, in mV and V, keyed by its printed name."""
    spans = plateaus(time, load)
    match_levels(spans, LEVELS)
    idle, _, quiet, light, heavy, released, returned = spans

    quiet_window = (time > time[quiet[1]] - QUIET_WINDOW) & (time <= time[quiet[1]])
    before_step = settled_level(time, vout, light[1])
    before_release = settled_level(time, vout, heavy[1])

    result = {
        "undershoot_step_mv": dip(vout, heavy[0], heavy[1], before_step) * 1e3,
        "overshoot_step_mv": rise(vout, heavy[0], heavy[1], before_step) * 1e3,
        "overshoot_gap_mv": rise(vout, released[0], released[1], before_release) * 1e3,
        "undershoot_gap_mv": dip(vout, returned[0], returned[1], before_release) * 1e3,
        "noload_vout_v": float(np.mean(vout[quiet_window])),
        "noload_ripple_mv": float(np.ptp(vout[quiet_window])) * 1e3,
    }
    result["undershoot_mv"] = max(result["undershoot_step_mv"], result["undershoot_gap_mv"])
    result["overshoot_mv"] = max(result["overshoot_step_mv"], result["overshoot_gap_mv"])
    return result


def main():
    try:
        table = read_table(os.path.join(run_folder(), "loadstep.txt"), ["v(vout)", "i(vsense)"])
        result = figures(table["time"], table["v(vout)"], table["i(vsense)"])
    except WaveError as error:
        fail(str(error))
    for name in ["undershoot_mv", "overshoot_mv", "undershoot_step_mv", "undershoot_gap_mv",
                 "overshoot_step_mv", "overshoot_gap_mv", "noload_vout_v", "noload_ripple_mv"]:
        print(f"{name} = {result[name]:.4g}")


if __name__ == "__main__":
    main()
