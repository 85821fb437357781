import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import post_startup  # noqa: E402
from waves import WaveError  # noqa: E402

NAMES = list(post_startup.DESIGN)
FINALS = {"v(vref)": 0.6, "r1t": 0.07, "r2t": 0.07}


def run(ramp_end, taus, finals=FINALS, length=400e-6, step=0.1e-6, rising=True):
    """Each signal starts to settle at the ramp's end with its own time constant."""
    time = np.arange(0, ramp_end + length, step)
    table = {"time": time, "v(vin)": 1.8 * np.clip(time / ramp_end, 0, 1)}
    for name in NAMES:
        shape = np.exp(-np.clip(time - ramp_end, 0, None) / taus[name])
        table[name] = finals[name] * (1 - shape if rising else 1 + shape)
    return table


def taus(vref=10e-6, r1=5e-6, r2=5e-6):
    return {"v(vref)": vref, "r1t": r1, "r2t": r2}


def test_exponential_known_answer():
    # within 1 % after tau * ln(100)
    settle = post_startup.run_settle_time(run(10e-6, taus(vref=10e-6)), 10e-6)
    assert settle == pytest.approx(10e-6 * np.log(100), abs=0.2e-6)


def test_settling_from_above():
    table = run(1e-3, taus(vref=10e-6), rising=False)
    table["v(vin)"] = np.full_like(table["time"], 1.8)
    settle = post_startup.run_settle_time(table, 1e-3)
    assert settle == pytest.approx(10e-6 * np.log(100), abs=0.2e-6)


@pytest.mark.parametrize("slow_one", NAMES)
def test_worst_signal_is_taken(slow_one):
    constants = {name: 5e-6 for name in NAMES}
    constants[slow_one] = 20e-6
    settle = post_startup.run_settle_time(run(10e-6, constants), 10e-6)
    assert settle == pytest.approx(20e-6 * np.log(100), abs=0.2e-6)


def test_time_counts_from_the_ramp_end():
    early = post_startup.run_settle_time(run(10e-6, taus()), 10e-6)
    late = post_startup.run_settle_time(run(1e-3, taus()), 1e-3)
    assert early == pytest.approx(late, abs=0.2e-6)


def test_multiplier_that_never_started_fails():
    finals = dict(FINALS, **{"r2t": 0.001})
    with pytest.raises(WaveError):
        post_startup.run_settle_time(run(10e-6, taus(), finals=finals), 10e-6)


def write(path, table):
    with open(path, "w") as handle:
        handle.write("time v(vin) " + " ".join(NAMES) + "\n")
        for index, t in enumerate(table["time"]):
            handle.write(f"{t:.9e} {table['v(vin)'][index]:.9e} " + " ".join(f"{table[name][index]:.9e}" for name in NAMES) + "\n")


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "post_startup.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


@pytest.mark.parametrize("slow_file", ["startup_slow.txt", "startup_fast.txt"])
def test_script_takes_the_worse_run(tmp_path, slow_file):
    for name, ramp_end in post_startup.RUNS.items():
        tau = 20e-6 if name == slow_file else 5e-6
        write(tmp_path / name, run(ramp_end, taus(vref=tau), step=0.5e-6))
    result = run_script(tmp_path)
    assert result.returncode == 0
    value = float(result.stdout.split("=")[1])
    assert value == pytest.approx(20 * np.log(100), abs=1.0)


def test_missing_run_fails(tmp_path):
    write(tmp_path / "startup_slow.txt", run(1e-3, taus(), step=0.5e-6))
    result = run_script(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_garbled_file_fails(tmp_path):
    for name in post_startup.RUNS:
        with open(os.path.join(HERE, "cases", "garbled_wave.txt")) as source:
            (tmp_path / name).write_text(source.read())
    result = run_script(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_false_point_above_the_supply_fails():
    # a multiplier's resistor top on a false point of 1.97e7 V
    table = run(10e-6, taus())
    table["r1t"] = table["r1t"] + np.where(table["time"] > 50e-6, 1.97e7, 0)
    with pytest.raises(WaveError, match="r1t"):
        post_startup.run_settle_time(table, 10e-6)


def test_node_just_above_the_ramping_supply_fails():
    # 0.2 V above VIN during the ramp, although far below its final value
    table = run(10e-6, taus())
    table["v(vref)"] = np.where(table["time"] < 5e-6, table["v(vin)"] + 0.2, table["v(vref)"])
    with pytest.raises(WaveError, match="vref"):
        post_startup.run_settle_time(table, 10e-6)


def test_node_below_ground_fails():
    table = run(10e-6, taus())
    table["r2t"] = np.where(table["time"] < 2e-6, -0.3, table["r2t"])
    with pytest.raises(WaveError, match="r2t"):
        post_startup.run_settle_time(table, 10e-6)


def test_small_excursions_pass():
    table = run(10e-6, taus())
    table["r2t"] = np.where(table["time"] < 2e-6, -0.05, table["r2t"])
    table["v(vref)"] = np.where(table["time"] < 1e-6, table["v(vin)"] + 0.05, table["v(vref)"])
    assert post_startup.run_settle_time(table, 10e-6) > 0


def test_script_refuses_a_false_point(tmp_path):
    for name, ramp_end in post_startup.RUNS.items():
        table = run(ramp_end, taus(), step=0.5e-6)
        if name == "startup_slow.txt":
            table["r1t"] = table["r1t"] + 1.97e7
        write(tmp_path / name, table)
    result = run_script(tmp_path)
    assert result.returncode != 0 and result.stdout == "" and "r1t" in result.stderr


def kicked(width, depth=-0.3, step=0.5e-9):
    time = np.arange(0, 2e-6, step)
    node = np.full_like(time, 1.2)
    node[(time >= 1e-6) & (time < 1e-6 + width)] = depth
    return time, node


def test_longest_run_known_answer():
    time = np.arange(10) * 1e-9
    outside = np.array([0, 1, 1, 1, 0, 1, 1, 0, 0, 1], dtype=bool)
    assert post_startup.longest_run(time, outside) == pytest.approx(2e-9)


def test_edge_kick_shorter_than_the_hold_passes():
    time, node = kicked(2e-9)
    post_startup.check_supply_range(np.full_like(time, 1.8), {"trim2": node}, time=time, hold=20e-9)


def test_excursion_longer_than_the_hold_fails():
    time, node = kicked(1e-6 - 1e-9)
    with pytest.raises(WaveError, match="below ground"):
        post_startup.check_supply_range(np.full_like(time, 1.8), {"trim2": node}, time=time, hold=20e-9)


def test_excursion_above_longer_than_the_hold_fails():
    time, node = kicked(100e-9, depth=2.5)
    with pytest.raises(WaveError, match="reaches 2.5"):
        post_startup.check_supply_range(np.full_like(time, 1.8), {"trim2": node}, time=time, hold=20e-9)


def test_without_time_every_sample_counts():
    time, node = kicked(2e-9)
    with pytest.raises(WaveError):
        post_startup.check_supply_range(np.full_like(time, 1.8), {"trim2": node})
