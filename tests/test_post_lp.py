import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import post_lp  # noqa: E402
from waves import WaveError  # noqa: E402

# the bench's timing: 16-cycle period, windows of 2 cycles, first window on edge 39
TC = 30.518e-6
PERIOD = 16 * TC
WS0 = 39 * TC
ENTRY1 = 1.15e-3
EXIT1 = WS0 + 13 * PERIOD + 250e-6
ENTRY2 = EXIT1 + 250e-6
EXIT2 = ENTRY2 + 650e-6
END = EXIT2 + 150e-6
STEP = 1e-6

# (time, load after it); steps 1 to 5 and 7 are the 1 uA and 10 uA edges
EDGES = [
    (WS0 + 3 * PERIOD + 10e-6, 1e-6),
    (WS0 + 4 * PERIOD + 250e-6, 10e-6),
    (WS0 + 5 * PERIOD + 400e-6, 1e-6),
    (WS0 + 7 * PERIOD - 5e-6, 10e-6),
    (WS0 + 7 * PERIOD + 350e-6, 1e-6),
    (WS0 + 9 * PERIOD + 20e-6, 10e-6),
    (WS0 + 10 * PERIOD + 300e-6, 1e-6),
    (WS0 + 12 * PERIOD + 58e-6, 10e-6),
    (WS0 + 13 * PERIOD + 10e-6, 20e-6),
]


def dip(time, start, height, width=20e-6, ramp=5e-6):
    """Trapezoid of the given height (negative for a dip) from start, flat between its ramps."""
    shape = np.minimum(time - start, start + width - time) / ramp
    return height * np.clip(shape, 0, 1)


def bench(step_heights=(0.1, 0.08, 0.12, 0.09, 0.05, 0.11, 0.07), entry_bump=0.03, exit_dip=-0.02,
          steady_bump=0.02, edges=EDGES, done_at=1.07e-3, entry1=ENTRY1, exit2=EXIT2, sleeping=True, unsettled=False):
    """A made-up record of the bench whose figures are known."""
    time = np.round(np.arange(0, END, STEP), 9)
    load = np.zeros_like(time)
    for moment, level in edges:
        load[time >= moment] = level

    modes = [(entry1, EXIT1, WS0), (ENTRY2, exit2, ENTRY2 + 2 * TC)]
    lp_en = np.zeros_like(time)
    awake = np.ones_like(time, dtype=bool)
    for start, end, first in modes:
        inside = (time >= start) & (time < end)
        lp_en[inside] = 1.2
        phase = np.mod(time - first, PERIOD)
        in_window = (time >= first) & (phase < 2 * TC)
        later = inside & (time >= first + 2 * TC)
        awake[later] = in_window[later]

    vout = np.full_like(time, 1.2)
    step_edges = [moment for moment, level in edges if level in (1e-6, 10e-6)][1:]
    for moment, height in zip(step_edges, step_heights):
        vout += dip(time, moment, -height)
    vout += dip(time, ENTRY2 + 100e-6, entry_bump) + dip(time, EXIT2 + 20e-6, exit_dip)
    vout += dip(time, WS0 + 5 * PERIOD + 200e-6, steady_bump, width=40e-6)
    if unsettled:
        before = (time > EXIT1) & (time < ENTRY2)
        vout[before] += (time[before] - ENTRY2) * 200.0

    sleep = np.where(awake | (lp_en < 0.6), 0.0, vout) if sleeping else np.zeros_like(time)
    done = np.where(time >= done_at, vout, 0.0)
    in_mode = lp_en > 0.6
    supply = -(load + np.where(in_mode, np.where(awake, 1.0e-6, 0.7e-6), 1.1e-6))
    vboot = np.where(time < 1.12e-3, 0.6, 0.0)
    return {"time": time, "vout": vout, "vboot": vboot, "done": done, "lp_en": lp_en, "sleep": sleep, "supply": supply,
            "load": load}


def test_known_answer():
    result = post_lp.figures(bench())
    assert result["lp_step_mv"] == pytest.approx(120, abs=0.5)
    assert result["lp_step_up_mv"] == pytest.approx(120, abs=0.5)
    assert result["lp_step_down_mv"] == pytest.approx(110, abs=0.5)
    assert result["step1_mv"] == pytest.approx(100, abs=0.5)
    assert result["vout_lp_pct"] == pytest.approx(2 / 1.2, abs=0.01)
    assert result["vout_lp_max_v"] == pytest.approx(1.22, abs=1e-4)
    assert result["lp_entry_mv"] == pytest.approx(30, abs=0.5)
    assert result["lp_entry_held_mv"] == pytest.approx(30, abs=0.5)
    assert result["lp_entry_out_mv"] == pytest.approx(20, abs=0.5)
    assert result["lp_period_us"] == pytest.approx(PERIOD * 1e6, abs=1.5)
    assert result["lp_window_us"] == pytest.approx(2 * TC * 1e6, abs=1.5)


