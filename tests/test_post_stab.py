import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import post_stab  # noqa: E402
from waves import WaveError  # noqa: E402

FREQUENCY = np.logspace(-1, 9, 201)


def poles(gain, *corners):
    """Loop gain with real poles, sampled like the bench (20 points a decade)."""
    s = 1j * FREQUENCY
    value = gain * np.ones_like(s)
    for corner in corners:
        value = value / (1 + s / corner)
    return value


def bisect(function, low, high):
    for _ in range(200):
        middle = np.sqrt(low * high)
        if function(low) * function(middle) <= 0:
            high = middle
        else:
            low = middle
    return np.sqrt(low * high)


def exact(gain, *corners):
    """Phase margin, unity-gain frequency and gain margin worked out from the poles."""
    def magnitude(f):
        return gain / np.prod([np.sqrt(1 + (f / p) ** 2) for p in corners])

    def phase(f):
        return -np.degrees(sum(np.arctan(f / p) for p in corners))

    unity = bisect(lambda f: magnitude(f) - 1, 1e-1, 1e9)
    flip = bisect(lambda f: phase(f) + 180, 1e-1, 1e9) if len(corners) > 2 else None
    return 180 + phase(unity), unity, (-20 * np.log10(magnitude(flip)) if flip else None)


def shaped(gain_db, phase_deg):
    """Loop gain from gain and phase given at FREQUENCY."""
    return 10 ** (np.asarray(gain_db) / 20) * np.exp(1j * np.radians(phase_deg))


def test_two_poles_known_answer():
    loop = poles(1000, 10, 10e3)
    margin, unity, gain_margin = post_stab.margins(FREQUENCY, loop.real, loop.imag)
    want_margin, want_unity, _ = exact(1000, 10, 10e3)
    # about 51.9 deg at 7.86 kHz
    assert margin == pytest.approx(want_margin, abs=0.5)
    assert unity == pytest.approx(want_unity, rel=0.02)
    assert gain_margin is None


def test_three_poles_gain_margin():
    loop = poles(3000, 5, 20e3, 200e3)
    margin, unity, gain_margin = post_stab.margins(FREQUENCY, loop.real, loop.imag)
    want_margin, want_unity, want_gain_margin = exact(3000, 5, 20e3, 200e3)
    assert margin == pytest.approx(want_margin, abs=0.5)
    assert unity == pytest.approx(want_unity, rel=0.02)
    assert gain_margin == pytest.approx(want_gain_margin, abs=0.3)
    assert gain_margin > 0


def crossing_three_times(first_phase, last_phase):
    """0 dB crossed at 1 kHz (down), 3.16 kHz (up) and 10 kHz (down)."""
    log_frequency = np.log10(FREQUENCY)
    gain_db = np.interp(log_frequency, [-1, 3, 3.5, 4, 9], [60, 0, 10, 0, -100])
    phase = np.interp(log_frequency, [-1, 3, 4, 9], [0, first_phase, last_phase, -270])
    return shaped(gain_db, phase)


def test_worst_crossing_is_kept_when_it_comes_last():
    loop = crossing_three_times(-100, -150)
    margin, unity, _ = post_stab.margins(FREQUENCY, loop.real, loop.imag)
    assert margin == pytest.approx(30, abs=0.5)
    assert unity == pytest.approx(10e3, rel=0.02)


def test_worst_crossing_is_kept_when_it_comes_first():
    loop = crossing_three_times(-150, -100)
    margin, unity, _ = post_stab.margins(FREQUENCY, loop.real, loop.imag)
    assert margin == pytest.approx(30, abs=0.5)
    assert unity == pytest.approx(10e3, rel=0.02)


def test_positive_feedback_fails():
    loop = -poles(1000, 10, 10e3)
    with pytest.raises(WaveError):
        post_stab.margins(FREQUENCY, loop.real, loop.imag)


def test_open_loop_fails():
    loop = poles(0.5, 10, 10e3)
    with pytest.raises(WaveError):
        post_stab.margins(FREQUENCY, loop.real, loop.imag)


def write(path, loop, vout=1.21):
    with open(path, "w") as handle:
        handle.write(" frequency loop_re loop_im vout_dc\n")
        for frequency, value in zip(FREQUENCY, loop):
            handle.write(f" {frequency:.10e} {value.real:.10e} {value.imag:.10e} {vout:.10e}\n")


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "post_stab.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write(tmp_path / "stab.txt", poles(3000, 5, 20e3, 200e3))
    result = run_script(tmp_path)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    want_margin, want_unity, want_gain_margin = exact(3000, 5, 20e3, 200e3)
    assert float(lines["pm_deg"]) == pytest.approx(want_margin, abs=0.5)
    assert float(lines["ugf_khz"]) == pytest.approx(want_unity / 1e3, rel=0.02)
    assert float(lines["gm_db"]) == pytest.approx(want_gain_margin, abs=0.3)


def test_false_operating_point_fails(tmp_path):
    write(tmp_path / "stab.txt", poles(1000, 10, 10e3), vout=1.85)
    result = run_script(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_jump_fails(sign):
    # a garbled ac solve: the phase jumps by 150 deg between two points at 1 kHz
    gain = poles(1e4, 10.0, 1e5)
    gain[FREQUENCY > 1e3] *= np.exp(sign * 1j * np.radians(150))
    with pytest.raises(WaveError, match="steps by 150 deg"):
        post_stab.margins(FREQUENCY, gain.real, gain.imag)
