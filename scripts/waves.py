"""Reading of ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

import os
import sys

import numpy as np


class WaveError(Exception):
    pass


def read_table(path, names):
    """Return a dict of columns from a wrdata file, with 'time' first."""
    if not os.path.isfile(path):
        raise WaveError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: garbled ({error})") from error
    if data.size == 0 or data.shape[0] < 2:
        raise WaveError(f"{path}: empty")
    if len(header) != data.shape[1]:
        raise WaveError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: values that are not numbers")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(columns[header[0].lower()]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {"time": columns[header[0].lower()], **{name: columns[name.lower()] for name in names}}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    return folder


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
