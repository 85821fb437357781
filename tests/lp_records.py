"""Made-up records of the low-power mode's benches, for the tests of their post scripts."""

import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
PERIOD = 488.29e-6
WINDOW = 61.04e-6
STEP = 0.5e-6


def grid(end):
    return np.round(np.arange(0, end, STEP), 10)


def sleep_wave(time, vout, exit_time=None):
    """ea_sleep at vout between the windows, low inside them and after exit_time."""
    asleep = np.mod(time, PERIOD) >= WINDOW
    if exit_time is not None:
        asleep &= time < exit_time
    return np.where(asleep, vout, 0.0)


def bump(time, start, height, width=20e-6, ramp=2e-6):
    """Trapezoid of the given height (negative for a dip) from start, flat between its ramps."""
    shape = np.minimum(time - start, start + width - time) / ramp
    return height * np.clip(shape, 0, 1)


def steps(time, corners):
    """A stepped wave through (time, level) corners, with 1 us edges."""
    points = [(0.0, corners[0][1])]
    for moment, level in corners[1:]:
        points += [(moment, points[-1][1]), (moment + 1e-6, level)]
    points.append((time[-1] + 1.0, points[-1][1]))
    return np.interp(time, *zip(*points))


def write(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run(script, folder):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", script)],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def printed(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
