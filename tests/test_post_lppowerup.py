import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import post_lppowerup  # noqa: E402
from lp_records import grid, printed, run, write  # noqa: E402
from waves import WaveError  # noqa: E402


def bench(flip=0.45, asleep_again=None, end_supply=1.8):
    """VIN ramps to end_supply in 100 us, vout follows 0.3 V below it up to 1.2 V, and enable goes to VIN
    once vout passes flip, or falls again once it passes asleep_again."""
    time = grid(150e-6)
    vin = np.minimum(time / 100e-6, 1.0) * end_supply
    vout = np.clip(vin - 0.3, 0, 1.2)
    awake = vout > flip
    if asleep_again is not None:
        awake &= vout < asleep_again
    return vout, vin, np.where(awake, vin, 0.0)


def test_known_answer():
    result = post_lppowerup.figures(*bench(flip=0.45))
    assert result["lp_powerup_asleep_v"] == pytest.approx(0.45, abs=0.01)
    assert result["lp_powerup_vout_v"] == pytest.approx(1.2, abs=1e-6)


def test_a_later_sleep_counts():
    result = post_lppowerup.figures(*bench(flip=0.3, asleep_again=0.9))
    assert result["lp_powerup_asleep_v"] == pytest.approx(1.2, abs=1e-6)


def test_unfinished_ramp_fails():
    with pytest.raises(WaveError, match="ramp"):
        post_lppowerup.figures(*bench(end_supply=1.2))


def test_vout_above_vin_fails():
    vout, vin, enable = bench()
    vout[-10:] = vin[-10:] + 0.2
    with pytest.raises(WaveError, match="false operating point"):
        post_lppowerup.figures(vout, vin, enable)


def test_script_prints_figures(tmp_path):
    vout, vin, enable = bench(flip=0.45)
    write(tmp_path / "lppowerup.txt", grid(150e-6), {"v(vout)": vout, "v(vin)": vin, "v(xdut.xea.enable)": enable})
    result = run("post_lppowerup.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result)["lp_powerup_asleep_v"] == pytest.approx(0.45, abs=0.01)


@pytest.mark.parametrize("state", ["missing", "empty", "garbled"])
def test_bad_record_fails(tmp_path, state):
    if state == "empty":
        (tmp_path / "lppowerup.txt").write_text("")
    elif state == "garbled":
        shutil.copy(os.path.join(HERE, "cases", "garbled_wave.txt"), tmp_path / "lppowerup.txt")
    result = run("post_lppowerup.py", tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
