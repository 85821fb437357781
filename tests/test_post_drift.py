import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import post_drift  # noqa: E402
from waves import WaveError  # noqa: E402

TEMPS = np.array([0, 10, 20, 27, 40, 50, 60, 70], dtype=float)


def test_linear_drift_known_answer():
    vref = 0.6 - 1e-4 * TEMPS
    # 7 mV over a mean of 0.5965 V and 70 C
    assert post_drift.drift_ppm(TEMPS, vref) == pytest.approx(167.64, abs=0.05)


def test_order_and_sign_do_not_matter():
    falling = post_drift.drift_ppm(TEMPS, 0.6 - 1e-4 * TEMPS)
    rising = post_drift.drift_ppm(TEMPS, 0.593 + 1e-4 * TEMPS)
    reversed_rows = post_drift.drift_ppm(TEMPS[::-1], (0.6 - 1e-4 * TEMPS)[::-1])
    assert falling == pytest.approx(rising, rel=1e-3)
    assert falling == pytest.approx(reversed_rows)


def test_bow_counts_in_full():
    # highest sample at 40 C, both ends at 0.6 V
    vref = 0.6 + 4e-6 * TEMPS * (70 - TEMPS)
    assert post_drift.drift_ppm(TEMPS, vref) == pytest.approx((4e-6 * 40 * 30) / (np.mean(vref) * 70) * 1e6, rel=1e-6)


def test_narrow_temperature_range_fails():
    with pytest.raises(WaveError):
        post_drift.drift_ppm(TEMPS[:5], 0.6 - 1e-4 * TEMPS[:5])


EXTREMES = "1.8 0.61 0 0.09 0 0.12 0"
HEADER = "temp code16 code17 vin vref_max vref_min r1t_max r1t_min r2t_max r2t_min"


def write(path, extremes=None):
    """Drift table of 100 uV/C; extremes maps a temperature to its run's own VIN and node extremes."""
    extremes = extremes or {}
    rows = [HEADER] + [f"{t:g} {0.6 - 1e-4 * t:.6f} {0.6065 - 1e-4 * t:.6f} {extremes.get(t, EXTREMES)}"
                       for t in TEMPS]
    path.write_text("\n".join(rows) + "\n")


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "post_drift.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_script_prints_drift_and_lsb(tmp_path):
    write(tmp_path / "drift.txt")
    result = run_script(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["vref_tc_ppm"]) == pytest.approx(167.6, abs=0.1)
    assert float(figures["lsb_27c_mv"]) == pytest.approx(6.5, abs=0.01)


@pytest.mark.parametrize("extremes", ["1.8 0.61 0 1.97e7 0 0.12 0", "1.8 0.61 0 0.09 0 0.12 -0.3",
                                      "1.8 1.95 0 0.09 0 0.12 0"])
def test_run_beyond_the_supply_fails(tmp_path, extremes):
    write(tmp_path / "drift.txt", {60: extremes})
    result = run_script(tmp_path)
    assert result.returncode != 0 and result.stdout == "" and "supply" in result.stderr


def test_extremes_are_judged_against_their_own_run():
    # 1.6 V is inside a 1.8 V run but beyond a 1.5 V one
    rows = np.loadtxt([f"{t:g} 0.6 0.6065 1.8 0.61 0 1.6 0 0.12 0" for t in TEMPS], ndmin=2)
    post_drift.check_rows(rows)
    rows[3, 3] = 1.5
    with pytest.raises(WaveError, match="r1t"):
        post_drift.check_rows(rows)


def test_old_table_without_extremes_fails(tmp_path):
    rows = ["temp code16 code17"] + [f"{t:g} {0.6 - 1e-4 * t:.6f} {0.6065 - 1e-4 * t:.6f}" for t in TEMPS]
    (tmp_path / "drift.txt").write_text("\n".join(rows) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
