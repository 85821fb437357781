"""Temperature coefficient of res_xhigh_po, put back by scaling each body's length.

Under signoff's model set the resistor has no temperature coefficient, so a
netlist for temperature T gets every res_xhigh_po length multiplied by
1 + tc1*(T - 25) + tc2*(T - 25)^2.
"""

import argparse
import re
import sys

# the kit's device model, about 25 C
TC1 = -1.47e-3
TC2 = 2.7e-6
TNOM = 25.0

# the other model set at the nominal 2000 Ohm/sq, for a sensitivity figure
TC1_COMBINED = -2.47e-3

DEVICE = re.compile(r"\bsky130_fd_pr__res_xhigh_po\w*", re.IGNORECASE)
LENGTH = re.compile(r"(\bl\s*=\s*)([^\s]+)", re.IGNORECASE)
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class CoefficientError(Exception):
    pass


def factor(temp, tc1=TC1, tc2=TC2):
    delta = temp - TNOM
    return 1.0 + tc1 * delta + tc2 * delta * delta


def scale_netlist(text, temp, tc1=TC1, tc2=TC2):
    """Return the netlist with every res_xhigh_po instance's l scaled, and the count scaled."""
    scale = factor(temp, tc1, tc2)
    lines = []
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.lstrip()
        if stripped[:1] in ("*", ".", "") or not DEVICE.search(line):
            lines.append(line)
            continue
        if not stripped[:1].lower() == "x":
            raise CoefficientError(f"line {number}: resistor that is not an instance: {line.strip()}")
        match = LENGTH.search(line)
        if not match:
            raise CoefficientError(f"line {number}: resistor without l: {line.strip()}")
        value = match.group(2)
        if not NUMBER.match(value):
            raise CoefficientError(f"line {number}: length '{value}' is not a number in um")
        scaled = f"{float(value) * scale:.6g}"
        lines.append(line[:match.start(2)] + scaled + line[match.end(2):])
        count += 1
    if count == 0:
        raise CoefficientError("no res_xhigh_po instance in the netlist")
    return "\n".join(lines) + "\n", count


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--tc1", type=float, default=TC1)
    parser.add_argument("--tc2", type=float, default=TC2)
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            text, _ = scale_netlist(handle.read(), args.temp, args.tc1, args.tc2)
    except (OSError, CoefficientError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    with open(args.out, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
