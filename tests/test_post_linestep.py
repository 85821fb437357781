import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import post_linestep  # noqa: E402
from waves import WaveError  # noqa: E402

STEP = 0.1e-6
# the bench's supply: 1.5 V, up to 1.95 V at 150 us, back at 300 us, 1 us edges
CORNERS = [(0, 1.5), (150e-6, 1.5), (151e-6, 1.95), (300e-6, 1.95), (301e-6, 1.5), (450e-6, 1.5)]


def bump(time, start, height, width):
    """Triangle of the given height (negative for a dip) from start, peaking at start + width / 2."""
    rise = (time - start) / (width / 2)
    return height * np.clip(np.minimum(rise, 2 - rise), 0, None)


def bench(up, down, low=1.21, high=1.212, levels=(1.5, 1.95), settled=True):
    """The bench's supply with a made-up vout whose deviations are known."""
    time = np.round(np.arange(0, 450e-6 + STEP / 2, STEP), 12)
    corners = [(t, levels[0] if v == 1.5 else levels[1]) for t, v in CORNERS]
    supply = np.interp(time, *zip(*corners))
    vout = np.where((time > 150e-6) & (time <= 300e-6), high, low)
    vout = vout + bump(time, 150e-6, up, 10e-6) + bump(time, 300e-6, down, 10e-6)
    if not settled:
        early = time < 150e-6
        vout[early] += (time[early] - 150e-6) * 100.0
    return time, vout, supply


def test_known_answer_down_worse():
    result = post_linestep.figures(*bench(up=0.12, down=-0.15))
    # each step is judged against the level that vout settles to after it
    assert result["step_up_mv"] == pytest.approx(120, abs=0.5)
    assert result["step_down_mv"] == pytest.approx(150, abs=0.5)
    assert result["deviation_mv"] == pytest.approx(150, abs=0.5)


def test_known_answer_up_worse():
    result = post_linestep.figures(*bench(up=0.18, down=-0.04))
    assert result["step_up_mv"] == pytest.approx(180, abs=0.5)
    assert result["step_down_mv"] == pytest.approx(40, abs=0.5)
    assert result["deviation_mv"] == pytest.approx(180, abs=0.5)


def test_either_sign_counts():
    result = post_linestep.figures(*bench(up=-0.07, down=0.09))
    assert result["step_up_mv"] == pytest.approx(70, abs=0.5)
    assert result["step_down_mv"] == pytest.approx(90, abs=0.5)


def test_settled_level_is_the_one_after_the_step():
    # vout settles 30 mV higher at 1.95 V, and the 100 mV peak is judged from there
    result = post_linestep.figures(*bench(up=0.1, down=-0.05, high=1.24))
    assert result["step_up_mv"] == pytest.approx(100, abs=0.5)


def test_unsettled_start_fails():
    with pytest.raises(WaveError):
        post_linestep.figures(*bench(up=0.1, down=-0.1, settled=False))


def test_other_supply_fails():
    with pytest.raises(WaveError):
        post_linestep.figures(*bench(up=0.1, down=-0.1, levels=(1.5, 1.8)))


def write(path, time, vout, supply):
    with open(path, "w") as handle:
        handle.write(" time v(vout) v(vsup)\n")
        for row in zip(time, vout, supply):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "post_linestep.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write(tmp_path / "linestep.txt", *bench(up=0.12, down=-0.15))
    result = run_script(tmp_path)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["deviation_mv"]) == pytest.approx(150, abs=0.5)
    assert float(lines["step_up_mv"]) == pytest.approx(120, abs=0.5)
    assert float(lines["step_down_mv"]) == pytest.approx(150, abs=0.5)


@pytest.mark.parametrize("state", ["missing", "empty", "garbled"])
def test_bad_record_fails(tmp_path, state):
    if state == "empty":
        (tmp_path / "linestep.txt").write_text("")
    elif state == "garbled":
        shutil.copy(os.path.join(HERE, "cases", "garbled_linestep.txt"), tmp_path / "linestep.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
