"""Undershoot and overshoot of the full-range load steps, 0 to 100 uA and back."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from load_steps import match_levels, plateaus, settled_level  # noqa: E402
from post_loadstep import dip, rise  # noqa: E402
from waves import WaveError, fail, read_table, run_folder  # noqa: E402

# no load, 100 uA, released to 0, 100 uA again
LEVELS = [0.0, 100e-6, 0.0, 100e-6]


def figures(time, vout, load):
    """Every figure of the bench in mV, keyed by its printed name."""
    spans = plateaus(time, load)
    match_levels(spans, LEVELS)
    idle, heavy, released, returned = spans

    before_step = settled_level(time, vout, idle[1])
    before_release = settled_level(time, vout, heavy[1])
    result = {
        "undershoot_step_mv": dip(vout, heavy[0], heavy[1], before_step) * 1e3,
        "overshoot_release_mv": rise(vout, released[0], released[1], before_release) * 1e3,
        "undershoot_return_mv": dip(vout, returned[0], returned[1], before_release) * 1e3,
    }
    result["undershoot_mv"] = max(result["undershoot_step_mv"], result["undershoot_return_mv"])
    result["overshoot_mv"] = result["overshoot_release_mv"]
    result["peak_mv"] = max(result["undershoot_mv"], result["overshoot_mv"])
    return result


def main():
    try:
        table = read_table(os.path.join(run_folder(), "loadfull.txt"), ["v(vout)", "i(vsense)"])
        result = figures(table["time"], table["v(vout)"], table["i(vsense)"])
    except WaveError as error:
        fail(str(error))
    for name in ["peak_mv", "undershoot_mv", "overshoot_mv", "undershoot_step_mv", "overshoot_release_mv",
                 "undershoot_return_mv"]:
        print(f"{name} = {result[name]:.4g}")


if __name__ == "__main__":
    main()
