import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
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


# reference current

def core_record(path, iref, bleed=4e-6, ibias=82e-9, slope=0.0, vdd=1.8):
    """A core run with Iref flat in each window, VIN steps as core_supply gives them."""
    time = np.arange(0, 500e-6, 0.5e-6)
    vin = np.interp(time, [0, fit.CORE_RAMP, 300e-6, 300.01e-6, 400e-6, 400.01e-6, 500e-6],
                    [0, vdd, vdd, fit.VIN_LOW, fit.VIN_LOW, fit.VIN_HIGH, fit.VIN_HIGH])
    hold = iref * (1 + slope * (vin - vdd))
    vout = -(1e-9 + np.where(time < fit.CORE_DONE_AT, bleed, 0.0))
    supply = -(5 * hold + 100e-9)
    rows = np.column_stack([time, hold, vout, supply, np.full_like(time, ibias)])
    header = "time " + " ".join(fit.CORE_VECTORS)
    np.savetxt(path, rows, header=header, comments="")
    return path


def test_core_currents_read_each_window_with_signs(tmp_path):
    currents = fit.core_currents(core_record(tmp_path / "core.dat", 75e-9, slope=0.01))
    assert currents["done"]["iref"] == pytest.approx(75e-9)
    assert currents["search"]["ivout"] == pytest.approx(4.001e-6)
    assert currents["done"]["ivout"] == pytest.approx(1e-9)
    assert currents["high"]["iref"] > currents["low"]["iref"]
    assert currents["done"]["ivin"] == pytest.approx(5 * 75e-9 + 100e-9)


def test_core_currents_refuse_a_dead_reference_and_a_garbled_file(tmp_path):
    with pytest.raises(fit.FitError, match="never started"):
        fit.core_currents(core_record(tmp_path / "core.dat", 0.0))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time " + " ".join(fit.CORE_VECTORS) + "\n0 1 2\nnot numbers\n")
    with pytest.raises(WaveError):
        fit.core_currents(garbled)
    with pytest.raises(WaveError):
        fit.core_currents(tmp_path / "none.dat")


def test_quadratic_in_temperature_known_answer():
    temps = [0.0, 27.0, 70.0]
    values = [1.0 + 0.01 * (temp - 27) + 2e-4 * (temp - 27) ** 2 for temp in temps]
    assert fit.quadratic_in_temperature(temps, values, 27.0) == pytest.approx([1.0, 0.01, 2e-4])
    with pytest.raises(fit.FitError):
        fit.quadratic_in_temperature([0.0, 27.0], [1.0, 2.0], 27.0)


def test_reference_fit_recovers_slopes_and_exponent(tmp_path):
    def iref(temp):
        return 75e-9 * (1 + 3.5e-3 * (temp - 27) + 1e-6 * (temp - 27) ** 2)
    runs, scaled = {}, {}
    for temp in (0.0, 27.0, 70.0):
        runs[temp] = fit.core_currents(core_record(tmp_path / f"c{temp:g}.dat", iref(temp), slope=-0.02))
    for temp, scale in ((0.0, 1.04), (70.0, 0.94)):
        scaled[temp] = (scale, fit.core_currents(core_record(tmp_path / f"s{temp:g}.dat", iref(temp) * scale ** -1.2)))
    reference = fit.fit_reference(runs, scaled, 1.8, 27.0)
    assert reference["iref"] == pytest.approx(75e-9)
    assert reference["iref_t1"] == pytest.approx(3.5e-3, rel=1e-6)
    assert reference["iref_t2"] == pytest.approx(1e-6, rel=1e-4)
    assert reference["iref_res"] == pytest.approx(1.2, rel=1e-6)
    assert reference["iref_vin"] == pytest.approx(-0.02, rel=1e-3)
    assert reference["bleed"] == pytest.approx(4e-6)
    with pytest.raises(fit.FitError, match="scaled"):
        fit.fit_reference(runs, {}, 1.8, 27.0)


# Vref generator

