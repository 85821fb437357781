"""Write doc/crossings.md from a signoff sim run of crossings/crossings.toml."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib

COMMAND = "make crossings"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PARAMETER_UNITS = {"iload": (1e6, "uA"), "vdd": (1, "V"), "temp": (1, "C")}
FIGURE = re.compile(r"(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
ERROR_LINE = re.compile(r"error|fatal|abort|too small|no such|traceback", re.IGNORECASE)


class CrossingsError(Exception):
    pass


def read_config(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"cannot read {path}: {error}")
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    benches = {bench["name"] for bench in config.get("bench", [])}
    if not corners or not rows:
        raise CrossingsError(f"{path} has no corners or no rows")
    for row in rows:
        if row["figure"].split(".")[0] not in benches:
            raise CrossingsError(f"row {row['name']} reads bench {row['figure']}, which {path} does not list")
    return corners, rows, benches


def points(row):
    """Each parameter point of a row, as (suffix of 'where', label for the header)."""
    sweep = row.get("at", {})
    if not sweep:
        return [("", "")]
    if len(sweep) != 1:
        raise CrossingsError(f"row {row['name']} sweeps more than one parameter")
    (name, values), = sweep.items()
    if not isinstance(values, list):
        values = [values]
    scale, unit = PARAMETER_UNITS.get(name, (1, ""))
    return [(f" {name}={value}", f"{name} = {value * scale:g} {unit}".rstrip()) for value in values]


def read_values(path):
    """Figures of values.csv, keyed by (row, where)."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error}")
    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingsError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise CrossingsError(f"{path} line {number} has {len(line)} fields")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise CrossingsError(f"{path} line {number} has no number: {text!r}")
        if not math.isfinite(value):
            raise CrossingsError(f"{path} line {number} is not finite: {text!r}")
        if (row, where) in values:
            raise CrossingsError(f"{path} line {number} repeats {row} at {where}")
        values[(row, where)] = (value, unit, netlist)
    return values


def read_runs(path, benches):
    """What signoff sim printed for each run, keyed by (bench, where): a dict of figures or a failure text.

    signoff leaves a row out of values.csv at every crossing once any run of it gave no value, so the
    runs that did finish are taken from these lines.
    """
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error}")
    runs = {}
    for line in lines:
        head, _, body = line.partition(": ")
        bench, _, where = head.partition(" ")
        if bench not in benches or not where or not body:
            continue
        pairs = body.split(", ")
        matches = [FIGURE.fullmatch(pair) for pair in pairs]
        if all(matches):
            runs[(bench, where)] = {match.group(1): float(match.group(2)) for match in matches}
        else:
            runs[(bench, where)] = body.strip()
    return runs


def judge(row, value):
    if "max" in row and value > row["max"]:
        return "missed"
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row or "min" in row:
        return "met"
    return "measured"


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}".strip())
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}".strip())
    return ", ".join(parts) if parts else f"no limit, {unit}".rstrip(", ")


