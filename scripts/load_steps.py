"""Plateaus of a stepped load and the settled output on each."""

import numpy as np

from waves import WaveError


def plateaus(time, load, tolerance=1e-7, least_length=1e-6):
    """Return (start, end, level) index spans of constant load.

    An edge belongs to the plateau that follows it, so a response window
    starts where the load began to move.
    """
    runs = []
    start = 0
    for index in range(1, len(load) + 1):
        if index == len(load) or abs(load[index] - load[start]) > tolerance:
            if time[index - 1] - time[start] >= least_length:
                runs.append((start, index - 1))
            start = index
    spans = []
    for number, (start, end) in enumerate(runs):
        if number:
            start = runs[number - 1][1] + 1
        spans.append((start, end, float(np.median(load[(start + end) // 2:end + 1]))))
    return spans


def match_levels(spans, expected, tolerance=1e-7):
    """Check that the plateaus carry the expected load levels, in order."""
    found = [level for _, _, level in spans]
    if len(found) != len(expected) or any(abs(a - b) > tolerance for a, b in zip(found, expected)):
        shown = ", ".join(f"{level * 1e6:.3g}" for level in found)
        raise WaveError(f"load plateaus are {shown} uA, not the bench's sequence")


# the load benches run at the reset code, which leaves vout anywhere in the
# trim range (about 15 % either way); vout at vin, 1.5 V or more, is refused
REGULATED = (1.0, 1.4)


def settled_level(time, vout, end, window=10e-6, drift=0.5e-3):
    """Mean of vout over the last window of a plateau; fails if the window before it differs by more than drift,
    or if the level is outside regulation (a false operating point or dropout)."""
    last = (time > time[end] - window) & (time <= time[end])
    before = (time > time[end] - 2 * window) & (time <= time[end] - window)
    if last.sum() < 3 or before.sum() < 3:
        raise WaveError(f"plateau ending at {time[end] * 1e6:.1f} us is too short to judge settling")
    level = float(np.mean(vout[last]))
    change = level - float(np.mean(vout[before]))
    if abs(change) > drift:
        raise WaveError(f"vout still moves by {change * 1e3:.2f} mV over the {window * 1e6:.0f} us "
                        f"before {time[end] * 1e6:.1f} us, not settled")
    if not REGULATED[0] < level < REGULATED[1]:
        raise WaveError(f"vout settles at {level:.4f} V before {time[end] * 1e6:.1f} us, out of regulation")
    return level