def test_diode_source_is_found_in_the_schematic():
    assert fit.diode_source((ROOT / "spice" / "ldo_vref.spice").read_text()) == "lt"
    stacked = (".subckt ldo_vref vref vout vss\nxa vref vref m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n"
               "xb m vref foot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n"
               "xs foot g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert fit.diode_source(stacked) == "foot"
    two = (".subckt ldo_vref vref vout vss\nxa vref vref a vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
           "xb vref vref b vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(fit.FitError, match="branches to 2"):
        fit.diode_source(two)
    with pytest.raises(fit.FitError, match="no diode"):
        fit.diode_source(".subckt ldo_ref vref vss\n.ends\n")


LADDER = [760e3, 30e3, 60e3, 120e3, 240e3, 480e3, 960e3, 1.4e3, 1.3e3, 1.2e3, 0.9e3, 0.8e3, 1.8e3, 0.6, 0.3]


def ladder_resistances(values=LADDER, current=75e-9):
    return {(name, drive): fit.ladder_resistance(values, fit.inserted_segments(code, done), drive, current)
            for name, code, done in fit.ladder_points() for drive in fit.SWITCH_DRIVES}


def test_ladder_resistance_known_answer():
    # every segment in: the resistors alone; every switch on at 1.2 V over a grounded source: Ron as given
    assert fit.ladder_resistance(LADDER, [1] * 6, 1.2, 75e-9) == pytest.approx(sum(LADDER[:7]))
    alone = [1e6] + [0.0] * 6 + [1e3] + [0.0] * 5 + [0.6, 0.0]
    assert fit.ladder_resistance(alone, [0] + [1] * 5, 1.2 + 0.075, 75e-9) == pytest.approx(1e6 + 1e3)
    # a lower drive raises the on-resistance, and a higher node raises it more
    assert fit.ladder_resistance(alone, [0] + [1] * 5, 0.9 + 0.075, 75e-9) == pytest.approx(1e6 + 2e3)


def test_ladder_fit_separates_segments_from_switches():
    ladder = fit.fit_ladder(ladder_resistances(), 75e-9)
    assert ladder["ladder_bit4"] == pytest.approx(960e3, rel=1e-3)
    assert ladder["ladder_r0"] == pytest.approx(760e3, rel=1e-3)
    assert ladder["switch_body"] == pytest.approx(0.3, abs=0.01)
    assert ladder["ladder_residual"] < 10.0


def test_read_ladder_needs_every_point():
    text = "\n".join(f"ladder {name} {drive:g} {0.1 * (index + 1)} 0.6"
                     for drive in fit.SWITCH_DRIVES for index, (name, _, _) in enumerate(fit.ladder_points()))
    found = fit.read_ladder(text, 1e-7)
    assert found[("base", 1.2)] == pytest.approx(1e6)
    with pytest.raises(fit.FitError, match="no ladder point"):
        fit.read_ladder(text.replace("ladder all 1.5", "ladder al 1.5"), 1e-7)
    with pytest.raises(fit.FitError, match="unreadable"):
        fit.read_ladder(text.replace("ladder all 1.5 0.8", "ladder all 1.5 x"), 1e-7)


def diode_rows(coefficients, temp_fit=27.0, iref=75e-9, vs_ref=0.15):
    rows = []
    for temp in (0.0, 27.0, 70.0):
        for current in np.linspace(0.8, 1.2, 9) * iref:
            for vs in (0.06, 0.1, 0.15, 0.2, 0.23):
                terms = fit.diode_terms(np.array([temp]), np.array([current]), np.array([vs]), temp_fit, iref, vs_ref)
                rows.append((temp, current, vs, float((terms @ coefficients)[0])))
    return np.array(rows)


def test_diode_fit_recovers_its_coefficients():
    coefficients = np.array([0.458, -1.1e-3, -4e-8, 0.038, 0.24, 1e-4, -0.07, -0.006])
    diode = fit.fit_diode(diode_rows(coefficients), 27.0, 75e-9, 0.15)
    assert [diode[name] for name in fit.DIODE_TERMS] == pytest.approx(coefficients.tolist(), rel=1e-6, abs=1e-12)
    assert diode["diode_residual"] < 1e-9


def test_diode_fit_refuses_too_few_points_and_a_wrong_slope():
    coefficients = np.array([0.458, -1.1e-3, 0.0, 0.038, 0.24, 0.0, 0.0, 0.0])
    with pytest.raises(fit.FitError, match="too few"):
        fit.fit_diode(diode_rows(coefficients)[:5], 27.0, 75e-9, 0.15)
    flat = coefficients.copy()
    flat[3] = 0.0
    with pytest.raises(fit.FitError, match="slope"):
        fit.fit_diode(diode_rows(flat), 27.0, 75e-9, 0.15)


# divider, amplifier and loop

def test_divider_known_answer_and_garbage():
    divider = fit.fit_divider(1.2, 0.6001, 0.2e-6)
    assert divider["beta"] == pytest.approx(0.6001 / 1.2)
    assert divider["divider_ohm"] == pytest.approx(6e6)
    with pytest.raises(fit.FitError):
        fit.fit_divider(1.2, 1.3, 0.2e-6)


def test_crossing_known_answer_and_no_crossing():
    sweep = np.linspace(-1e-3, 1e-3, 101)
    current = -50.0 * (sweep - 0.3e-3)
    assert fit.crossing(sweep, current) == pytest.approx(0.3e-3)
    with pytest.raises(fit.FitError):
        fit.crossing(sweep, -current)


def test_nested_sweeps_split_and_garbled_file(tmp_path):
    path = tmp_path / "grid.dat"
    rows = [(x, x * outer, 1.0) for outer in (1, 2, 3) for x in (0.1, 0.2)]
    path.write_text("v-sweep i(vam) i(vsupply)\n" + "\n".join(" ".join(map(str, row)) for row in rows) + "\n")
    table = fit.read_nested(path, ["i(vam)"])
    sweeps = fit.split_sweeps(table, "i(vam)", 3)
    assert sweeps[2][1].tolist() == pytest.approx([0.3, 0.6])
    with pytest.raises(fit.FitError):
        fit.split_sweeps(table, "i(vam)", 4)
    path.write_text("v-sweep i(vam)\n0.1 x\n")
    with pytest.raises(fit.FitError):
        fit.read_nested(path, ["i(vam)"])
    with pytest.raises(fit.FitError):
        fit.read_nested(tmp_path / "none.dat", ["i(vam)"])


def amplifier_points(offset=-3.3e-3, common=-0.8e-3, gain=4400.0):
    points = []
    for vref in fit.vref_levels(1.8):
        for shift in fit.VOUT_SHIFTS:
            vout = 2 * vref + shift
            fb = vref - offset - common * (vref - fit.VREF_POINT) - (vout - fit.VOUT_POINT) / gain
            points.append((vref, vout, fb))
    return points


def test_amplifier_fit_known_answer():
    temps = {0.0: fit.VREF_POINT + 3.2e-3, 27.0: fit.VREF_POINT + 3.3e-3, 70.0: fit.VREF_POINT + 3.5e-3}
    # 10 uA more load needs fb 0.2 mV lower, so rout is 4400 * 20 ohm
    loads = ((20e-6, fit.VREF_POINT + 3.3e-3), (30e-6, fit.VREF_POINT + 3.1e-3))
    amplifier = fit.fit_amplifier(amplifier_points(), temps, loads, 27.0)
    assert amplifier["ea_offset"] == pytest.approx(-3.3e-3)
    assert amplifier["ea_cm"] == pytest.approx(-0.8e-3)
    assert amplifier["ea_gain"] == pytest.approx(4400.0)
    assert amplifier["rout"] == pytest.approx(4400.0 * 20.0)
    assert amplifier["ea_offset_t1"] < 0


def test_vref_levels_stay_below_vin():
    assert fit.vref_levels(1.8) == pytest.approx([0.48, 0.54, 0.6, 0.66, 0.72])
    assert 2 * fit.vref_levels(1.5)[-1] + max(fit.VOUT_SHIFTS) == pytest.approx(1.5 - fit.HEADROOM)
    with pytest.raises(fit.FitError):
        fit.vref_levels(1.3)


def test_amplifier_fit_refuses_a_wrong_sign():
    temps = {0.0: 0.603, 27.0: 0.603, 70.0: 0.603}
    with pytest.raises(fit.FitError, match="no gain"):
        fit.fit_amplifier(amplifier_points(gain=-4400.0), temps, ((20e-6, 0.603), (30e-6, 0.6028)), 27.0)
    with pytest.raises(fit.FitError, match="rises"):
        fit.fit_amplifier(amplifier_points(), temps, ((20e-6, 0.603), (30e-6, 0.6032)), 27.0)


def test_loop_tau_of_an_integrator():
    frequency = np.logspace(2, 6, 41)
    unity = 2 * math.pi * 60e3
    loop = unity / (2j * math.pi * frequency)
    assert fit.loop_tau(frequency, loop) == pytest.approx(1 / unity, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.loop_tau(frequency, loop * 1e-4)


def test_kick_recovery_known_answer():
    time = np.arange(0, 50e-6, 0.01e-6)
    edge = 10e-6
    signal = 0.6 - np.where(time >= edge, KICK * np.exp(-(time - edge) / TAU_KICK), 0.0)
    dip, tau = fit.kick_recovery(time, signal, edge, 30e-6)
    assert dip == pytest.approx(KICK, rel=1e-3)
    assert tau == pytest.approx(TAU_KICK, rel=0.01)
    with pytest.raises(fit.FitError):
        fit.kick_recovery(time, np.full_like(time, 0.6), edge, 30e-6)


# closed-loop check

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
def checked():
    return fit.check_levels(record())


def test_check_levels(checked):
    codes = range(fit.CODES)
    # a 60 us hold leaves about 10 uV of a one-code step at 8 us
    assert checked["vout_done"] == pytest.approx([vout_at(code, 1) for code in codes], abs=4e-5)
    assert checked["fb_search"] == pytest.approx([BETA * vout_at(code, 0) for code in codes], abs=2e-5)
    assert checked["rout_closed"] == pytest.approx(ROUT, rel=0.01)
    assert checked["tau_step"] == pytest.approx(TAU, rel=0.03)
    assert checked["kick_loop"] == pytest.approx(KICK, rel=0.01)
    assert checked["iq_search"] == pytest.approx(IQ_SEARCH, rel=0.01)
    assert checked["iq_done"] == pytest.approx(IQ_DONE, rel=0.01)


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
        fit.check_levels(record(holds, wrong_code_at=wrong), holds)


def test_unsettled_level_fails():
    holds = fit.schedule()
    moving = [hold for hold in holds if hold["name"] == "search"][7]
    with pytest.raises(fit.FitError, match="still moves"):
        fit.check_levels(record(holds, moving_at=moving), holds)


def test_missing_clock_and_short_record_fail():
    flat = record()
    flat["clock"] = np.zeros_like(flat["time"])
    with pytest.raises(fit.FitError, match="clock"):
        fit.check_levels(flat)
    short = record()
    keep = short["time"] < 2e-3
    short = {name: (value[keep] if name != "trim" else [bit[keep] for bit in value])
             for name, value in short.items()}
    with pytest.raises(fit.FitError, match="record ends"):
        fit.check_levels(short)


def test_sources_follow_schedule():
    holds = fit.schedule()
    lines = fit.sources(holds)
    assert [line.split()[0] for line in lines] == ["vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0",
                                                   "vdone", "vclock", "iextra"]
    bit0 = fit.staircase(holds, lambda hold: hold["code"] & 1)
    assert (len(bit0) - 1) // 2 >= 2 * (fit.CODES - 1)
    held = fit.sources(fit.held_schedule(19))
    assert held[0] == "vtrim4 t4src 0 pwl(0 1.2)" and held[3] == "vtrim1 t1src 0 pwl(0 1.2)"
    assert held[2] == "vtrim2 t2src 0 pwl(0 0)" and held[5] == "vdone donesrc 0 pwl(0 1.2)"


def test_decision_trials():
    assert fit.decision_trials(14) == [16, 8, 12, 14, 15]
    assert fit.decision_trials(0) == [16, 8, 4, 2, 1]
    assert fit.decision_trials(31) == [16, 24, 28, 30, 31]
    with pytest.raises(fit.FitError):
        fit.decision_trials(32)


# parameter file

def parameters():
    return {name: 1e-3 * (index + 1) for index, name in enumerate(fit.PARAMETERS)}


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "ldo_params.txt"
    fit.write_parameters(path, {**parameters(), "offset": -0.4e-3, "extra": 5.0})
    back = fit.read_parameters(path)
    assert back["offset"] == pytest.approx(-0.4e-3)
    assert back["beta"] == pytest.approx(parameters()["beta"])
    assert len(path.read_text().splitlines()) == len(fit.PARAMETERS)


def test_missing_parameter_fails(tmp_path):
    incomplete = parameters()
    del incomplete["kick"]
    with pytest.raises(fit.FitError, match="kick"):
        fit.write_parameters(tmp_path / "p.txt", incomplete)
    with pytest.raises(fit.FitError, match="not a number"):
        fit.write_parameters(tmp_path / "p.txt", {**parameters(), "offset": math.nan})
    with pytest.raises(fit.FitError, match="missing"):
        fit.read_parameters(tmp_path / "none.txt")


@pytest.mark.parametrize("extra", ["beta 0.5\n", "beta 0.5 extra\n", "beta zero\n", "gamma 1\n"])
def test_garbled_or_repeated_parameter_fails(tmp_path, extra):
    path = tmp_path / "p.txt"
    fit.write_parameters(path, parameters())
    text = path.read_text().replace("beta ", "# beta ") if extra != "beta 0.5\n" else path.read_text()
    path.write_text(text + extra)
    with pytest.raises(fit.FitError):
        fit.read_parameters(path)


def test_low_power_parameters_come_in_pairs(tmp_path):
    path = tmp_path / "ldo_params.txt"
    fit.write_parameters(path, {**parameters(), "iq_sleep": 0.6e-6, "sleep_shift": -1.5e-3})
    back = fit.read_parameters(path)
    assert back["iq_sleep"] == pytest.approx(0.6e-6) and back["sleep_shift"] == pytest.approx(-1.5e-3)
    assert len(path.read_text().splitlines()) == len(fit.PARAMETERS) + 2
    with pytest.raises(fit.FitError, match="iq_sleep without"):
        fit.write_parameters(path, {**parameters(), "iq_sleep": 0.6e-6})
    fit.write_parameters(path, parameters())
    path.write_text(path.read_text() + "sleep_shift -1.5e-3\n")
    with pytest.raises(fit.FitError, match="sleep_shift without"):
        fit.read_parameters(path)
