import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import post_vboot as post

STEP = 1e-6
RELEASE = 150e-6


def held(vout_level=1.17, end=RELEASE + 5.05e-3, code=0b10000):
    time = np.arange(0, end, STEP)
    vin = np.clip(time / 100e-6, 0, 1) * 1.8
    vout = np.where(time < 100e-6, vin, vout_level)
    rst_n = np.where(time >= RELEASE, vout, 0.0)
    bits = [(code >> bit) & 1 for bit in range(4, -1, -1)]
    trims = [vout * bit for bit in bits]
    return dict(time=time, vin=vin, vout=vout, done=np.zeros_like(time), vboot=np.zeros_like(time),
                rst_n=rst_n, isupply=np.full_like(time, -25e-6),
                trim4=trims[0], trim3=trims[1], trim2=trims[2], trim1=trims[3], trim0=trims[4])


def late(arrival=RELEASE + 1e-3, done_at=RELEASE + 2e-3, vout_final=1.218, code=0b10011):
    end = done_at + 700e-6
    rec = held(end=end, code=code)
    time = rec["time"]
    rec["vout"] = np.where(time >= done_at, vout_final, rec["vout"])
    rec["done"] = np.where(time >= done_at, rec["vout"], 0.0)
    rec["vboot"] = np.where((time >= arrival) & (time < done_at + 20e-6), 0.6, 0.0)
    bits = [(code >> bit) & 1 for bit in range(4, -1, -1)]
    for bit, name in zip(bits, ["trim4", "trim3", "trim2", "trim1", "trim0"]):
        rec[name] = np.where(time >= done_at, rec["vout"] * bit, rec[name])
    return rec


def write(path, rec):
    names = ["time"] + list(post.VECTORS.values())
    columns = [rec["time"]] + [rec[name] for name in post.VECTORS]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def test_held_known_record():
    result = post.figures(held(), "zero")
    assert result["done_rises"] == 0
    assert result["untrimmed_err_pct"] == pytest.approx(2.5, rel=1e-6)
    assert result["held_code"] == 16
    assert result["vboot_peak_mv"] == pytest.approx(0.0)


def test_held_error_is_a_magnitude():
    assert post.figures(held(vout_level=1.23), "open")["untrimmed_err_pct"] == pytest.approx(2.5, rel=1e-6)


def test_power_up_peak_before_release_is_left_out():
    rec = held()
    # within the supply, which is at 1.71 V from 95 us
    rec["vout"][(rec["time"] > 95e-6) & (rec["time"] < 100e-6)] = 1.7
    assert post.figures(rec, "zero")["untrimmed_err_pct"] == pytest.approx(2.5, rel=1e-6)


def test_vout_still_rising_at_release_counts():
    rec = held()
    time = rec["time"]
    rising = np.clip((time - 130e-6) / 40e-6, 0, 1) * 1.17
    rec["vout"] = rising
    rec["rst_n"] = np.where(time >= RELEASE, 1.2, 0.0)
    assert post.figures(rec, "zero")["untrimmed_err_pct"] == pytest.approx(100 * (1.2 - 1.17 * 0.5) / 1.2, rel=1e-6)


def test_worst_error_after_release_counts_either_way():
    for first, second in ((1.14, 1.26), (1.26, 1.14)):
        rec = held()
        rec["vout"][np.abs(rec["time"] - 1e-3) < 5e-6] = first
        rec["vout"][np.abs(rec["time"] - 3e-3) < 5e-6] = second
        assert post.figures(rec, "zero")["untrimmed_err_pct"] == pytest.approx(5.0, rel=1e-6)


def test_done_rises_are_counted():
    rec = held(end=RELEASE + 2e-3)
    time = rec["time"]
    rec["done"] = np.where((time > 1e-3) & (time < 1.2e-3) | (time > 1.5e-3), rec["vout"], 0.0)
    assert post.figures(rec, "zero")["done_rises"] == 2


def test_done_before_vout_is_up_is_not_counted():
    rec = held()
    rec["vout"][:20] = 1e-3
    rec["done"][:20] = 1e-3
    assert post.figures(rec, "zero")["done_rises"] == 0


def test_held_code_bit_order():
    assert post.figures(held(code=0b00001), "zero")["held_code"] == 1
    assert post.figures(held(code=0b10000), "zero")["held_code"] == 16


def test_short_held_record_fails():
    with pytest.raises(post.WaveError, match="short of 5 ms"):
        post.figures(held(end=RELEASE + 3e-3), "open")


def test_vout_above_supply_fails():
    rec = held()
    rec["vout"][rec["time"] > 1e-3] = 2.35
    with pytest.raises(post.WaveError, match="vout reaches 2.35 V"):
        post.figures(rec, "zero")


def test_buffer_edge_kick_passes():
    rec = held()
    kick = np.flatnonzero(rec["time"] > 1e-3)[0]
    rec["time"] = np.insert(rec["time"], kick, 1e-3 + 1e-9)
    for name in post.VECTORS:
        rec[name] = np.insert(rec[name], kick, rec[name][kick])
    rec["trim4"][kick] = rec["vin"][kick] + 0.3
    assert post.figures(rec, "zero")["held_code"] == 16


def test_missing_release_fails():
    rec = held()
    rec["rst_n"][:] = 0
    with pytest.raises(post.WaveError, match="rst_n never rises"):
        post.figures(rec, "zero")


def test_late_known_record():
    result = post.figures(late(), "late")
    assert result["late_vout_err_pct"] == pytest.approx(1.5, rel=1e-6)
    assert result["late_code"] == 0b10011
    assert result["late_done_ms"] == pytest.approx(1.0, abs=2e-3)


def test_late_without_done_fails():
    rec = late()
    rec["done"][:] = 0
    with pytest.raises(post.WaveError, match="done never rises"):
        post.figures(rec, "late")


def test_vboot_on_time_is_not_late():
    with pytest.raises(post.WaveError, match="arrives 0.000 ms"):
        post.figures(late(arrival=RELEASE), "late")


def test_late_without_vboot_fails():
    rec = late()
    rec["vboot"][:] = 0
    with pytest.raises(post.WaveError, match="never arrives"):
        post.figures(rec, "late")


@pytest.mark.parametrize("value, case", [("0", "zero"), ("1.0", "open"), ("2", "late")])
def test_case_names(value, case):
    assert post.case_from(value) == case


@pytest.mark.parametrize("value", [None, "", "two", "3", "0.5"])
def test_bad_case_fails(value):
    with pytest.raises(post.WaveError):
        post.case_from(value)


def run(folder, boot):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_BOOT", None)
    if boot is not None:
        env["SIGNOFF_BOOT"] = boot
    return subprocess.run([sys.executable, SCRIPTS / "post_vboot.py"], env=env, capture_output=True, text=True)


def test_cli(tmp_path):
    write(tmp_path / "vboot.dat", held())
    out = run(tmp_path, "0.0")
    assert out.returncode == 0
    assert "done_rises = 0" in out.stdout
    assert "held_code = 16" in out.stdout


def test_cli_without_case_fails(tmp_path):
    write(tmp_path / "vboot.dat", held())
    out = run(tmp_path, None)
    assert out.returncode != 0
    assert "SIGNOFF_BOOT" in out.stderr


def test_cli_missing_file_fails(tmp_path):
    out = run(tmp_path, "1")
    assert out.returncode != 0
    assert "missing" in out.stderr


def test_cli_garbled_file_fails(tmp_path):
    (tmp_path / "vboot.dat").write_text(Path(__file__).parent.joinpath("cases", "garbled_wave.txt").read_text())
    out = run(tmp_path, "1")
    assert out.returncode != 0
