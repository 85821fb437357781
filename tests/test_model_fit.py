import math
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import model_fit as fit  # noqa: E402
from waves import WaveError  # noqa: E402

STEP = 0.1e-6
BETA = 0.4998
ROUT = 25.0
TAU = 8e-6
TAU_KICK = 2e-6
KICK = 3e-3
IQ_SEARCH = 6.5e-6
IQ_DONE = 2.4e-6


def vout_at(code, done):
    """An ideal ladder: 13.5 mV a code at vout, a half code with done high."""
    return 1.0 + 0.0135 * (code + 0.5 * done)


def record(holds=None, tau=TAU, wrong_code_at=None, moving_at=None):
    """Closed-loop run through the schedule with first-order settling and a known kick."""
    holds = holds or fit.schedule()
    time = np.arange(0, holds[-1]["stop"] + STEP / 2, STEP)
    vout = np.zeros_like(time)
    trims = [np.zeros_like(time) for _ in range(5)]
    done = np.zeros_like(time)
    isupply = np.zeros_like(time)
    level = vout_at(fit.RESET_CODE, 0)
    for hold in holds:
        inside = (time >= hold["start"]) & (time < hold["stop"] + STEP / 2)
        target = vout_at(hold["code"], hold["done"]) - ROUT * hold["extra"]
        vout[inside] = target + (level - target) * np.exp(-(time[inside] - hold["start"]) / tau)
        level = target
        code = hold["code"] if hold is not wrong_code_at else hold["code"] ^ 1
        for index in range(5):
            trims[index][inside] = vout[inside] * (code >> (4 - index) & 1)
        done[inside] = vout[inside] * hold["done"]
        iq = IQ_DONE if hold["done"] else IQ_SEARCH
        isupply[inside] = vout[inside] / fit.RLOAD + hold["extra"] + iq
    if moving_at is not None:
        ramp = (time > moving_at["stop"] - 25e-6) & (time <= moving_at["stop"])
        vout[ramp] += 1e-3 * (time[ramp] - (moving_at["stop"] - 25e-6)) / 25e-6
    fb = BETA * vout
    edge = fit.clock_edge(holds)
    after = time >= edge
    fb[after] -= KICK * np.exp(-(time[after] - time[after][0]) / TAU_KICK)
    clock = np.where((time >= edge) & (time < edge + fit.CLOCK_HIGH), vout, 0.0)
    return {"time": time, "vout": vout, "fb": fb, "isupply": isupply, "done": done,
            "clock": clock, "trim": trims}


@pytest.fixture(scope="module")
def fitted():
    return fit.fit(record())


def test_tables_and_beta(fitted):
    codes = range(fit.CODES)
    # a 60 us hold leaves about 10 uV of a one-code step at 8 us
    assert fitted["fb_search"] == pytest.approx([BETA * vout_at(code, 0) for code in codes], abs=2e-5)
    assert fitted["fb_done"] == pytest.approx([BETA * vout_at(code, 1) for code in codes], abs=2e-5)
    assert fitted["beta"] == pytest.approx(BETA, rel=1e-5)


def test_load_point_and_currents(fitted):
    assert fitted["rout"] == pytest.approx(ROUT, rel=0.01)
    assert fitted["iq_search"] == pytest.approx(IQ_SEARCH, rel=0.01)
    assert fitted["iq_done"] == pytest.approx(IQ_DONE, rel=0.01)
    mean_load = np.mean([vout_at(code, 1) for code in range(32)]) / fit.RLOAD
    assert fitted["iload_fit"] == pytest.approx(mean_load, rel=1e-4)


def test_settling_and_kick(fitted):
    assert fitted["tau"] == pytest.approx(TAU, rel=0.03)
    assert fitted["tau_kick"] == pytest.approx(TAU_KICK, rel=0.05)
    assert fitted["kick_loop"] == pytest.approx(KICK, rel=0.01)


def test_step_fit_known_answer():
    time = np.arange(0, 100e-6, 0.05e-6)
    for tau in (3e-6, 12e-6):
        signal = np.where(time < 20e-6, 1.2, 1.3 - 0.1 * np.exp(-(time - 20e-6) / tau))
        assert fit.settling_tau(time, signal, 20e-6, 100e-6) == pytest.approx(tau, rel=0.02)
    falling = np.where(time < 20e-6, 1.3, 1.2 + 0.1 * np.exp(-(time - 20e-6) / 5e-6))
    assert fit.settling_tau(time, falling, 20e-6, 100e-6) == pytest.approx(5e-6, rel=0.02)


