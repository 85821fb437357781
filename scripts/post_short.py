"""Supply current while VOUT is shorted, and VOUT's overshoot on release, from the short bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from post_startup import check_supply_range  # noqa: E402
from waves import WaveError, fail, read_table, run_folder  # noqa: E402

VECTORS = ["v(vin)", "v(vout)", "v(fb)", "v(shortgate)", "i(vsupply)"]
VOUT_TARGET = 1.2
SHORTED = 0.1
RECOVERED = 0.1
SETTLE_WINDOW = 50e-6
SETTLED = 2e-3
SHORTEST = 50e-6


def mean_over(time, signal, start, stop):
    """Time-weighted mean between start and stop, so that dense steps at an edge weigh no more."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise WaveError(f"too few points between {start * 1e6:.1f} us and {stop * 1e6:.1f} us")
    t, s = time[inside], signal[inside]
    return np.sum((s[1:] + s[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0])


def short_window(time, gate, vin):
    """Start and end of the one interval in which the switch's gate is above half of VIN."""
    closed = (gate > vin / 2).astype(int)
    edges = np.diff(closed)
    rises, falls = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise WaveError("the switch does not close exactly once and open again")
    start, end = time[rises[0] + 1], time[falls[0] + 1]
    if end - start < SHORTEST:
        raise WaveError(f"the short lasts {1e6 * (end - start):.1f} us only")
    return start, end


def figures(table):
    time, vout, vin = table["time"], table["v(vout)"], table["v(vin)"]
    check_supply_range(vin, {"vout": vout, "fb": table["v(fb)"]})
    start, end = short_window(time, table["v(shortgate)"], vin)
    if time[-1] - end < 2 * SETTLE_WINDOW:
        raise WaveError("too little record after the release")

    supply = -table["i(vsupply)"]
    shorted = mean_over(time, vout, start + 5e-6, end)
    if shorted > SHORTED:
        raise WaveError(f"vout stays at {shorted:.3f} V during the short, which is no short")

    # vout is judged against its own level at the end, which must be flat and in range
    settled = mean_over(time, vout, time[-1] - SETTLE_WINDOW, time[-1])
    early = mean_over(time, vout, time[-1] - SETTLE_WINDOW, time[-1] - 0.8 * SETTLE_WINDOW)
    late = mean_over(time, vout, time[-1] - 0.2 * SETTLE_WINDOW, time[-1])
    if abs(late - early) > SETTLED:
        raise WaveError(f"vout still moves by {1e3 * (late - early):.2f} mV at the end")
    if abs(settled - VOUT_TARGET) > RECOVERED * VOUT_TARGET:
        raise WaveError(f"vout settles at {settled:.3f} V after the release, not near {VOUT_TARGET} V")

    after = time >= end
    in_short = (time >= start) & (time <= end)
    return {
        "short_current_ma": 1e3 * mean_over(time, supply, start, end),
        "short_peak_ma": 1e3 * supply[in_short].max(),
        "overshoot_mv": 1e3 * max(vout[after].max() - settled, 0.0),
        "vout_settled_v": settled,
        "vout_before_v": mean_over(time, vout, max(time[0], start - SETTLE_WINDOW), start),
    }


def main():
    try:
        result = figures(read_table(os.path.join(run_folder(), "short.txt"), VECTORS))
    except WaveError as error:
        fail(str(error))
    for name, value in result.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
