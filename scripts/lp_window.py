"""Windows of the low-power mode read from ea_sleep, and the levels that its benches judge against."""

import numpy as np

from waves import WaveError

# the bench's window as the logic makes it, and how near a boundary counts as at it
PERIOD = 488.28e-6
WINDOW = 61.04e-6
TIMING_TOLERANCE = 0.01
NEAR = 10e-6

# vout is averaged over this span before an edge
BEFORE = 5e-6
REGULATED = (1.0, 1.4)


def edges(flag):
    """Indices where a boolean array rises and where it falls."""
    change = np.diff(flag.astype(int))
    return np.flatnonzero(change > 0) + 1, np.flatnonzero(change < 0) + 1


def windows(time, vout, sleep):
    """(start, end) times of the whole windows, where ea_sleep is low between two sleeps."""
    asleep = sleep > vout / 2
    rises, falls = edges(asleep)
    found = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size:
            found.append((float(time[fall]), float(time[later[0]])))
    if len(found) < 2:
        raise WaveError(f"{len(found)} whole windows in the record, not a periodic window")
    starts = np.array([start for start, _ in found])
    lengths = np.array([end - start for start, end in found])
    if np.any(np.abs(np.diff(starts) - PERIOD) > TIMING_TOLERANCE * PERIOD):
        raise WaveError("the windows do not recur every 488 us")
    if np.any(np.abs(lengths - WINDOW) > TIMING_TOLERANCE * WINDOW):
        raise WaveError("a window does not last 61 us")
    return found


def part_of_period(found, moment):
    """'window', 'before_window' (within NEAR of a window's start) or 'gap' for a moment in the mode."""
    for start, end in found:
        if start <= moment < end:
            return "window"
        if 0 <= start - moment < NEAR:
            return "before_window"
    if not any(start < moment for start, _ in found):
        raise WaveError(f"no window before {moment * 1e6:.1f} us, so it is not in the mode")
    if any(0 <= moment - end < NEAR for _, end in found):
        raise WaveError(f"the edge at {moment * 1e6:.1f} us is within {NEAR * 1e6:.0f} us of a window's end")
    return "gap"


def mean_over(time, values, start, end):
    """Time-weighted mean from start up to the last point before end.

    The value at start is interpolated; the last point before end closes the span,
    since a step at end may already have moved the point that lands on it.
    """
    span = (time >= start) & (time < end)
    if span.sum() < 3:
        raise WaveError(f"too few points between {start * 1e6:.1f} us and {end * 1e6:.1f} us")
    inside = time[span]
    grid = np.concatenate(([start], inside[inside > start]))
    level = np.interp(grid, time, values)
    return float(np.trapezoid(level, grid) / (grid[-1] - grid[0]))


def level_before(time, vout, moment):
    """Time-weighted mean of vout over BEFORE ahead of a moment; refused outside regulation.

    The simulator crowds its points where vout moves, so a plain mean of the points
    before a drag's edge was pulled towards the edge (1.118 V, where the time-weighted
    mean is 1.190 V, lpwake bench at tt and 1.5 V).
    """
    if np.count_nonzero((time >= moment - BEFORE) & (time < moment)) < 3:
        raise WaveError(f"too few points before {moment * 1e6:.1f} us")
    level = mean_over(time, vout, moment - BEFORE, moment)
    if not REGULATED[0] < level < REGULATED[1]:
        raise WaveError(f"vout is {level:.4f} V before {moment * 1e6:.1f} us, out of regulation")
    return level


def worst_deviation(time, vout, start, end, level):
    """Largest |vout - level| over [start, end), in volts."""
    span = (time >= start) & (time < end)
    if span.sum() < 3:
        raise WaveError(f"too few points between {start * 1e6:.1f} us and {end * 1e6:.1f} us")
    return float(np.max(np.abs(vout[span] - level)))
