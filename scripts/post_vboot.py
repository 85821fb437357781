#!/usr/bin/env python3
"""Figures of a power-up with vboot at 0 V, open or late, from the vboot.dat that the deck writes."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from post_calibration import EDGE_KICK, TRIMS  # noqa: E402
from post_calibration import VECTORS as CALIBRATION_VECTORS  # noqa: E402
from post_calibration import VOUT_TARGET  # noqa: E402
from post_calibration import figures as calibration_figures  # noqa: E402
from post_startup import check_supply_range  # noqa: E402
from waves import WaveError, read_table, run_folder  # noqa: E402

VECTORS = {**CALIBRATION_VECTORS, "rst_n": "v(rst_n)"}
CASES = {0: "zero", 1: "open", 2: "late"}
HELD = 5e-3
LATE = 1e-3
VOUT_UP = VOUT_TARGET / 2
RESET_HIGH = 0.6
VBOOT_PRESENT = 0.3


def read_record(path):
    table = read_table(path, list(VECTORS.values()))
    if len(table["time"]) < 10:
        raise WaveError(f"{path}: too short a record")
    return {"time": table["time"], **{name: table[vector] for name, vector in VECTORS.items()}}


def case_from(value):
    if value is None:
        raise WaveError("SIGNOFF_BOOT is not set")
    try:
        number = float(value)
    except ValueError as error:
        raise WaveError(f"SIGNOFF_BOOT = {value!r} is not a number") from error
    if number not in CASES:
        raise WaveError(f"SIGNOFF_BOOT = {value}: no such case")
    return CASES[int(number)]


def rising_edges(high):
    return int(high[0]) + int(np.count_nonzero(high[1:] & ~high[:-1]))


def release(record):
    hits = np.flatnonzero(record["rst_n"] > RESET_HIGH)
    if hits.size == 0:
        raise WaveError("rst_n never rises")
    return record["time"][hits[0]]


def held_figures(record):
    time, vout = record["time"], record["vout"]
    # a run that lands on a false point (VOUT above VIN, current back into the supply) is refused
    check_supply_range(record["vin"], {name: record[name] for name in ("vout", "done", *TRIMS)},
                       time=time, hold=EDGE_KICK)
    start = release(record)
    done_high = (record["done"] > vout / 2) & (vout > VOUT_UP)
    rises = rising_edges(done_high)

    # a done that rose has failed already, and the deck ends its run soon after
    if rises == 0 and time[-1] - start < HELD * 0.999:
        raise WaveError(f"the record ends {1e3 * (time[-1] - start):.3f} ms after rst_n, "
                        f"short of {1e3 * HELD:.0f} ms")
    after = time >= start
    last = len(time) - 1
    bits = [record[f"trim{bit}"][last] > vout[last] / 2 for bit in range(4, -1, -1)]
    return {
        "done_rises": rises,
        "untrimmed_err_pct": np.abs(vout[after] - VOUT_TARGET).max() / VOUT_TARGET * 100,
        "held_code": int("".join("1" if bit else "0" for bit in bits), 2),
        "vboot_peak_mv": record["vboot"][after].max() * 1e3,
    }


def late_figures(record):
    time = record["time"]
    start = release(record)
    present = np.flatnonzero(record["vboot"] > VBOOT_PRESENT)
    if present.size == 0:
        raise WaveError("vboot never arrives")
    arrival = time[present[0]]
    if abs(arrival - start - LATE) > 0.05 * LATE:
        raise WaveError(f"vboot arrives {1e3 * (arrival - start):.3f} ms after rst_n, "
                        f"not {1e3 * LATE:.0f} ms")
    result = calibration_figures(record)
    done_high = (record["done"] > record["vout"] / 2) & (record["vout"] > VOUT_UP)
    done_rise = time[np.flatnonzero(done_high)[0]]
    return {
        "late_vout_err_pct": result["vout_err_pct"],
        "late_code": result["code"],
        "late_done_ms": (done_rise - arrival) * 1e3,
    }


def figures(record, case):
    return late_figures(record) if case == "late" else held_figures(record)


def main():
    folder = Path(run_folder())
    try:
        case = case_from(os.environ.get("SIGNOFF_BOOT"))
        result = figures(read_record(folder / "vboot.dat"), case)
    except WaveError as error:
        sys.exit(f"post_vboot: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