def test_mean_is_time_weighted():
    time = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    signal = 2.0 * time
    assert fit.mean_over(time, signal, 0.0, 4.0) == pytest.approx(4.0)
    assert fit.mean_over(time, signal, 1.0, 3.0) == pytest.approx(4.0)


def test_wrong_code_fails():
    holds = fit.schedule()
    wrong = [hold for hold in holds if hold["name"] == "done"][5]
    with pytest.raises(fit.FitError, match="expected code"):
        fit.fit(record(holds, wrong_code_at=wrong), holds)


def test_unsettled_level_fails():
    holds = fit.schedule()
    moving = [hold for hold in holds if hold["name"] == "search"][7]
    with pytest.raises(fit.FitError, match="still moves"):
        fit.fit(record(holds, moving_at=moving), holds)


def test_missing_clock_fails():
    flat = record()
    flat["clock"] = np.zeros_like(flat["time"])
    with pytest.raises(fit.FitError, match="clock"):
        fit.fit(flat)


def test_short_record_fails():
    short = record()
    keep = short["time"] < 2e-3
    short = {name: (value[keep] if name != "trim" else [bit[keep] for bit in value])
             for name, value in short.items()}
    with pytest.raises(fit.FitError, match="record ends"):
        fit.fit(short)


def test_no_kick_fails():
    time = np.arange(0, 50e-6, 0.1e-6)
    with pytest.raises(fit.FitError):
        fit.kick_recovery(time, np.full_like(time, 0.6), 10e-6, 30e-6)


def test_sources_follow_schedule():
    holds = fit.schedule()
    lines = fit.sources(holds)
    assert [line.split()[0] for line in lines] == ["vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0",
                                                   "vdone", "vclock", "iextra"]
    # bit 0 toggles at every step of the done-low sweep and of the done-high sweep
    bit0 = fit.staircase(holds, lambda hold: hold["code"] & 1)
    assert (len(bit0) - 1) // 2 >= 2 * (fit.CODES - 1)
    done = fit.staircase(holds, lambda hold: hold["done"])
    first_done = next(hold for hold in holds if hold["done"])
    assert done[1:] == [(first_done["start"], 0), (first_done["start"] + fit.EDGE, 1)]
    assert fit.staircase(holds[:2], lambda hold: hold["code"]) == [(0.0, fit.RESET_CODE)]


def test_parameters_round_trip(tmp_path, fitted):
    path = tmp_path / "ldo_params.txt"
    parameters = {**fitted, "offset": -0.4e-3, "kick": 3.7e-3}
    fit.write_parameters(path, parameters)
    back = fit.read_parameters(path)
    assert back["offset"] == pytest.approx(-0.4e-3)
    assert back["fb_done"] == pytest.approx(fitted["fb_done"])
    lines = path.read_text().splitlines()
    assert len(lines) == 2 * fit.CODES + len(fit.PARAMETERS)
    assert lines[0].startswith("fb_search 0 ")


def test_missing_parameter_fails(tmp_path, fitted):
    with pytest.raises(fit.FitError, match="offset"):
        fit.write_parameters(tmp_path / "p.txt", {**fitted, "kick": 1e-3})
    with pytest.raises(fit.FitError, match="not a number"):
        fit.write_parameters(tmp_path / "p.txt", {**fitted, "offset": math.nan, "kick": 1e-3})


@pytest.mark.parametrize("text", ["beta 0.5\n", "fb_search 0 0.5 extra\n", "beta zero\n", "fb_done 40 0.5\n"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "p.txt"
    path.write_text(text)
    with pytest.raises(fit.FitError):
        fit.read_parameters(path)


def test_missing_and_garbled_fit_table(tmp_path):
    with pytest.raises(WaveError):
        fit.read_fit(tmp_path / "none.dat")
    garbled = tmp_path / "fit.dat"
    garbled.write_text("time " + " ".join(fit.VECTORS) + "\n0 1 2\nnot numbers\n")
    with pytest.raises(WaveError):
        fit.read_fit(garbled)
