"""Load regulation, 20 to 100 uA, from the loadreg transient."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from load_steps import match_levels, plateaus, settled_level  # noqa: E402
from waves import WaveError, fail, read_table, run_folder  # noqa: E402

LEVELS = [20e-6, 100e-6]


def load_regulation(time, vout, load):
    """|vout at 100 uA - vout at 20 uA| in mV, each settled."""
    spans = plateaus(time, load)
    match_levels(spans, LEVELS)
    light, heavy = (settled_level(time, vout, end) for _, end, _ in spans)
    return abs(heavy - light) * 1e3


def main():
    try:
        table = read_table(os.path.join(run_folder(), "loadreg.txt"), ["v(vout)", "i(vsense)"])
        change = load_regulation(table["time"], table["v(vout)"], table["i(vsense)"])
    except WaveError as error:
        fail(str(error))
    print(f"dvout_mv = {change:.4g}")


if __name__ == "__main__":
    main()
