import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import post_cmpos  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "post_cmpos.py")
SUPPLY = 1.2
PERIOD = 1e-6
STEP = 1e-9


def waveforms(offset, cycles=40, span=8e-3, dips=None, delays=None):
    """Comparator with a known threshold, ramp from -span/2 to +span/2 on inp."""
    time = np.arange(0, cycles * PERIOD, STEP)
    inn = np.full_like(time, 0.6)
    inp = 0.6 - span / 2 + span * time / time[-1]
    clk = np.zeros_like(time)
    latch_p = np.full_like(time, SUPPLY)
    latch_n = np.full_like(time, SUPPLY)
    out = np.zeros_like(time)
    state = 0.0
    for cycle in range(cycles):
        edge = (cycle + 0.5) * PERIOD
        high = (time >= edge) & (time < edge + 0.2 * PERIOD)
        clk[high] = SUPPLY
        before = np.interp(edge - 30e-9, time, inp - inn)
        delay = delays[cycle] if delays is not None else 5e-9
        decided = (time >= edge + delay) & (time < edge + 0.2 * PERIOD)
        if before > offset:
            latch_p[decided] = 0.0
            state = SUPPLY
        else:
            latch_n[decided] = 0.0
            state = 0.0
        out[time >= edge + delay] = state
        if dips is not None:
            kicked = (time >= edge) & (time < edge + 100e-9)
            inp[kicked] -= dips[cycle]
    supply = np.full_like(time, SUPPLY)
    return time, {"inp": inp, "inn": inn, "clk": clk, "latch_p": latch_p,
                  "latch_n": latch_n, "out": out, "supply": supply}


def write(path, time, waves):
    columns = []
    for name in post_cmpos.COLUMNS:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


def test_positive_offset():
    time, waves = waveforms(1.5e-3)
    figures = post_cmpos.measure(time, waves)
    # the ramp moves 0.2 mV a cycle, so the threshold is known to 0.1 mV
    assert figures["offset_mv"] == pytest.approx(1.5, abs=0.12)


def test_negative_offset():
    time, waves = waveforms(-2.2e-3)
    figures = post_cmpos.measure(time, waves)
    assert figures["offset_mv"] == pytest.approx(-2.2, abs=0.12)


def test_worst_kick_in_both_orders():
    dips = np.full(40, 0.3e-3)
    dips[5] = 2.0e-3
    time, waves = waveforms(0.0, dips=dips)
    assert post_cmpos.measure(time, waves)["kick_mv"] == pytest.approx(2.0, abs=0.02)
    dips = np.full(40, 0.3e-3)
    dips[30] = 2.0e-3
    dips[5] = 0.7e-3
    time, waves = waveforms(0.0, dips=dips)
    assert post_cmpos.measure(time, waves)["kick_mv"] == pytest.approx(2.0, abs=0.02)


def test_slowest_decision_in_both_orders():
    delays = np.full(40, 5e-9)
    delays[3] = 40e-9
    delays[35] = 12e-9
    time, waves = waveforms(0.0, delays=delays)
    assert post_cmpos.measure(time, waves)["t_decide_ns"] == pytest.approx(40, abs=1.5)
    delays = np.full(40, 5e-9)
    delays[3] = 12e-9
    delays[35] = 40e-9
    time, waves = waveforms(0.0, delays=delays)
    assert post_cmpos.measure(time, waves)["t_decide_ns"] == pytest.approx(40, abs=1.5)


def test_no_decision_change_fails():
    time, waves = waveforms(10e-3)
    with pytest.raises(ValueError):
        post_cmpos.measure(time, waves)


def test_file_round_trip(tmp_path):
    time, waves = waveforms(0.8e-3)
    write(tmp_path / "cmpos.txt", time, waves)
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["offset_mv"]) == pytest.approx(0.8, abs=0.12)


def test_repeated_time_is_accepted_and_reversed_time_fails(tmp_path):
    time, waves = waveforms(0.8e-3)
    time = np.insert(time, 100, time[100])
    waves = {name: np.insert(wave, 100, wave[100]) for name, wave in waves.items()}
    write(tmp_path / "cmpos.txt", time, waves)
    loaded, _ = post_cmpos.load(tmp_path / "cmpos.txt")
    assert np.all(np.diff(loaded) > 0)
    time[200], time[201] = time[201], time[200]
    write(tmp_path / "cmpos.txt", time, waves)
    with pytest.raises(ValueError):
        post_cmpos.load(tmp_path / "cmpos.txt")
