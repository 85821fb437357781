import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import post_lpload  # noqa: E402
from lp_records import PERIOD, bump, grid, printed, run, sleep_wave, write  # noqa: E402
from waves import WaveError  # noqa: E402

# the bench's edges: up in a gap and back 600 us later, then up 5 us before a window and back a period later
UP1 = PERIOD + 200e-6
EDGES = [UP1, UP1 + 600e-6, 4 * PERIOD - 5e-6, 5 * PERIOD - 5e-6]
END = 6 * PERIOD


def bench(heights=(-0.15, 0.12, -0.17, 0.11), tails=(0.0, 0.0, 0.0, 0.0), edges=EDGES, level=100e-6):
    """vout dips or rises by each height for 20 us, then stays off its level by each tail."""
    time = grid(END)
    load = np.zeros_like(time)
    for number, edge in enumerate(edges):
        load[time >= edge] = level if number % 2 == 0 else 0.0
    vout = 1.19 + 0 * time
    for edge, height, tail in zip(edges, heights, tails):
        vout = vout + bump(time, edge, height)
        vout[time > edge + 30e-6] += tail
    return time, vout, sleep_wave(time, vout), load


def test_known_answer():
    result = post_lpload.figures(*bench())
    assert [result[f"step{number}_mv"] for number in range(1, 5)] == pytest.approx([150, 120, 170, 110], abs=0.5)
    assert result["lp_load_mv"] == pytest.approx(170, abs=0.5)
    assert result["lp_load_recovery_pct"] == pytest.approx(0, abs=0.01)


def test_recovery_against_the_level_before():
    # vout stays 24 mV low after the first step: 2% of 1.19 V at the end of the period
    result = post_lpload.figures(*bench(tails=(-0.024, 0.024, 0.0, 0.0)))
    assert result["step1_recovery_pct"] == pytest.approx(2.017, abs=0.01)
    # the second step starts 24 mV low and ends at 1.19 V again, 2% off its level before
    assert result["step2_recovery_pct"] == pytest.approx(2.058, abs=0.01)
    assert result["lp_load_recovery_pct"] == pytest.approx(2.058, abs=0.01)


def test_worst_in_either_order():
    assert post_lpload.figures(*bench(heights=(-0.19, 0.05, -0.05, 0.05)))["lp_load_mv"] == pytest.approx(190, abs=0.5)
    assert post_lpload.figures(*bench(heights=(-0.05, 0.05, -0.05, 0.18)))["lp_load_mv"] == pytest.approx(180, abs=0.5)


def test_step_in_a_window_fails():
    moved = [EDGES[0], EDGES[1], 4 * PERIOD + 20e-6, 5 * PERIOD + 20e-6]
    with pytest.raises(WaveError, match="falls in a"):
        post_lpload.figures(*bench(edges=moved))


def test_other_load_fails():
    with pytest.raises(WaveError, match="plateaus"):
        post_lpload.figures(*bench(level=50e-6))


def test_script_prints_figures(tmp_path):
    time, vout, sleep, load = bench()
    write(tmp_path / "lpload.txt", time, {"v(vout)": vout, "v(ea_sleep)": sleep, "i(vsense)": load})
    result = run("post_lpload.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result)["lp_load_mv"] == pytest.approx(170, abs=0.5)


@pytest.mark.parametrize("state", ["missing", "empty", "garbled"])
def test_bad_record_fails(tmp_path, state):
    if state == "empty":
        (tmp_path / "lpload.txt").write_text("")
    elif state == "garbled":
        shutil.copy(os.path.join(HERE, "cases", "garbled_wave.txt"), tmp_path / "lpload.txt")
    result = run("post_lpload.py", tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