def log_error(folder):
    """The first line of a run's logs that names an error, or None."""
    for name in ("post.log", "run.log"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                if ERROR_LINE.search(line) and not line.lstrip().lower().startswith("warning"):
                    return line.strip()
    return None


def stamp():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossingsError(f"cannot read the commit: {error}")
    return commit.stdout.strip() + ("+changes" if status.stdout.strip() else "")


def number(value):
    return f"{value:.4g}"


def corner_cells(corner):
    passives = corner.get("res", "typical")
    if corner.get("cap", passives) != passives:
        passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
    return [corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives]


def figure_of(row, where, values, runs, folder):
    """(value, netlist) of one row at one crossing, or (None, reason) when the run gave none."""
    found = values.get((row["name"], where))
    if found is not None:
        value, unit, netlist = found
        if unit != row.get("unit", ""):
            raise CrossingsError(f"{row['name']} at {where} is in {unit!r}, the row is in {row.get('unit', '')!r}")
        return value, netlist

    bench, name = row["figure"].split(".", 1)
    printed = runs.get((bench, where))
    if isinstance(printed, dict) and name in printed:
        return printed[name], "printed"
    if isinstance(printed, str):
        return None, printed.split("; see ")[0]
    if not os.path.isdir(folder):
        return None, "not run"
    return None, log_error(folder) or f"no line '{name} = number' was printed"


def build(corners, rows, values, runs, folder):
    columns = []
    for row in rows:
        for suffix, label in points(row):
            columns.append((row, suffix, label))

    names = {row["name"] for row in rows}
    wheres = {corner["name"] + suffix for corner in corners for row, suffix, _ in columns}
    for row_name, where in values:
        if row_name not in names or where not in wheres:
            raise CrossingsError(f"values.csv holds {row_name} at {where}, which the configuration does not run")

    header = ["Crossing", "Process", "VIN", "Temp", "Res and cap"]
    for row, _, label in columns:
        name = row["name"] + (f" at {label}" if label else "")
        header.append(f"{name} ({limit_text(row)})")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]

    failures = []
    netlists = set()
    counts = {"met": 0, "missed": 0, "measured": 0, "failed": 0, "printed": 0}
    for corner in corners:
        cells = corner_cells(corner)
        for row, suffix, label in columns:
            where = corner["name"] + suffix
            bench = row["figure"].split(".")[0]
            run = os.path.join(folder, bench, where.replace(" ", "_").replace("=", "_"))
            value, detail = figure_of(row, where, values, runs, run)
            if value is None:
                cells.append("**not run**" if detail == "not run" else "**failed**")
                failures.append((where, row["name"], detail))
                counts["failed"] += 1
                continue
            if detail == "printed":
                counts["printed"] += 1
            else:
                netlists.add(detail)
            verdict = judge(row, value)
            counts[verdict] += 1
            if verdict == "missed":
                cells.append(f"**{number(value)} missed**")
            elif verdict == "met":
                cells.append(f"{number(value)} met")
            else:
                cells.append(number(value))
        lines.append("| " + " | ".join(cells) + " |")
    return lines, failures, netlists, counts


def render(lines, failures, netlists, counts, commit):
    netlist = " and ".join(sorted(netlists)) if netlists else "configured"
    text = [
        "# Crossings",
        "",
        "The blocks are run here at crossings of process, supply, temperature and passives inside the "
        "specification's ranges (VIN 1.5 to 1.95 V, 0 to 70 C) that the three signed corners (tt, slow and fast) "
        "leave out. Each bench runs once a crossing, without mismatch, and each figure is held to the limit "
        "of the specification's row of the same name, given in its column's header. A run that failed or "
        "printed no figure is shown as failed.",
        "",
        f"This file is generated by `{COMMAND}` from commit {commit}, on the {netlist} netlists. "
        "It is not part of CI.",
        "",
        "## Results",
        "",
    ]
    text += lines
    text += [
        "",
        f"Of the figures with a limit, {counts['met']} met it and {counts['missed']} missed it. "
        f"Figures without a limit: {counts['measured']}. Runs without a figure: {counts['failed']}.",
    ]
    if counts["printed"]:
        text += [
            "",
            f"Figures taken from the lines that signoff sim printed for each run: {counts['printed']}. "
            "signoff leaves a row out of its values file at every crossing once any run of that row gave no "
            "figure, so the runs of that row that did finish are read from those lines.",
        ]
    if failures:
        text += ["", "## Runs without a figure", "", "| Crossing | Row | Cause given by the run |", "|---|---|---|"]
        for where, row, reason in failures:
            text.append(f"| {where} | {row} | {reason.replace('|', '/')} |")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True, help="the spec folder that signoff sim left")
    parser.add_argument("--sim-log", required=True, help="what signoff sim printed")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    try:
        corners, rows, benches = read_config(options.config)
        values = read_values(os.path.join(options.runs, "values.csv"))
        runs = read_runs(options.sim_log, benches)
        lines, failures, netlists, counts = build(corners, rows, values, runs, options.runs)
        text = render(lines, failures, netlists, counts, stamp())
    except CrossingsError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    with open(options.out, "w") as handle:
        handle.write(text)
    print(f"crossings_table: wrote {options.out}: {counts['met']} met, {counts['missed']} missed, "
          f"{counts['measured']} without a limit, {counts['failed']} without a figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
