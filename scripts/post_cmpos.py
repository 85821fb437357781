#!/usr/bin/env python3
"""Offset, kickback and decision time of ldo_cmp from the cmpos bench's waveforms."""

import os
import sys

import numpy as np

COLUMNS = ("inp", "inn", "clk", "latch_p", "latch_n", "out", "supply")

# inputs are read this long before the clock's mid-swing, ahead of its edge
GUARD = 20e-9
# the kick is looked for this long after the edge
KICK_WINDOW = 1e-6


def load(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2:
        raise ValueError(f"{path} is empty")
    if data.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"{path} has {data.shape[1]} columns, expected {2 * len(COLUMNS)}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path} has time that runs backwards")

    # steps shorter than the printed precision repeat a time; keep the last of each
    keep = np.append(np.diff(time) > 0, True)
    data = data[keep]
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}


def crossings(time, signal, level, rising=True):
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    slope = (signal[index + 1] - signal[index]) / (time[index + 1] - time[index])
    return time[index] + (level - signal[index]) / slope


def decisions(time, out, edges, level):
    """Held output after each edge, read just before the next edge or at the end."""
    ends = np.append(edges[1:] - GUARD, time[-1])
    return np.interp(ends, time, out) > level


def threshold(difference, high):
    """Input difference at which the decisions turn from low to high on a rising ramp."""
    if high.all() or not high.any():
        raise ValueError("the decision never changes, so the threshold lies outside the ramp")
    first_high = np.nonzero(high)[0][0]
    last_low = np.nonzero(~high)[0][-1]
    return 0.5 * (difference[first_high] + difference[last_low])


def kicks(time, node, edges):
    """Dip of a node below its level just before each edge."""
    before = np.interp(edges - GUARD, time, node)
    dips = []
    for edge, level in zip(edges, before):
        window = (time >= edge - GUARD) & (time <= edge + KICK_WINDOW)
        dips.append(level - node[window].min())
    return np.array(dips)


def decision_times(time, latch_p, latch_n, edges, falls, level):
    """Time from each rising edge until one latch node crosses mid-supply, nan if none."""
    lower = np.minimum(latch_p, latch_n)
    delays = []
    for edge in edges:
        later = falls[falls > edge]
        end = later[0] if later.size else time[-1]
        window = np.nonzero((time > edge) & (time <= end) & (lower < level))[0]
        delays.append(time[window[0]] - edge if window.size else np.nan)
    return np.array(delays)


def measure(time, waves):
    level = 0.5 * np.median(waves["supply"])
    edges = crossings(time, waves["clk"], level)
    edges = edges[edges > GUARD + time[0]]
    if edges.size < 2:
        raise ValueError("fewer than two clock edges")
    falls = crossings(time, waves["clk"], level, rising=False)
    difference = np.interp(edges - GUARD, time, waves["inp"] - waves["inn"])
    high = decisions(time, waves["out"], edges, level)
    delays = decision_times(time, waves["latch_p"], waves["latch_n"], edges, falls, level)
    return {
        "offset_mv": 1e3 * threshold(difference, high),
        "kick_mv": 1e3 * kicks(time, waves["inp"], edges).max(),
        "t_decide_ns": 1e9 * np.nanmax(delays) if np.isfinite(delays).any() else np.nan,
        "undecided": int(np.isnan(delays).sum()),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, waves = load(os.path.join(folder, "cmpos.txt"))
        figures = measure(time, waves)
    except ValueError as error:
        print(f"post_cmpos: {error}", file=sys.stderr)
        return 1
    if np.isnan(figures["t_decide_ns"]):
        print("post_cmpos: the comparator never decided", file=sys.stderr)
        return 1
    print(f"offset_mv = {figures['offset_mv']:.4f}")
    print(f"kick_mv = {figures['kick_mv']:.4f}")
    print(f"t_decide_ns = {figures['t_decide_ns']:.3f}")
    print(f"undecided = {figures['undecided']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
