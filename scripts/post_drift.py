"""Vref temperature drift and lsb from the drift bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from post_startup import check_supply_range  # noqa: E402
from waves import WaveError, fail, run_folder  # noqa: E402

TEMP_LOW = 0.0
TEMP_HIGH = 70.0
REPORTED = (0, 27, 70)
NODES = ("vref", "r1t", "r2t")
COLUMNS = ["temp", "code16", "code17", "vin"] + [f"{node}_{end}" for node in NODES for end in ("max", "min")]


def check_rows(rows):
    """Refuse any run whose nodes left the supply range, from each run's extremes."""
    columns = dict(zip(COLUMNS, np.asarray(rows).T))
    for node in NODES:
        check_supply_range(columns["vin"], {f"{node} (highest)": columns[f"{node}_max"],
                                            f"{node} (lowest)": columns[f"{node}_min"]})


def read_drift(path):
    """Rows of temperature, Vref at codes 10000 and 10001, VIN's peak and each node's extremes."""
    if not os.path.isfile(path):
        raise WaveError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: garbled ({error})") from error
    if header != COLUMNS or rows.shape[0] < 3 or rows.shape[1] != len(COLUMNS):
        raise WaveError(f"{path}: not a table of {', '.join(COLUMNS)}")
    if not np.all(np.isfinite(rows)):
        raise WaveError(f"{path}: values that are not numbers")
    return rows


def drift_ppm(temps, vref):
    """(max - min) / (mean x temperature span) x 1e6, in ppm/C."""
    if min(temps) > TEMP_LOW or max(temps) < TEMP_HIGH:
        raise WaveError(f"temperatures span {min(temps)} to {max(temps)} C only")
    if min(vref) <= 0.1:
        raise WaveError(f"vref is {min(vref):.3f} V, the reference did not start")
    return (max(vref) - min(vref)) / (np.mean(vref) * (TEMP_HIGH - TEMP_LOW)) * 1e6


def main():
    try:
        rows = read_drift(os.path.join(run_folder(), "drift.txt"))
        check_rows(rows)
        temps, code16, code17 = rows.T[:3]
        drift = drift_ppm(temps, code16)
    except WaveError as error:
        fail(str(error))
    print(f"vref_tc_ppm = {drift:.4g}")
    for temp in REPORTED:
        index = np.nonzero(temps == temp)[0]
        if index.size:
            print(f"vref_code16_{temp}c_v = {code16[index[0]]:.5g}")
            print(f"lsb_{temp}c_mv = {(code17[index[0]] - code16[index[0]]) * 1e3:.4g}")


if __name__ == "__main__":
    main()
