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


def check_supply_range(vin, nodes, margin=SUPPLY_MARGIN):
    """Refuse a run in which any node goes above VIN or below ground by more than the margin.

    res_xhigh_po can sit on a false operating point of thousands of volts, and
    every figure read from such a run is meaningless, whichever way it points.
    """
    vin = np.asarray(vin, dtype=float)
    for name, values in nodes.items():
        values = np.asarray(values, dtype=float)
        above = values - vin
        if above.max() > margin:
            index = int(np.argmax(above))
            raise WaveError(f"{name} reaches {values[index]:.4g} V with VIN at {vin[index]:.4g} V, "
                            f"outside the supply by more than {margin} V")
        if values.min() < -margin:
            raise WaveError(f"{name} goes to {values.min():.4g} V, outside the supply (below ground) "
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
