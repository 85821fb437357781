"""Reference settling time after the supply ramp, from the startup bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import WaveError, fail, read_table, run_folder  # noqa: E402

# design values at tt and 27 C: Vref at code 10000 and the voltage across
# each multiplier's resistor (I1 of 90 nA on 472 kOhm, I2 of 71 nA on 937 kOhm)
DESIGN = {"v(vref)": 0.603, "r1t": 0.0426, "r2t": 0.0667}
TOLERANCE = 0.01
SUPPLY_MARGIN = 0.1
RUNS = {"startup_slow.txt": 1e-3, "startup_fast.txt": 10e-6}


def longest_run(time, outside):
    """Longest time over which outside holds without a break, counted from sample to sample."""
    longest, start = 0.0, None
    for index, flag in enumerate(outside):
        if flag and start is None:
            start = index
        if start is not None and (not flag or index == len(outside) - 1):
            end = index if flag else index - 1
            longest = max(longest, time[end] - time[start] if end > start else 0.0)
            start = None
    return longest


def check_supply_range(vin, nodes, margin=SUPPLY_MARGIN, time=None, hold=0.0):
    """Refuse a run in which any node goes above VIN or below ground by more than the margin.

    res_xhigh_po can sit on a false operating point of thousands of volts, and
    every figure read from such a run is meaningless, whichever way it points.
    Given the time and a hold, an excursion counts only once it lasts longer
    than the hold, so that the kick of a logic edge on a lightly loaded buffer
    output passes while a false point, which lasts, does not.
    """
    vin = np.asarray(vin, dtype=float)
    for name, values in nodes.items():
        values = np.asarray(values, dtype=float)
        above = values - vin
        high, low = above > margin, values < -margin
        if time is not None:
            time = np.asarray(time, dtype=float)
            high = high if longest_run(time, high) > hold else np.zeros_like(high)
            low = low if longest_run(time, low) > hold else np.zeros_like(low)
        if high.any():
            index = int(np.argmax(np.where(high, above, -np.inf)))
            raise WaveError(f"{name} reaches {values[index]:.4g} V with VIN at {vin[index]:.4g} V, "
                            f"outside the supply by more than {margin} V")
        if low.any():
            raise WaveError(f"{name} goes to {values[low].min():.4g} V, outside the supply (below ground) "
                            f"by more than {margin} V")


def settle_time(time, signal, ramp_end, tolerance=TOLERANCE):
    """Time after ramp_end from which the signal stays within tolerance of its final value."""
    final = signal[-1]
    outside = np.abs(signal - final) > tolerance * abs(final)
    outside &= time >= ramp_end
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(time):
        raise WaveError("still outside its band at the end of the run")
    return time[last + 1] - ramp_end


def run_settle_time(table, ramp_end, design=DESIGN):
    """Worst settling time of the run's signals, refusing any that never reached half its design value."""
    if table["time"][-1] <= ramp_end:
        raise WaveError("the run ends before the ramp does")
    check_supply_range(table["v(vin)"], {name: table[name] for name in design})
    worst = 0.0
    for name, value in design.items():
        final = table[name][-1]
        if final < value / 2:
            raise WaveError(f"{name} ends at {final:.4g} V, below half of its design value {value} V")
        worst = max(worst, settle_time(table["time"], table[name], ramp_end))
    return worst


def main():
    folder = run_folder()
    try:
        times = [run_settle_time(read_table(os.path.join(folder, name), ["v(vin)", *DESIGN]), ramp_end)
                 for name, ramp_end in RUNS.items()]
    except WaveError as error:
        fail(str(error))
    print(f"t_settle_us = {max(times) * 1e6:.4g}")


if __name__ == "__main__":
    main()
