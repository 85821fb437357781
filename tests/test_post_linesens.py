import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import post_linesens  # noqa: E402
from waves import WaveError  # noqa: E402


def staircase(vref_of_vin, levels=np.linspace(1.5, 1.95, 19), dwell=80e-6, step=1e-6):
    """Supply staircase with a 5 mV spike on vref just after every edge."""
    time, vin, vref = [], [], []
    for index, level in enumerate(levels):
        start = index * dwell
        for t in np.arange(start, start + dwell, step):
            time.append(t)
            vin.append(level)
            spike = 0.005 if t - start < 3e-6 and index else 0.0
            vref.append(vref_of_vin(level) + spike)
    return {"time": np.array(time), "v(vin)": np.array(vin), "v(vref)": np.array(vref)}


def write(path, table):
    with open(path, "w") as handle:
        handle.write("time v(vin) v(vref)\n")
        for row in zip(table["time"], table["v(vin)"], table["v(vref)"]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_linear_slope_known_answer():
    vin, vref = post_linesens.levels(staircase(lambda v: 0.6 + 0.003 * (v - 1.5)))
    assert len(vin) == 19
    assert post_linesens.line_sensitivity(vin, vref) == pytest.approx(0.4994, abs=2e-4)


def test_falling_slope_gives_the_same_magnitude():
    vin, vref = post_linesens.levels(staircase(lambda v: 0.6 - 0.003 * (v - 1.5)))
    assert post_linesens.line_sensitivity(vin, vref) == pytest.approx(0.5006, abs=2e-4)


def test_curvature_is_caught_where_end_points_agree():
    vin, vref = post_linesens.levels(staircase(lambda v: 0.6 + 0.04 * (v - 1.5) * (1.95 - v)))
    # peak 0.04 * 0.225**2 = 2.025 mV above both ends
    assert post_linesens.line_sensitivity(vin, vref) == pytest.approx(2.025e-3 / (0.45 * np.mean(vref)) * 100, rel=1e-3)
    assert post_linesens.line_sensitivity(vin, vref) > 0.7


def test_too_few_levels_fail():
    with pytest.raises(WaveError):
        post_linesens.levels(staircase(lambda v: 0.6, levels=np.linspace(1.5, 1.95, 10)))


def test_reference_that_never_started_fails():
    with pytest.raises(WaveError):
        post_linesens.levels(staircase(lambda v: 0.001))


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "post_linesens.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_script_prints_figure(tmp_path):
    write(tmp_path / "linesens.txt", staircase(lambda v: 0.6 + 0.003 * (v - 1.5)))
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert result.stdout.startswith("vref_ls_pct_per_v = 0.499")
