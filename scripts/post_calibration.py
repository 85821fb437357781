#!/usr/bin/env python3
"""Figures of a power-up calibration run, from the calibration.dat that the deck writes."""
import os
import sys
from pathlib import Path

import numpy as np

VOUT_TARGET = 1.2
BAND = 0.03
WINDOW = 100e-6
SETTLED = 1e-3
COLUMNS = ("vin", "vout", "done", "vboot", "isupply", "trim4", "trim3", "trim2", "trim1", "trim0")


def read_record(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"{path}: expected {2 * len(COLUMNS)} columns and some rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not numbers")
    record = {"time": data[:, 0]}
    record.update({name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)})
    if np.any(np.diff(record["time"]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return record


def first_time(time, condition):
    hits = np.flatnonzero(condition)
    if hits.size == 0:
        return None
    return time[hits[0]]


def figures(record):
    time, vout = record["time"], record["vout"]
    ramp_end = first_time(time, record["vin"] >= 0.999 * record["vin"].max())
    done_high = (record["done"] > vout / 2) & (vout > VOUT_TARGET / 2)
    done_rise = first_time(time, done_high)
    if done_rise is None:
        raise ValueError("done never rises")
    if not np.all(done_high[time >= done_rise]):
        raise ValueError("done falls again after rising")

    outside = np.flatnonzero(np.abs(vout - VOUT_TARGET) > BAND * VOUT_TARGET)
    if outside.size and outside[-1] == len(time) - 1:
        raise ValueError("vout ends outside the band")
    in_band = time[outside[-1] + 1] if outside.size else time[0]
    ready = max(done_rise, in_band)

    removal = first_time(time, (time > done_rise) & (record["vboot"] < 0.3))
    if removal is None:
        raise ValueError("vboot is never removed after done")
    # vout is judged over the last 100 us, and must be flat there
    start = time[-1] - WINDOW
    if start < removal:
        raise ValueError("too little record after vboot is removed")
    window = time >= start
    early = vout[window & (time < start + WINDOW / 5)].mean()
    late = vout[time >= time[-1] - WINDOW / 5].mean()
    if abs(late - early) > SETTLED:
        raise ValueError(f"vout still moves by {1e3 * (late - early):.2f} mV over the last 100 us")
    vout_final = vout[window].mean()

    last = len(time) - 1
    bits = [record[f"trim{bit}"][last] > vout[last] / 2 for bit in range(4, -1, -1)]
    code = int("".join("1" if bit else "0" for bit in bits), 2)
    return {
        "t_done_ms": (ready - ramp_end) * 1e3,
        "vout_err_pct": abs(vout_final - VOUT_TARGET) / VOUT_TARGET * 100,
        "vout_final_v": vout_final,
        "code": code,
        "vout_peak_v": vout.max(),
        "isupply_ua": abs(record["isupply"][window].mean()) * 1e6,
    }


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(read_record(folder / "calibration.dat"))
    except (OSError, ValueError) as error:
        sys.exit(f"post_calibration: {error}")

    # with no load the supply current after done is the quiescent current
    if "--quiescent" in argv:
        result["iq_ua"] = result["isupply_ua"]
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
