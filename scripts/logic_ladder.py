#!/usr/bin/env python3
"""Write an ideal-ladder parameter file for ldo_model, for the logic's own benches."""
import sys

# 6.5 mV a code at fb, code 16 on the 0.6 V target
STEP = 6.5e-3
CENTRE = 0.6
IREF = 75e-9
BASE = 0.1

# an amplifier of 1e6 puts fb on vref within 1 uV, and rout of 1e7 ohm is then 20 ohm closed
PARAMETERS = {
    "temp_fit": 27.0, "vin_fit": 1.8, "tc1": -1.47e-3, "tc2": 2.7e-6,
    "iref": IREF, "iref_vin": 0.0, "iref_t1": 0.0, "iref_t2": 0.0, "iref_res": 1.0,
    "vgs": CENTRE - 16 * STEP - BASE, "vgs_t1": 0.0, "vgs_t2": 0.0, "vgs_slope": 0.038, "vgs_body": 0.0,
    "vgs_body_t1": 0.0, "vgs_body2": 0.0, "vgs_cross": 0.0, "vs_ref": BASE,
    "ladder_r0": BASE / IREF, "ladder_half": STEP / 2 / IREF,
    **{f"ladder_bit{bit}": (1 << bit) * STEP / IREF for bit in range(5)},
    "ladder_half_ron": 0.0, **{f"ladder_bit{bit}_ron": 0.0 for bit in range(5)}, "switch_vt": 0.5, "switch_body": 0.0,
    "beta": 0.5, "ea_offset": 0.0, "ea_offset_t1": 0.0, "ea_offset_t2": 0.0, "ea_cm": 0.0, "ea_gain": 1e6,
    "rout": 1e7, "vref_point": CENTRE, "vout_point": 2 * CENTRE, "iload_fit": 20e-6, "bleed": 0.0,
    "tau": 10e-6, "offset": 0.0, "kick": 1e-3, "tau_kick": 0.2e-6, "iq_search": 5e-6, "iq_done": 1.1e-6,
}


def lines():
    yield "# ideal ladder, written by scripts/logic_ladder.py"
    for name, value in PARAMETERS.items():
        yield f"{name} {value:.9g}"


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: logic_ladder.py > FILE")
    print("\n".join(lines()))


if __name__ == "__main__":
    main(sys.argv)
