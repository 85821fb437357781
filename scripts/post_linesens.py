"""Vref line sensitivity from the linesens staircase."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import WaveError, fail, read_table, run_folder  # noqa: E402

VIN_LOW = 1.5
VIN_HIGH = 1.95
LEAST_LEVELS = 19


def plateau_ends(time, vin, step=0.005, least_length=20e-6, guard=3e-6):
    """Index of the last sample, guard before the next edge, of every flat stretch of vin."""
    ends = []
    start = 0
    for index in range(1, len(vin) + 1):
        if index == len(vin) or abs(vin[index] - vin[start]) > step / 2:
            last = np.searchsorted(time, time[index - 1] - guard, side="right") - 1
            if last > start and time[last] - time[start] >= least_length:
                ends.append(last)
            start = index
    return ends


def line_sensitivity(vin, vref):
    """(max - min) / (mean x VIN span) x 100, in %/V, over the settled levels."""
    span = max(vin) - min(vin)
    if span <= 0:
        raise WaveError("vin does not move")
    return (max(vref) - min(vref)) / (np.mean(vref) * span) * 100


def levels(table):
    ends = plateau_ends(table["time"], table["v(vin)"])
    vin = np.array([table["v(vin)"][index] for index in ends])
    vref = np.array([table["v(vref)"][index] for index in ends])
    inside = (vin > VIN_LOW - 0.005) & (vin < VIN_HIGH + 0.005)
    vin, vref = vin[inside], vref[inside]
    if len(vin) < LEAST_LEVELS:
        raise WaveError(f"{len(vin)} supply levels between {VIN_LOW} and {VIN_HIGH} V, {LEAST_LEVELS} needed")
    if min(vin) > VIN_LOW + 0.005 or max(vin) < VIN_HIGH - 0.005:
        raise WaveError(f"levels span {min(vin):.3f} to {max(vin):.3f} V only")
    if min(vref) <= 0.1:
        raise WaveError(f"vref is {min(vref):.3f} V, the reference did not start")
    return vin, vref


def main():
    try:
        table = read_table(os.path.join(run_folder(), "linesens.txt"), ["v(vin)", "v(vref)"])
        vin, vref = levels(table)
    except WaveError as error:
        fail(str(error))
    print(f"vref_ls_pct_per_v = {line_sensitivity(vin, vref):.4g}")


if __name__ == "__main__":
    main()
