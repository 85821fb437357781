import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
from lp_window import BEFORE, level_before  # noqa: E402
from waves import WaveError  # noqa: E402

MOMENT = 100e-6


def test_level_of_a_ramp_is_its_mean():
    # the last point is 1 ns ahead of the moment, the mean runs up to it
    time = np.linspace(MOMENT - 2 * BEFORE, MOMENT - 1e-9, 41)
    vout = 1.1 + 0.2 * (time - (MOMENT - BEFORE)) / BEFORE
    assert level_before(time, vout, MOMENT) == pytest.approx(1.2, abs=1e-4)


def test_crowded_points_at_the_edge_do_not_pull_the_level():
    sparse = np.linspace(MOMENT - 2 * BEFORE, MOMENT - 2e-9, 11)
    crowded = np.linspace(MOMENT - 1e-9, MOMENT - 1e-12, 200)
    time = np.concatenate((sparse, crowded))
    vout = np.where(time < MOMENT - 1e-9, 1.18, 0.5)
    assert level_before(time, vout, MOMENT) == pytest.approx(1.18, abs=1e-3)


def test_too_few_points_fail():
    time = np.array([MOMENT - 2 * BEFORE, MOMENT - 0.5 * BEFORE, MOMENT])
    with pytest.raises(WaveError, match="too few points"):
        level_before(time, np.full_like(time, 1.2), MOMENT)


def test_level_out_of_regulation_fails():
    time = np.linspace(MOMENT - 2 * BEFORE, MOMENT, 41)
    with pytest.raises(WaveError, match="out of regulation"):
        level_before(time, np.full_like(time, 0.6), MOMENT)
