import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import post_calibration as post

STEP = 1e-6


def record(vout_final=1.212, done_at=1.1e-3, settle_at=0.4e-3, peak=1.38, code=0b10110,
           removal_delay=20e-6, current=1.5e-6, end_after_done=150e-6):
    time = np.arange(0, done_at + end_after_done, STEP)
    vin = np.clip(time / 100e-6, 0, 1) * 1.8
    vout = np.where(time < settle_at, np.minimum(time / 100e-6, 1) * peak, vout_final)
    done = np.where(time >= done_at, vout, 0.0)
    vboot = np.where(time >= done_at + removal_delay, 0.0, 0.6)
    isupply = np.full_like(time, -current)
    bits = [(code >> bit) & 1 for bit in range(4, -1, -1)]
    trims = [np.minimum(vin, 1.2) * bit for bit in bits]
    return dict(time=time, vin=vin, vout=vout, done=done, vboot=vboot, isupply=isupply,
                trim4=trims[0], trim3=trims[1], trim2=trims[2], trim1=trims[3], trim0=trims[4])


def write(path, rec):
    names = ["time"] + list(post.VECTORS.values())
    columns = [rec["time"]] + [rec[name] for name in post.VECTORS]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def test_known_record():
    result = post.figures(record())
    assert result["t_done_ms"] == pytest.approx(1.0, abs=2e-3)
    assert result["vout_err_pct"] == pytest.approx(1.0, rel=1e-6)
    assert result["code"] == 0b10110
    assert result["vout_peak_v"] == pytest.approx(1.38)
    assert result["isupply_ua"] == pytest.approx(1.5)


def test_error_is_a_magnitude():
    assert post.figures(record(vout_final=1.188))["vout_err_pct"] == pytest.approx(1.0, rel=1e-6)


def test_done_waits_for_vout_in_band():
    # vout reaches the band only 0.3 ms after done
    rec = record(done_at=0.6e-3, settle_at=0.9e-3, end_after_done=0.5e-3)
    assert post.figures(rec)["t_done_ms"] == pytest.approx(0.8, abs=2e-3)


def test_code_bit_order():
    assert post.figures(record(code=0b00001))["code"] == 1
    assert post.figures(record(code=0b10000))["code"] == 16


def test_done_that_never_rises_fails():
    rec = record()
    rec["done"][:] = 0
    with pytest.raises(post.WaveError):
        post.figures(rec)


def test_vout_ending_out_of_band_gives_no_done_time():
    result = post.figures(record(vout_final=1.3))
    assert "t_done_ms" not in result
    assert result["vout_err_pct"] == pytest.approx(100 * 0.1 / 1.2, rel=1e-3)


def test_vout_ending_low_out_of_band_gives_no_done_time():
    result = post.figures(record(vout_final=1.14))
    assert "t_done_ms" not in result
    assert result["vout_err_pct"] == pytest.approx(5.0, rel=1e-3)


def test_cli(tmp_path):
    write(tmp_path / "calibration.dat", record())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    out = subprocess.run([sys.executable, SCRIPTS / "post_calibration.py", "--quiescent"],
                         env=env, capture_output=True, text=True, check=True).stdout
    assert "iq_ua = 1.5" in out
    assert "code = 22" in out


def test_done_is_not_read_before_vout_is_up():
    rec = record()
    rec["done"][rec["time"] < 20e-6] = 1e-12
    assert post.figures(rec)["t_done_ms"] == pytest.approx(1.0, abs=2e-3)


def test_vout_still_moving_fails():
    rec = record()
    late = rec["time"] > 1.15e-3
    rec["vout"][late] += (rec["time"][late] - 1.15e-3) * 20.0
    with pytest.raises(post.WaveError, match="still moves"):
        post.figures(rec)


def test_sparse_record_fails():
    rec = record()
    keep = (rec["time"] < 1.16e-3) | (rec["time"] >= rec["time"][-2])
    with pytest.raises(post.WaveError, match="too few points"):
        post.figures({name: values[keep] for name, values in rec.items()})


def test_vout_below_ground_fails():
    rec = record()
    rec["vout"][rec["time"] < 30e-6] = -0.74
    with pytest.raises(post.WaveError, match="vout goes to -0.740"):
        post.figures(rec)


def test_done_below_ground_fails():
    rec = record()
    rec["done"][rec["time"] < 30e-6] = -0.37
    with pytest.raises(post.WaveError, match="done goes to -0.370"):
        post.figures(rec)


def test_small_dip_below_ground_passes():
    rec = record()
    rec["vout"][rec["time"] < 30e-6] = -0.05
    assert post.figures(rec)["code"] == 0b10110


def slow_ramp(done_at, ramp=5e-3):
    rec = record(done_at=done_at, end_after_done=max(150e-6, ramp + 150e-6 - done_at))
    rec["vin"] = np.clip(rec["time"] / ramp, 0, 1) * 1.8
    for name in ("vout", "done", *post.TRIMS):
        rec[name] = np.minimum(rec[name], rec["vin"])
    return rec


def test_done_after_a_slow_ramp_counts_from_its_end():
    # the ramp ends where vin reaches 99.9% of its final value, 5 us early here
    assert post.figures(slow_ramp(5.4e-3))["t_done_ms"] == pytest.approx(0.405, abs=1e-3)


def test_done_before_the_ramp_ends_gives_no_done_time():
    result = post.figures(slow_ramp(4.6e-3))
    assert "t_done_ms" not in result
    assert result["vout_err_pct"] == pytest.approx(1.0, rel=1e-6)
    assert result["code"] == 0b10110


def test_vout_above_the_supply_fails():
    # vout 0.2 V above a VIN that is still ramping
    rec = record()
    early = rec["time"] < 20e-6
    rec["vout"][early] = rec["vin"][early] + 0.2
    with pytest.raises(post.WaveError, match="vout .*outside the supply"):
        post.figures(rec)


@pytest.mark.parametrize("name", ["done", "trim0", "trim4"])
def test_logic_output_on_a_false_point_fails(name):
    rec = record()
    rec[name][rec["time"] > 500e-6] = 1.97e7
    with pytest.raises(post.WaveError, match=f"{name} .*outside the supply"):
        post.figures(rec)


def test_trim_below_ground_fails():
    rec = record()
    rec["trim2"][rec["time"] < 10e-6] = -0.3
    with pytest.raises(post.WaveError, match="trim2 .*below ground"):
        post.figures(rec)


def test_cli_refuses_a_false_point(tmp_path):
    rec = record()
    rec["vout"][rec["time"] > 300e-6] += 1.97e7
    write(tmp_path / "calibration.dat", rec)
    result = subprocess.run([sys.executable, str(SCRIPTS / "post_calibration.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == "" and "outside the supply" in result.stderr