def test_quiescent_current_is_the_mean_over_whole_periods():
    # 1.0 uA in each window of 2 cycles and 0.7 uA between, over 16 cycles
    result = post_lp.figures(bench())
    assert result["iq_lp_ua"] == pytest.approx(0.7 + 0.3 * 2 / 16, abs=0.003)


def test_phases_of_the_steps():
    result = post_lp.figures(bench())
    assert result["step1_phase_us"] == pytest.approx(250, abs=1.5)
    assert result["step3_phase_us"] == pytest.approx(PERIOD * 1e6 - 5, abs=1.5)
    assert result["step5_phase_us"] == pytest.approx(20, abs=1.5)
    assert result["step7_phase_us"] == pytest.approx(58, abs=1.5)


def test_worst_step_in_either_order():
    down_worse = post_lp.figures(bench(step_heights=(0.05, 0.15, 0.06, 0.07, 0.08, 0.09, 0.1)))
    assert down_worse["lp_step_mv"] == pytest.approx(150, abs=0.5)
    assert down_worse["lp_step_up_mv"] == pytest.approx(100, abs=0.5)
    up_worse = post_lp.figures(bench(step_heights=(0.05, 0.06, 0.07, 0.08, 0.09, 0.1, 0.16)))
    assert up_worse["lp_step_mv"] == pytest.approx(160, abs=0.5)
    assert up_worse["lp_step_down_mv"] == pytest.approx(100, abs=0.5)


def test_a_rise_counts_like_a_dip():
    result = post_lp.figures(bench(step_heights=(-0.14, 0.05, 0.05, 0.05, 0.05, 0.05, 0.05)))
    assert result["lp_step_mv"] == pytest.approx(140, abs=0.5)


def test_entry_or_exit_worse():
    exit_worse = post_lp.figures(bench(entry_bump=0.01, exit_dip=-0.04))
    assert exit_worse["lp_entry_mv"] == pytest.approx(40, abs=0.5)
    entry_worse = post_lp.figures(bench(entry_bump=-0.045, exit_dip=0.01))
    assert entry_worse["lp_entry_mv"] == pytest.approx(45, abs=0.5)


def test_steady_level_below_target():
    result = post_lp.figures(bench(steady_bump=-0.03))
    assert result["vout_lp_pct"] == pytest.approx(2.5, abs=0.01)
    assert result["vout_lp_min_v"] == pytest.approx(1.17, abs=1e-4)


def test_steps_that_miss_a_phase_fail():
    # the in-window step moved 100 us later, into the gap
    edges = list(EDGES)
    edges[5] = (edges[5][0] + 100e-6, edges[5][1])
    with pytest.raises(WaveError, match="in_window"):
        post_lp.figures(bench(edges=edges))


def test_mode_before_done_fails():
    with pytest.raises(WaveError, match="before done"):
        post_lp.figures(bench(done_at=1.2e-3))


def test_bandgap_removed_before_done_fails():
    with pytest.raises(WaveError, match="vboot"):
        post_lp.figures(bench(done_at=1.13e-3))


def test_no_windows_fail():
    with pytest.raises(WaveError, match="windows"):
        post_lp.figures(bench(sleeping=False))


def test_exit_before_a_whole_window_fails():
    with pytest.raises(WaveError, match="no whole window"):
        post_lp.figures(bench(exit2=ENTRY2 + 300e-6))


def test_unsettled_level_before_entry_fails():
    with pytest.raises(WaveError, match="before the entry"):
        post_lp.figures(bench(unsettled=True))


def test_other_load_sequence_fails():
    edges = list(EDGES)
    edges[1] = (edges[1][0], 5e-6)
    with pytest.raises(WaveError, match="plateaus"):
        post_lp.figures(bench(edges=edges))


def write(path, record):
    names = ["v(vout)", "v(vb)", "v(done)", "v(lp_en)", "v(xdut.ea_sleep)", "i(vsupply)", "i(vsense)"]
    keys = ["vout", "vboot", "done", "lp_en", "sleep", "supply", "load"]
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for row in zip(record["time"], *(record[key] for key in keys)):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "post_lp.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write(tmp_path / "lp.txt", bench())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["lp_step_mv"]) == pytest.approx(120, abs=0.5)
    assert float(lines["iq_lp_ua"]) == pytest.approx(0.7375, abs=0.003)
    assert float(lines["lp_entry_mv"]) == pytest.approx(30, abs=0.5)


@pytest.mark.parametrize("state", ["missing", "empty", "garbled"])
def test_bad_record_fails(tmp_path, state):
    if state == "empty":
        (tmp_path / "lp.txt").write_text("")
    elif state == "garbled":
        shutil.copy(os.path.join(HERE, "cases", "garbled_wave.txt"), tmp_path / "lp.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
