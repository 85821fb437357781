import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import post_short  # noqa: E402
from waves import WaveError  # noqa: E402

START, END, STOP = 100e-6, 300e-6, 600e-6


def record(current=0.4e-3, overshoot=0.15, settled=1.19, step=0.2e-6, vin=1.8, dense=False):
    """Short from 100 us to 300 us; vout returns with one overshoot that decays over 20 us."""
    time = np.arange(0, STOP, step)
    if dense:
        # many small steps over the first 20 us of the short, as a solver takes at an edge
        time = np.union1d(time, np.arange(START, START + 20e-6, step / 20))
    shorted = (time >= START) & (time < END)
    after = np.clip(time - END, 0, None)
    vout = np.where(shorted, 0.002, settled + np.where(time >= END, overshoot * np.exp(-after / 20e-6) * (after > 0), 0))
    gate = np.where(shorted, vin, 0.0)
    supply = np.where(shorted, current, 20e-6)
    return {"time": time, "v(vin)": np.full_like(time, vin), "v(vout)": vout, "v(fb)": vout / 2,
            "v(shortgate)": gate, "i(vsupply)": -supply}


def test_known_record():
    result = post_short.figures(record())
    assert result["short_current_ma"] == pytest.approx(0.4, rel=1e-3)
    assert result["overshoot_mv"] == pytest.approx(150, abs=2)
    assert result["vout_settled_v"] == pytest.approx(1.19, abs=1e-3)


def test_current_is_averaged_over_time_not_points():
    # 2 mA over the densely sampled first 20 us of the short, 0.2 mA after: 0.38 mA over 200 us
    rec = record(dense=True)
    rec["i(vsupply)"] = -np.where((rec["time"] >= START) & (rec["time"] < START + 20e-6), 2e-3,
                                  np.where((rec["time"] >= START) & (rec["time"] < END), 0.2e-3, 20e-6))
    assert post_short.figures(rec)["short_current_ma"] == pytest.approx(0.38, rel=0.01)


def test_current_scales():
    assert post_short.figures(record(current=0.8e-3))["short_current_ma"] == pytest.approx(0.8, rel=1e-3)


def test_peak_is_the_highest():
    rec = record()
    rec["i(vsupply)"][np.argmin(abs(rec["time"] - 150e-6))] = -9e-3
    assert post_short.figures(rec)["short_peak_ma"] == pytest.approx(9, rel=1e-6)


def test_undershoot_on_release_is_no_overshoot():
    assert post_short.figures(record(overshoot=-0.1))["overshoot_mv"] == pytest.approx(0, abs=0.01)


def test_overshoot_before_the_short_does_not_count():
    rec = record(overshoot=0.05)
    rec["v(vout)"][np.argmin(abs(rec["time"] - 50e-6))] = 1.5
    assert post_short.figures(rec)["overshoot_mv"] == pytest.approx(50, abs=1)


def test_vout_that_is_not_pulled_down_fails():
    rec = record()
    rec["v(vout)"] = np.where(rec["v(shortgate)"] > 0, 0.6, rec["v(vout)"])
    with pytest.raises(WaveError, match="no short"):
        post_short.figures(rec)


def test_switch_that_never_opens_fails():
    rec = record()
    rec["v(shortgate)"] = np.where(rec["time"] >= START, 1.8, 0.0)
    with pytest.raises(WaveError, match="exactly once"):
        post_short.figures(rec)


def test_vout_that_does_not_recover_fails():
    with pytest.raises(WaveError, match="settles"):
        post_short.figures(record(settled=0.6))


def test_vout_still_moving_fails():
    rec = record()
    rec["v(vout)"] = rec["v(vout)"] + np.where(rec["time"] > 500e-6, (rec["time"] - 500e-6) * 100, 0)
    with pytest.raises(WaveError, match="still moves"):
        post_short.figures(rec)


@pytest.mark.parametrize("node", ["v(vout)", "v(fb)"])
def test_false_point_beyond_the_supply_fails(node):
    rec = record()
    rec[node] = np.where(rec["time"] > 200e-6, rec[node] + 7576.0, rec[node])
    with pytest.raises(WaveError, match="outside the supply"):
        post_short.figures(rec)


def write(path, rec):
    names = ["time"] + post_short.VECTORS
    np.savetxt(path, np.column_stack([rec[name] for name in names]), header=" ".join(names), comments="")


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "post_short.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write(tmp_path / "short.txt", record())
    result = run_script(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["short_current_ma"]) == pytest.approx(0.4, rel=1e-3)
    assert float(figures["overshoot_mv"]) == pytest.approx(150, abs=2)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_garbled_file_fails(tmp_path):
    with open(os.path.join(HERE, "cases", "garbled_wave.txt")) as source:
        (tmp_path / "short.txt").write_text(source.read())
    result = run_script(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
