import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import post_loadreg  # noqa: E402
from waves import WaveError  # noqa: E402

sys.path.insert(0, HERE)
from load_records import run_post, write  # noqa: E402


def bench(light, heavy, levels=(20e-6, 100e-6), drift=0.0):
    """20 uA until 200 us, then 100 uA after a 1 us edge, with a dip and recovery."""
    time = np.round(np.arange(0, 400e-6 + 0.1e-6, 0.2e-6), 12)
    load = np.interp(time, [0, 200e-6, 201e-6, 400e-6], [levels[0], levels[0], levels[1], levels[1]])
    vout = np.where(time <= 200e-6, light, heavy)
    after = time > 200e-6
    vout[after] -= 0.05 * np.exp(-(time[after] - 200e-6) / 20e-6)
    vout = vout + drift * time
    return time, vout, load


def test_known_answer_falling():
    assert post_loadreg.load_regulation(*bench(1.2, 1.195)) == pytest.approx(5.0, abs=0.01)


def test_known_answer_rising_gives_the_magnitude():
    assert post_loadreg.load_regulation(*bench(1.2, 1.2072)) == pytest.approx(7.2, abs=0.01)


def test_unsettled_output_fails():
    with pytest.raises(WaveError):
        post_loadreg.load_regulation(*bench(1.2, 1.195, drift=100.0))


def test_other_loads_fail():
    with pytest.raises(WaveError):
        post_loadreg.load_regulation(*bench(1.2, 1.195, levels=(10e-6, 100e-6)))


def run_script(folder):
    return run_post("post_loadreg.py", folder)


def test_script_prints_figure(tmp_path):
    write(tmp_path / "loadreg.txt", *bench(1.2, 1.1975))
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert result.stdout.startswith("dvout_mv = 2.5")


def test_vout_out_of_regulation_fails():
    # a false operating point leaves vout near vin with almost no load regulation
    with pytest.raises(WaveError, match="out of regulation"):
        post_loadreg.load_regulation(*bench(1.497, 1.490))


def test_untrimmed_level_is_regulation():
    # the reset code can leave vout 8 % high at a crossing, still regulating
    assert post_loadreg.load_regulation(*bench(1.30, 1.295)) == pytest.approx(5.0, abs=0.01)
