#!/usr/bin/env python3
"""Write an ideal-ladder parameter file for ldo_model, for the logic's own benches."""
import sys

# 6.5 mV a code at fb, code 16 on the 0.6 V target
STEP = 6.5e-3
CENTRE = 0.6

PARAMETERS = {
    "beta": 0.5,
    "rout": 20.0,
    "iload_fit": 20e-6,
    "tau": 10e-6,
    "offset": 0.0,
    "kick": 1e-3,
    "tau_kick": 0.2e-6,
    "iq_search": 5e-6,
    "iq_done": 1.1e-6,
}


def lines():
    yield "# ideal ladder, written by scripts/logic_ladder.py"
    for code in range(32):
        yield f"fb_search {code} {CENTRE + (code - 16) * STEP:.6f}"
    for code in range(32):
        yield f"fb_done {code} {CENTRE + (code - 16) * STEP + STEP / 2:.6f}"
    for name, value in PARAMETERS.items():
        yield f"{name} {value:g}"


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: logic_ladder.py > FILE")
    print("\n".join(lines()))


if __name__ == "__main__":
    main(sys.argv)
