#!/usr/bin/env python3
"""Print the figures of one `signoff sim` log, each tagged with the netlist it came from."""
import re
import sys

FIGURE_LINE = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<figures>.+)$")
FIGURE = re.compile(r"(?P<name>\w+)=(?P<value>[^,\s]+)")


def netlist_tag(text):
    for line in text.splitlines():
        if line.startswith("Not a sign-off."):
            if "xtracted" in line:
                return "extracted"
            if "Schematic of" in line:
                return "schematic"
    raise ValueError("no line names the netlists that ran")


def figures(text):
    found = []
    for line in text.splitlines():
        if line.startswith(("row ", "Not a sign-off")):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        pairs = FIGURE.findall(match["figures"])
        if not pairs:
            raise ValueError(f"unreadable figure line: {line}")
        found += [(match["where"], name, value) for name, value in pairs]
    if not found:
        raise ValueError("no figure in the log")
    return found


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: tag_figures.py SIGNOFF_SIM_LOG")
    try:
        text = open(argv[1]).read()
        tag = netlist_tag(text)
        rows = figures(text)
    except (OSError, ValueError) as error:
        sys.exit(f"tag_figures: {error}")
    for where, name, value in rows:
        print(f"{name} = {value}  ({tag}, {where})")


if __name__ == "__main__":
    main(sys.argv)
