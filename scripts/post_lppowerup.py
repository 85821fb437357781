"""Highest VOUT at which the amplifier's sleep level shifter still reads asleep while VIN ramps from zero,
from the lppowerup.txt that the deck writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import WaveError, fail, read_table, run_folder  # noqa: E402

VECTORS = ["v(vout)", "v(vin)", "v(xdut.xea.enable)"]
FLOOR = -0.1
LEAST_SUPPLY = 1.4


def figures(vout, vin, enable):
    """The shifter is awake while enable is above half of VIN."""
    if vout.min() < FLOOR or np.any(vout > vin + 0.05):
        raise WaveError("vout outside ground and VIN, a false operating point")
    if vin[-1] < LEAST_SUPPLY:
        raise WaveError(f"VIN ends at {vin[-1]:.3f} V, the ramp did not finish")
    asleep = enable <= vin / 2
    return {"lp_powerup_asleep_v": float(np.max(vout[asleep])) if asleep.any() else 0.0,
            "lp_powerup_vout_v": float(vout[-1])}


def main():
    try:
        table = read_table(os.path.join(run_folder(), "lppowerup.txt"), VECTORS)
        result = figures(table["v(vout)"], table["v(vin)"], table["v(xdut.xea.enable)"])
    except WaveError as error:
        fail(str(error))
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
