import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import post_loadfull  # noqa: E402
from waves import WaveError  # noqa: E402

sys.path.insert(0, HERE)
from load_records import run_post, write  # noqa: E402

STEP = 0.1e-6
# the bench's load: none, 100 uA at 900 us, released at 1100 us, back at 1200 us, 100 ns edges
CORNERS = [(0, 0), (900e-6, 0), (900.1e-6, 100e-6), (1100e-6, 100e-6), (1100.1e-6, 0), (1200e-6, 0),
           (1200.1e-6, 100e-6), (1400e-6, 100e-6)]


def bump(time, start, height, width):
    """Triangle of the given height (negative for a dip) from start, peaking at start + width / 2."""
    rise = (time - start) / (width / 2)
    return height * np.clip(np.minimum(rise, 2 - rise), 0, None)


def bench(step_dip, release_rise, return_dip, idle=1.23, heavy=1.22, heavy_level=100e-6, settled=True):
    """The bench's load with a made-up vout whose figures are known."""
    time = np.round(np.arange(0, 1400e-6 + STEP / 2, STEP), 12)
    corners = [(t, heavy_level if level else 0.0) for t, level in CORNERS]
    load = np.interp(time, *zip(*corners))
    vout = np.full_like(time, idle)
    vout[time > 900e-6] = heavy
    vout += bump(time, 900e-6, -step_dip, 2e-6)
    # vout stays high through the gap and falls from there when the load returns
    gap = (time > 1100e-6) & (time <= 1200e-6)
    vout[gap] = idle + release_rise * np.exp(-(time[gap] - 1100e-6) / 300e-6) + bump(time[gap], 1100e-6, 0.0, 1e-6)
    back = time > 1200e-6
    at_return = idle + release_rise * np.exp(-100e-6 / 300e-6) - heavy
    vout[back] = heavy + at_return * np.clip(1 - (time[back] - 1200e-6) / 1e-6, 0, None) \
        + bump(time[back], 1200e-6, -return_dip, 4e-6)
    if not settled:
        early = (time > 800e-6) & (time <= 900e-6)
        vout[early] += (time[early] - 800e-6) * 100.0
    return time, vout, load


def test_known_answer_overshoot_worst():
    result = post_loadfull.figures(*bench(step_dip=0.15, release_rise=0.19, return_dip=0.12))
    # the step is judged from the idle level (1.23 V), the release and return from the 100 uA level (1.22 V),
    # so the dip to 1.07 V is 160 mV and the peak at 1.42 V is 200 mV
    assert result["undershoot_step_mv"] == pytest.approx(160, abs=0.5)
    assert result["overshoot_release_mv"] == pytest.approx(200, abs=0.5)
    assert result["undershoot_return_mv"] == pytest.approx(120, abs=0.5)
    assert result["undershoot_mv"] == pytest.approx(160, abs=0.5)
    assert result["overshoot_mv"] == pytest.approx(200, abs=0.5)
    assert result["peak_mv"] == pytest.approx(200, abs=0.5)


def test_known_answer_undershoot_worst():
    result = post_loadfull.figures(*bench(step_dip=0.11, release_rise=0.05, return_dip=0.18))
    assert result["undershoot_step_mv"] == pytest.approx(120, abs=0.5)
    assert result["undershoot_return_mv"] == pytest.approx(180, abs=0.5)
    assert result["undershoot_mv"] == pytest.approx(180, abs=0.5)
    assert result["overshoot_mv"] == pytest.approx(60, abs=0.5)
    assert result["peak_mv"] == pytest.approx(180, abs=0.5)


def test_unsettled_idle_fails():
    with pytest.raises(WaveError):
        post_loadfull.figures(*bench(step_dip=0.1, release_rise=0.1, return_dip=0.1, settled=False))


def test_other_load_fails():
    with pytest.raises(WaveError):
        post_loadfull.figures(*bench(step_dip=0.1, release_rise=0.1, return_dip=0.1, heavy_level=50e-6))


def run_script(folder):
    return run_post("post_loadfull.py", folder)


def test_script_prints_figures(tmp_path):
    write(tmp_path / "loadfull.txt", *bench(step_dip=0.15, release_rise=0.19, return_dip=0.12))
    result = run_script(tmp_path)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["peak_mv"]) == pytest.approx(200, abs=0.5)
    assert float(lines["undershoot_step_mv"]) == pytest.approx(160, abs=0.5)
    assert float(lines["overshoot_release_mv"]) == pytest.approx(200, abs=0.5)


@pytest.mark.parametrize("state", ["missing", "empty", "garbled"])
def test_bad_record_fails(tmp_path, state):
    if state == "empty":
        (tmp_path / "loadfull.txt").write_text("")
    elif state == "garbled":
        shutil.copy(os.path.join(HERE, "cases", "garbled_load.txt"), tmp_path / "loadfull.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
