#!/usr/bin/env python3
"""Figures of a power-up calibration run, from the calibration.dat that the deck writes."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from post_startup import check_supply_range  # noqa: E402

EDGE_KICK = 20e-9
from waves import WaveError, read_table, run_folder  # noqa: E402

VOUT_TARGET = 1.2
BAND = 0.03
WINDOW = 100e-6
SETTLED = 1e-3
FLOOR = -0.1
TRIMS = [f"trim{bit}" for bit in range(4, -1, -1)]
VECTORS = {
    "vin": "v(vin)", "vout": "v(vout)", "done": "v(done)", "vboot": "v(vb)", "isupply": "i(vsupply)",
    "trim4": "v(trim4)", "trim3": "v(trim3)", "trim2": "v(trim2)",
    "trim1": "v(trim1)", "trim0": "v(trim0)",
}


def read_record(path):
    table = read_table(path, list(VECTORS.values()))
    if len(table["time"]) < 10:
        raise WaveError(f"{path}: too short a record")
    return {"time": table["time"], **{name: table[vector] for name, vector in VECTORS.items()}}


def first_time(time, condition):
    hits = np.flatnonzero(condition)
    if hits.size == 0:
        return None
    return time[hits[0]]


def figures(record):
    time, vout = record["time"], record["vout"]

    # a node pulled below ground at power-up starts the logic and the
    # comparator from states that silicon never sees
    for name in ("vout", "done"):
        lowest = record[name].min()
        if lowest < FLOOR:
            raise WaveError(f"{name} goes to {lowest:.3f} V, below {FLOOR} V")
    # a trim output is a buf_2 on 5 fF, which a logic edge kicks by tenths of a volt for under 1 ns
    check_supply_range(record["vin"], {name: record[name] for name in ("vout", "done", *TRIMS)},
                       time=record["time"], hold=EDGE_KICK)

    ramp_end = first_time(time, record["vin"] >= 0.999 * record["vin"].max())
    done_high = (record["done"] > vout / 2) & (vout > VOUT_TARGET / 2)
    done_rise = first_time(time, done_high)
    if done_rise is None:
        raise WaveError("done never rises")
    if not np.all(done_high[time >= done_rise]):
        raise WaveError("done falls again after rising")

    # a vout that ends outside the band never gives done with vout in band, so the
    # time is left out and only the error is given, which the error's own row judges
    outside = np.flatnonzero(np.abs(vout - VOUT_TARGET) > BAND * VOUT_TARGET)
    ready = None
    if not (outside.size and outside[-1] == len(time) - 1):
        in_band = time[outside[-1] + 1] if outside.size else time[0]
        ready = max(done_rise, in_band)

    removal = first_time(time, (time > done_rise) & (record["vboot"] < 0.3))
    if removal is None:
        raise WaveError("vboot is never removed after done")
    # vout is judged over the last 100 us, and must be flat there
    start = time[-1] - WINDOW
    if start < removal:
        raise WaveError("too little record after vboot is removed")
    window = time >= start
    early = vout[window & (time < start + WINDOW / 5)]
    late = vout[time >= time[-1] - WINDOW / 5]
    if min(early.size, late.size) < 3:
        raise WaveError("too few points in the last 100 us to judge settling")
    early, late = early.mean(), late.mean()
    if abs(late - early) > SETTLED:
        raise WaveError(f"vout still moves by {1e3 * (late - early):.2f} mV over the last 100 us")
    vout_final = vout[window].mean()

    last = len(time) - 1
    bits = [record[f"trim{bit}"][last] > vout[last] / 2 for bit in range(4, -1, -1)]
    code = int("".join("1" if bit else "0" for bit in bits), 2)
    result = {
        "vout_err_pct": abs(vout_final - VOUT_TARGET) / VOUT_TARGET * 100,
        "vout_final_v": vout_final,
        "code": code,
        "vout_peak_v": vout.max(),
        "isupply_ua": abs(record["isupply"][window].mean()) * 1e6,
    }
    # on a slow ramp done may come before the ramp's end, where a time counted
    # from that end means nothing
    if ready is not None and ready >= ramp_end:
        result = {"t_done_ms": (ready - ramp_end) * 1e3, **result}
    return result


def main(argv):
    folder = Path(run_folder())
    try:
        result = figures(read_record(folder / "calibration.dat"))
    except WaveError as error:
        sys.exit(f"post_calibration: {error}")
    if "t_done_ms" not in result:
        print("post_calibration: vout ends outside the band, or done comes before the ramp's end, "
              "so t_done_ms is not given", file=sys.stderr)

    # with no load the supply current after done is the quiescent current
    if "--quiescent" in argv:
        result["iq_ua"] = result["isupply_ua"]
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
