import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import post_lpline  # noqa: E402
from lp_records import PERIOD, bump, grid, printed, run, sleep_wave, steps, write  # noqa: E402
from waves import WaveError  # noqa: E402

# the bench's edges: up and down in a gap, then up and down 20 us into a window
EDGES = [2 * PERIOD + 200e-6, 3 * PERIOD + 200e-6, 4 * PERIOD + 20e-6, 5 * PERIOD + 20e-6]
END = 5 * PERIOD + 300e-6


def bench(heights=(0.12, -0.15, 0.09, -0.11), edges=EDGES, levels=(1.5, 1.95)):
    time = grid(END)
    supply = steps(time, [(0.0, levels[0])] + [(edge, levels[number % 2 == 0 and 1 or 0])
                                                 for number, edge in enumerate(edges)])
    vout = 1.19 + 0 * time
    vout[time > EDGES[0] + 100e-6] += 0.004
    for edge, height in zip(edges, heights):
        vout = vout + bump(time, edge, height)
    return time, vout, supply, sleep_wave(time, vout)


def test_known_answer_and_names():
    result = post_lpline.figures(*bench())
    # the level is 1.19 V before the first step and 1.194 V from 100 us after it
    assert result["lp_line_gap_up_mv"] == pytest.approx(120, abs=0.5)
    assert result["lp_line_gap_down_mv"] == pytest.approx(150, abs=0.5)
    assert result["lp_line_window_up_mv"] == pytest.approx(90, abs=0.5)
    assert result["lp_line_window_down_mv"] == pytest.approx(110, abs=0.5)
    assert result["lp_line_mv"] == pytest.approx(150, abs=0.5)


def test_worst_in_either_order():
    assert post_lpline.figures(*bench(heights=(0.16, -0.02, 0.03, -0.04)))["lp_line_mv"] == pytest.approx(160, abs=0.5)
    assert post_lpline.figures(*bench(heights=(0.02, -0.03, 0.04, -0.17)))["lp_line_mv"] == pytest.approx(170, abs=0.5)


def test_step_outside_its_part_fails():
    moved = [EDGES[0], EDGES[1], 4 * PERIOD + 120e-6, EDGES[3]]
    with pytest.raises(WaveError, match="falls in a"):
        post_lpline.figures(*bench(edges=moved))


def test_other_supply_levels_fail():
    with pytest.raises(WaveError, match="plateaus"):
        post_lpline.figures(*bench(levels=(1.5, 1.8)))


def test_script_prints_figures(tmp_path):
    time, vout, supply, sleep = bench()
    write(tmp_path / "lpline.txt", time, {"v(vout)": vout, "v(vsup)": supply, "v(ea_sleep)": sleep})
    result = run("post_lpline.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result)["lp_line_mv"] == pytest.approx(150, abs=0.5)


@pytest.mark.parametrize("state", ["missing", "empty", "garbled"])
def test_bad_record_fails(tmp_path, state):
    if state == "empty":
        (tmp_path / "lpline.txt").write_text("")
    elif state == "garbled":
        shutil.copy(os.path.join(HERE, "cases", "garbled_wave.txt"), tmp_path / "lpline.txt")
    result = run("post_lpline.py", tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
