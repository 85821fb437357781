import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import post_loadstep  # noqa: E402
from waves import WaveError  # noqa: E402

sys.path.insert(0, HERE)
from load_records import run_post, write  # noqa: E402

STEP = 0.1e-6
# the bench's sequence: (time, load) corners of the PWL, 100 ns edges
CORNERS = [(0, 0), (20e-6, 0), (20.1e-6, 1e-6), (25e-6, 1e-6), (25.1e-6, 0), (300e-6, 0), (300.1e-6, 1e-6),
           (450e-6, 1e-6), (450.1e-6, 50e-6), (700e-6, 50e-6), (700.1e-6, 0), (800e-6, 0), (800.1e-6, 50e-6),
           (1000e-6, 50e-6)]


def bump(time, start, height, width):
    """Triangle of the given height (negative for a dip) from start, peaking at start + width / 2."""
    rise = (time - start) / (width / 2)
    return height * np.clip(np.minimum(rise, 2 - rise), 0, None)


def bench(step_dip, gap_dip, release_rise, step_rise=0.0, light=1.21, heavy=1.205, settled=True):
    """The bench's load with a made-up vout whose figures are known."""
    time = np.round(np.arange(0, 1000e-6 + STEP / 2, STEP), 12)
    load = np.interp(time, *zip(*CORNERS))
    vout = np.full_like(time, light)

    quiet = (time > 26e-6) & (time < 300e-6)
    vout[quiet] += 0.002 * np.sin(2 * np.pi * 9e3 * time[quiet]) * np.exp(-(time[quiet] - 26e-6) / 30e-6)
    if not settled:
        climbing = (time > 300e-6) & (time < 450e-6)
        vout[climbing] += (time[climbing] - 300e-6) * 100.0

    loaded = (time > 450e-6) & (time <= 700e-6)
    vout[loaded] = heavy + bump(time[loaded], 450e-6, -step_dip, 2e-6) + bump(time[loaded], 460e-6, step_rise, 10e-6)

    # vout stays high through the gap and falls from there when the load returns
    gap = (time > 700e-6) & (time <= 800e-6)
    vout[gap] = light + release_rise * np.exp(-(time[gap] - 700e-6) / 300e-6)
    at_return = light + release_rise * np.exp(-100e-6 / 300e-6) - heavy
    back = time > 800e-6
    fading = at_return * np.clip(1 - (time[back] - 800e-6) / 1e-6, 0, None)
    vout[back] = heavy + fading + bump(time[back], 800e-6, -gap_dip, 4e-6)
    return time, vout, load


def test_known_answer_gap_worse():
    result = post_loadstep.figures(*bench(step_dip=0.12, gap_dip=0.15, release_rise=0.19, step_rise=0.004))
    # the step is judged from the 1 uA level (1.21 V), the gap from the 50 uA level (1.205 V)
    assert result["undershoot_step_mv"] == pytest.approx(125, abs=0.5)
    assert result["undershoot_gap_mv"] == pytest.approx(150, abs=0.5)
    assert result["undershoot_mv"] == pytest.approx(150, abs=0.5)
    assert result["overshoot_gap_mv"] == pytest.approx(195, abs=0.5)
    assert result["overshoot_step_mv"] == pytest.approx(0, abs=0.5)
    assert result["overshoot_mv"] == pytest.approx(195, abs=0.5)
    assert result["noload_vout_v"] == pytest.approx(1.21, abs=1e-4)


def test_known_answer_step_worse():
    result = post_loadstep.figures(*bench(step_dip=0.18, gap_dip=0.1, release_rise=0.01, step_rise=0.03))
    assert result["undershoot_step_mv"] == pytest.approx(185, abs=0.5)
    assert result["undershoot_gap_mv"] == pytest.approx(100, abs=0.5)
    assert result["undershoot_mv"] == pytest.approx(185, abs=0.5)
    assert result["overshoot_step_mv"] == pytest.approx(25, abs=0.5)
    assert result["overshoot_gap_mv"] == pytest.approx(15, abs=0.5)
    assert result["overshoot_mv"] == pytest.approx(25, abs=0.5)


def test_gap_is_judged_against_the_level_before_the_release():
    # vout is still 141 mV high when the load returns and falls 204 mV from there
    result = post_loadstep.figures(*bench(step_dip=0.1, gap_dip=0.063, release_rise=0.19))
    assert result["undershoot_gap_mv"] == pytest.approx(63, abs=0.5)


def test_unsettled_start_fails():
    with pytest.raises(WaveError):
        post_loadstep.figures(*bench(step_dip=0.1, gap_dip=0.1, release_rise=0.1, settled=False))


def test_other_sequence_fails():
    time, vout, load = bench(step_dip=0.1, gap_dip=0.1, release_rise=0.1)
    with pytest.raises(WaveError):
        post_loadstep.figures(time, vout, np.where(load > 10e-6, 20e-6, load))


def run_script(folder):
    return run_post("post_loadstep.py", folder)


def test_script_prints_figures(tmp_path):
    write(tmp_path / "loadstep.txt", *bench(step_dip=0.12, gap_dip=0.15, release_rise=0.19))
    result = run_script(tmp_path)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["undershoot_mv"]) == pytest.approx(150, abs=0.5)
    assert float(lines["undershoot_step_mv"]) == pytest.approx(125, abs=0.5)
    assert float(lines["undershoot_gap_mv"]) == pytest.approx(150, abs=0.5)
