#!/usr/bin/env python3
"""Read the counts that an Icarus bench of the calibration logic prints, and print them again."""
import re
import sys

COUNT_LINE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")

# failure messages shown on stderr at most
SHOWN_FAILURES = 20


def counts(text, names):
    found = {}
    for line in text.splitlines():
        match = COUNT_LINE.match(line.strip())
        if not match or match["name"] not in names:
            continue
        name = match["name"]
        if name in found:
            raise ValueError(f"{name} is printed more than once")
        if not re.fullmatch(r"\d+", match["value"]):
            raise ValueError(f"{name} is not a count: {match['value']}")
        found[name] = int(match["value"])
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no count for {', '.join(missing)}")
    return [(name, found[name]) for name in names]


def failure_messages(text):
    return [line for line in text.splitlines() if line.startswith("FAIL ")]


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: logic_counts.py LOG NAME [NAME ...]")
    path, names = argv[1], argv[2:]
    try:
        with open(path) as log:
            text = log.read()
        found = counts(text, names)
    except (OSError, ValueError) as error:
        sys.exit(f"logic_counts: {path}: {error}")

    messages = failure_messages(text)
    for line in messages[:SHOWN_FAILURES]:
        print(line, file=sys.stderr)
    if len(messages) > SHOWN_FAILURES:
        print(f"{len(messages) - SHOWN_FAILURES} more failures in {path}", file=sys.stderr)

    for name, value in found:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
