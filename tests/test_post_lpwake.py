import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import post_lpwake  # noqa: E402
from lp_records import PERIOD, WINDOW, grid, printed, run, sleep_wave, write  # noqa: E402
from waves import WaveError  # noqa: E402

# the bench's drags of 20 us in two gaps, and lp_en falling after the second
DRAGS = [PERIOD + 150e-6, 2 * PERIOD + 150e-6]
HELD = 20e-6
EXIT = 2 * PERIOD + 200e-6
END = 1.28e-3


def bench(lows=(0.5, 0.5), errors=(0.0, 0.0), drags=DRAGS, exit_time=EXIT, asleep=()):
    """vout pulled to each low during a drag, then off its level by each error for 400 us; the shifter's
    output is at VIN except over the (start, end, level) spans in asleep."""
    time = grid(END)
    vin = np.full_like(time, 1.95)
    enable = vin.copy()
    for start, end, level in asleep:
        enable[(time >= start) & (time < end)] = level
    drag = np.zeros_like(time)
    vout = np.full_like(time, 1.19)
    for number, (start, low, error) in enumerate(zip(drags, lows, errors)):
        held = (time >= start) & (time < start + HELD)
        drag[held] = 1.0
        vout[held] = low
        vout[(time >= start + HELD) & (time < start + HELD + 400e-6)] = 1.19 + error
    lp_en = np.where(time < exit_time, 1.2, 0.0)
    return time, vout, sleep_wave(time, vout, exit_time), lp_en, drag, enable, vin


def test_known_answer():
    result = post_lpwake.figures(*bench(errors=(-0.0238, 0.0119)))
    assert result["lp_wake_window_pct"] == pytest.approx(2.0, abs=0.01)
    assert result["lp_wake_exit_pct"] == pytest.approx(1.0, abs=0.01)
    assert result["lp_wake_dragged_v"] == pytest.approx(0.5, abs=1e-6)


def test_each_figure_from_its_own_drag():
    result = post_lpwake.figures(*bench(errors=(0.0119, -0.0357)))
    assert result["lp_wake_window_pct"] == pytest.approx(1.0, abs=0.01)
    assert result["lp_wake_exit_pct"] == pytest.approx(3.0, abs=0.01)


def test_shifter_asleep_during_a_drag():
    # the first microseconds of a drag are left to the shifter, and the lowest level after them counts
    spans = [(DRAGS[0], DRAGS[0] + 1.5e-6, 0.0), (DRAGS[1] + 5e-6, DRAGS[1] + 8e-6, 0.39)]
    result = post_lpwake.figures(*bench(asleep=spans))
    assert result["lp_wake_drag_enable_pct"] == pytest.approx(20.0, abs=0.01)
    result = post_lpwake.figures(*bench(asleep=[(DRAGS[0] + 10e-6, DRAGS[0] + 12e-6, 0.195)]))
    assert result["lp_wake_drag_enable_pct"] == pytest.approx(10.0, abs=0.01)


def test_drag_that_does_not_pull_vout_low_fails():
    with pytest.raises(WaveError, match="not below"):
        post_lpwake.figures(*bench(lows=(0.5, 0.8)))


def test_drag_in_a_window_fails():
    with pytest.raises(WaveError, match="not inside a gap"):
        post_lpwake.figures(*bench(drags=[PERIOD + 20e-6, DRAGS[1]]))


def test_exit_before_the_second_drag_ends_fails():
    with pytest.raises(WaveError, match="lp_en"):
        post_lpwake.figures(*bench(exit_time=DRAGS[1] + HELD / 2))


def test_script_prints_figures(tmp_path):
    time, vout, sleep, lp_en, drag, enable, vin = bench(errors=(-0.0238, 0.0119))
    write(tmp_path / "lpwake.txt", time, {"v(vout)": vout, "v(ea_sleep)": sleep, "v(lpsrc)": lp_en,
                                          "v(dragsrc)": drag, "v(xdut.xea.enable)": enable, "v(vin)": vin})
    result = run("post_lpwake.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result)["lp_wake_window_pct"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("state", ["missing", "empty", "garbled"])
def test_bad_record_fails(tmp_path, state):
    if state == "empty":
        (tmp_path / "lpwake.txt").write_text("")
    elif state == "garbled":
        shutil.copy(os.path.join(HERE, "cases", "garbled_wave.txt"), tmp_path / "lpwake.txt")
    result = run("post_lpwake.py", tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
