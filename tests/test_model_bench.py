import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as bench  # noqa: E402
from waves import WaveError  # noqa: E402

LSB = 0.0135


def transistor_levels():
    vout_search = [1.0 + LSB * code for code in range(32)]
    vout_done = [vout + LSB / 2 for vout in vout_search]
    return {"vout_search": vout_search, "vout_done": vout_done, "fb_search": [0.5 * vout for vout in vout_search]}


def model_levels(errors=None):
    """The transistors' levels, with an error in volts at VOUT at chosen codes and done high."""
    levels = {}
    transistor = transistor_levels()
    for code in range(32):
        levels[(code, 0)] = (transistor["vout_search"][code], transistor["fb_search"][code])
        levels[(code, 1)] = (transistor["vout_done"][code] + (errors or {}).get(code, 0.0), 0.0)
    return levels


def test_fit_error_is_the_worst_code_in_both_orders():
    for errors in ({3: 0.2e-3, 20: -0.5e-3}, {3: -0.5e-3, 20: 0.2e-3}):
        high, low = bench.fit_error(model_levels(errors), transistor_levels())
        assert high == pytest.approx(0.5)
        assert low == pytest.approx(0.0, abs=1e-9)


def test_decision_figures_follow_the_transistors_search():
    transistor = transistor_levels()
    levels = model_levels()
    # code 14 tries 16, 8, 12, 14 and 15; fb at 14 is 0.5945 and at 15 is 0.60125
    levels[(15, 0)] = (levels[(15, 0)][0], levels[(15, 0)][1] + 0.3e-3)
    figures = bench.decision_figures(14, transistor, levels, offset=0.0)
    assert figures["margin_code"] == 15
    assert figures["margin_mv"] == pytest.approx(1.25)
    assert figures["decision_error_mv"] == pytest.approx(0.3)
    shifted = bench.decision_figures(14, transistor, levels, offset=1.0e-3)
    assert shifted["margin_mv"] == pytest.approx(0.25)


def test_temperature_error_is_a_magnitude_in_both_orders():
    assert bench.temperature_error({0.0: 1.21, 70.0: 1.17}, {0.0: 1.206, 70.0: 1.171}) == pytest.approx(4.0)
    assert bench.temperature_error({0.0: 1.206, 70.0: 1.171}, {0.0: 1.21, 70.0: 1.17}) == pytest.approx(4.0)


def test_comparison_is_a_magnitude_in_both_orders():
    for model, transistor in ((1.2, 1.21), (1.21, 1.2)):
        result = bench.comparison({"code": 14.0, "vout_final_v": transistor}, {"code": 15.0, "vout_v": model})
        assert result["vout_error_mv"] == pytest.approx(10.0)
        assert result["code_transistor"] == 14


def levels_text():
    lines = [f"level {code} {done} {1.0 + LSB * code:.6f} {0.5 + LSB / 2 * code:.6f}"
             for done in (0, 1) for code in range(32)]
    return "\n".join(lines + ["calibrated 14", "held 0.0 1.2111", "held 70.0 1.1715"]) + "\n"


def test_read_levels_known_answer():
    levels, code, held = bench.read_levels("note\n" + levels_text())
    assert levels[(31, 1)] == pytest.approx((1.4185, 0.70925))
    assert code == 14
    assert held == {0.0: pytest.approx(1.2111), 70.0: pytest.approx(1.1715)}


@pytest.mark.parametrize("change", [("level 5 1 ", "level 5 2 "), ("calibrated 14", "calibrated x"),
                                    ("held 70.0 1.1715\n", ""), ("level 31 0", "level 30 0")])
def test_read_levels_refuses_missing_or_garbled_lines(change):
    with pytest.raises(bench.BenchError):
        bench.read_levels(levels_text().replace(*change))


def test_write_levels(tmp_path):
    bench.write_levels(tmp_path / "levels.txt", model_levels({4: 1e-3}), transistor_levels())
    lines = (tmp_path / "levels.txt").read_text().splitlines()
    assert len(lines) == 33
    assert lines[5] == f"4 {1.0 + LSB * 4.5 + 1e-3:.6f} {1.0 + LSB * 4.5:.6f}"


def test_corner_conditions(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include models.spice\n.temp 0\n.param vdd=1.5\n")
    assert bench.corner_conditions(header) == (1.5, 0.0)
    header.write_text("* ss\n.temp 0\n.temp 27\n.param vdd=1.5\n")
    with pytest.raises(bench.BenchError):
        bench.corner_conditions(header)
    header.write_text("* ss\n.temp cold\n.param vdd=1.5\n")
    with pytest.raises(bench.BenchError):
        bench.corner_conditions(header)


def test_header_at_another_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    copy = bench.header_at({"SIGNOFF_HEADER": str(header)}, tmp_path, 70.0)
    assert copy.read_text() == "* tt\n.temp 70\n.param vdd=1.8\n"


def test_echoed_reads_one_line():
    assert bench.echoed("x\ndivider 1.2 0.6 -2e-7\n", "divider", 3) == [1.2, 0.6, -2e-7]
    with pytest.raises(bench.BenchError):
        bench.echoed("divider 1.2 0.6\n", "divider", 3)
    with pytest.raises(bench.BenchError):
        bench.echoed("divider 1.2 0.6 x\n", "divider", 3)


def test_figures_of_reads_named_lines_once():
    text = "note: vout = 3\ncode = 14\nvout_v = 1.1938\nmargin_mv = 0.76\nother = 1\n"
    assert bench.figures_of(text, ("code", "vout_v"), "tb") == {"code": 14.0, "vout_v": 1.1938}
    with pytest.raises(bench.BenchError, match="no margin_mv"):
        bench.figures_of("code = 14\n", ("code", "margin_mv"), "tb")
    with pytest.raises(bench.BenchError, match="twice"):
        bench.figures_of("code = 14\ncode = 15\n", ("code",), "tb")
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.figures_of("code = fourteen\n", ("code",), "tb")


def test_includes_follow_the_title():
    deck = bench.with_includes("title line\n.param a=1\n.end\n", ".include h.spice\n.include n.spice")
    assert deck.splitlines()[:3] == ["title line", ".include h.spice", ".include n.spice"]


def test_upper_levels_carry_the_root(tmp_path):
    bench.upper_levels(tmp_path)
    logic = (tmp_path / "ldo_logic.spice").read_text()
    assert "$ROOT" not in logic and f"{ROOT}/build/rtl/ldo_cal.vvp" in logic
    assert (tmp_path / "ldo_top.spice").read_text() == (ROOT / "spice" / "ldo_top.spice").read_text()


def test_check_deck_gives_every_port_of_the_analog_part():
    ports = bench.subckt_ports((ROOT / "spice" / "ldo_analog.spice").read_text(), "ldo_analog")
    (instance,) = [line.split() for line in bench.CHECK_DECK.splitlines() if line.startswith("xdut ")]
    assert len(instance) == len(ports) + 2 and instance[-1] == "ldo_analog"
    assert instance[1 + ports.index("hold")] == "done" and instance[1 + ports.index("ea_sleep")] == "0"


def test_bench_fails_without_signoff_environment(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, ROOT / "scripts" / "model_bench.py"], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert " = " not in result.stdout


def test_bench_fails_on_missing_header(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "none"),
           "SIGNOFF_NETLIST": str(tmp_path / "none"), "PDK_ROOT": str(tmp_path)}
    result = subprocess.run([sys.executable, ROOT / "scripts" / "model_bench.py"], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr or "No such file" in result.stderr


def test_parameter_figures_lsb_from_the_model():
    parameters = {"iref": 75e-9, "vgs": 0.4576, "beta": 0.5, "ea_offset": -3.3e-3, "ea_gain": 4400.0,
                  "rout": 66e3, "tau": 2.6e-6, "offset": 4e-5, "kick": 3.7e-3, "iq_done": 2.5e-6,
                  "diode_residual": 6e-5, "ladder_residual": 700.0}
    check = {"rout_closed": 19.0, "tau_step": 9.7e-6, "kick_loop": 4e-3, "iq_done": 2.43e-6}
    figures = bench.parameter_figures(parameters, check, model_levels())
    assert figures["lsb_mv"] == pytest.approx(1e3 * LSB)
    assert figures["rout_closed_ohm"] == pytest.approx(66e3 / 2201.0)
    assert figures["ea_offset_mv"] == pytest.approx(-3.3)


# low-power mode and tester override after the calibration

HOLD = 50e-6
START = 1.8e-3
OVERRIDE_START = START + 38 / 32768
STEP = 0.1e-6
TAU = 3e-6
CLOCK = 1 / 32768
RLOAD = 60e3


def transfer(code):
    return 1.0 + LSB * (code + 0.5)


def run_after_calibration(found=17, beside=18, error_at=None, done_drop=None, clock_at=None, vboot=0.0,
               sleep_shift=-2e-3, iq_sleep=0.5e-6, iq_awake=2.5e-6, drift=0.0, length=None):
    """The end of a calibration, the low-power mode with ea_sleep high from 4 to 34 cycles after lp_en
    and again from 36 until lp_en falls 38 cycles after it rose, VOUT shifted while asleep, then the
    override and the hand-back, all with first-order settling."""
    holds = bench.override_holds(found, beside, OVERRIDE_START, HOLD)
    stop = length or holds[-1]["stop"]
    time = np.arange(START - 100e-6, stop + STEP / 2, STEP)
    code = np.full(time.size, found)
    target = np.full(time.size, transfer(found))
    for hold in holds:
        inside = (time >= hold["start"]) & (time < hold["stop"])
        code[inside] = hold["code"]
        target[inside] = transfer(hold["code"]) + (error_at or {}).get(hold["code"], 0.0)
    cycles = (time - START) / CLOCK
    asleep = (time < OVERRIDE_START) & (((cycles >= 4) & (cycles < 34)) | (cycles >= 36))
    target[asleep] += sleep_shift + drift * (cycles[asleep] - 4) / 30
    vout = np.empty_like(time)
    vout[0] = target[0]
    for index in range(1, time.size):
        vout[index] = target[index] + (vout[index - 1] - target[index]) * np.exp(-STEP / TAU)
    done = vout.copy()
    if done_drop is not None:
        done[(time > done_drop) & (time < done_drop + 1e-6)] = 0.0
    clock = np.zeros_like(time)
    if clock_at is not None:
        clock[(time > clock_at) & (time < clock_at + 30e-6)] = vout[0]
    quiescent = np.where(asleep, iq_sleep, iq_awake)
    return {"time": time, "vout": vout, "done": done, "vboot": np.full_like(time, vboot),
            "isupply": vout / RLOAD + quiescent, "sleep": np.where(asleep, vout, 0.0), "clock": clock,
            "trim": [vout * (code >> bit & 1) for bit in range(4, -1, -1)]}, holds


def test_override_holds_follow_the_sequence():
    holds = bench.override_holds(17, 18, START, HOLD)
    assert [hold["code"] for hold in holds] == [18, 0, 16, 31, 17]
    assert [hold["name"] for hold in holds] == ["forced"] * 4 + ["released"]
    assert holds[2]["start"] == pytest.approx(START + 2 * HOLD)
    assert holds[-1]["stop"] == pytest.approx(START + 5 * HOLD)
    for found, beside in ((17, 19), (15, 16), (30, 31), (12, 12), (32, 31)):
        with pytest.raises(bench.BenchError):
            bench.override_holds(found, beside, START, HOLD)


def ngspice_value(expression, **values):
    """An expression of the control section evaluated in Python, for codes as ngspice computes them."""
    return eval(expression.replace(" eq ", " == "), {"floor": math.floor}, values)


def test_control_picks_a_code_beside_every_found_code():
    lines = bench.tester_control(HOLD)
    (beside,) = [line.split(" = ", 1)[1] for line in lines if line.startswith("let beside =")]
    bits = {int(line[10]): line.split(" = ", 1)[1] for line in lines if re.match(r"let beside\d =", line)}
    for found in range(32):
        code = ngspice_value(beside, found=found)
        bench.override_holds(found, code, START, HOLD)
        levels = [ngspice_value(bits[bit], beside=code) for bit in range(4, -1, -1)]
        assert levels == [1.2 * (code >> bit & 1) for bit in range(4, -1, -1)]


def test_control_steps_and_their_order():
    lines = bench.tester_control(HOLD)
    assert f"let override_start = lp_start + {38 / 32768:.9g}" in lines
    assert "print found beside lp_start override_start" in lines
    assert lines.index("alter vlp_en dc = 1.2") < lines.index("let step_0 = override_start")
    assert lines.index("alter vlp_en dc = 0") < lines.index("alter vtest_en dc = 1.2")
    assert lines.index("let step_1 = override_start + 5e-05") > lines.index("alter vtest_en dc = 1.2")
    assert lines.index("alter vtest_en dc = 0") < lines.index("let step_5 = override_start + 0.000252")
    assert "let step_6 = override_start + 0.0003" not in lines
    assert lines[-1].startswith("wrdata tester.dat v(vout)")


def test_calibration_deck_keeps_the_calibration():
    deck = bench.calibration_deck(HOLD)
    original = (ROOT / "benches" / "calibration.inc").read_text()
    ports = bench.subckt_ports((ROOT / "spice" / "ldo_top.spice").read_text(), "ldo_top")
    (instance,) = [line.split() for line in deck.splitlines() if line.startswith("xdut ")]
    assert [instance[1 + ports.index(port)] for port in bench.TOP_TESTER_PORTS] == list(bench.TOP_TESTER_PORTS)
    assert "vtest_en test_en_src 0 dc 0" in deck
    stop = 2.2e-3 + 5 * HOLD + 2e-6 + 38 / 32768
    assert f"tran 100n {stop:.6g} uic" in deck
    head = deck.split("wrdata calibration.dat")[0]
    for line in original.split("wrdata calibration.dat")[0].splitlines():
        if not line.startswith(("xdut ", "save ", "tran ")):
            assert line in head.splitlines()
    assert "$ROOT" not in deck


def test_tester_instance_refuses_a_driven_pin_or_a_wrong_count():
    ports = bench.subckt_ports((ROOT / "spice" / "ldo_top.spice").read_text(), "ldo_top")
    line = "xdut " + " ".join("0" if port in bench.TOP_TESTER_PORTS else port for port in ports) + " ldo_top"
    assert bench.tester_instance(line, ports).split()[1 + ports.index("lp_en")] == "lp_en"
    with pytest.raises(bench.BenchError, match="lp_en"):
        bench.tester_instance(line.replace(" 0 trim4", " sleep trim4"), ports)
    with pytest.raises(bench.BenchError, match="ports"):
        bench.tester_instance(line.replace(" trim0 ", " "), ports)


def test_spice_numbers():
    assert bench.spice_number("2.2m") == pytest.approx(2.2e-3)
    assert bench.spice_number("100n") == pytest.approx(1e-7)
    assert bench.spice_number("1meg") == pytest.approx(1e6)
    assert bench.spice_number("3e-3") == pytest.approx(3e-3)
    for text in ("two", "2.2x", ""):
        with pytest.raises(bench.BenchError):
            bench.spice_number(text)


def test_override_levels_known_answer():
    record, holds = run_after_calibration()
    bench.quiet_after(record, START, holds[-1]["stop"])
    levels = bench.override_levels(record, holds)
    assert [code for code, _ in levels] == [18, 0, 16, 31, 17]
    for code, vout in levels:
        assert vout == pytest.approx(transfer(code), abs=0.05e-3)


@pytest.mark.parametrize("change, message", [
    (dict(done_drop=START + 120e-6), "done falls"), (dict(clock_at=OVERRIDE_START + 200e-6), "comparator is clocked"),
    (dict(vboot=0.6), "vboot"), (dict(length=OVERRIDE_START + 200e-6), "record ends")])
def test_a_search_or_a_short_record_fails(change, message):
    record, holds = run_after_calibration(**change)
    with pytest.raises(bench.BenchError, match=message):
        bench.quiet_after(record, START, holds[-1]["stop"])


def test_override_levels_refuse_a_wrong_code_or_an_unsettled_level():
    record, holds = run_after_calibration()
    with pytest.raises(bench.BenchError, match="expected code 15"):
        bench.override_levels(record, [dict(hold, code=15) if hold["code"] == 16 else hold for hold in holds])
    with pytest.raises(bench.BenchError, match="still moves"):
        bench.override_levels(record, [dict(hold, stop=hold["start"] + 25e-6) if hold["code"] == 0 else hold
                                       for hold in holds])


def model_transfer():
    return {(code, done): (transfer(code) if done else transfer(code) - LSB / 2, 0.0)
            for code in range(32) for done in (0, 1)}


def test_override_figures_known_answer_and_worst_in_both_orders():
    levels = [(18, transfer(18)), (0, transfer(0) + 2e-3), (16, transfer(16)), (31, transfer(31) - 3e-3),
              (17, transfer(17) + 1e-3)]
    figures = bench.override_figures(levels, model_transfer(), transfer(17) - 0.5e-3)
    assert figures["override_error_mv"] == pytest.approx(3.0)
    assert figures["override_error_code"] == 31
    assert figures["code_beside"] == 18 and figures["vout_code0_v"] == pytest.approx(transfer(0) + 2e-3)
    assert figures["vout_released_v"] == pytest.approx(transfer(17) + 1e-3)
    assert figures["release_shift_mv"] == pytest.approx(1.5)
    swapped = [(18, transfer(18)), (0, transfer(0) - 3e-3), (16, transfer(16)), (31, transfer(31) + 2e-3),
               (17, transfer(17))]
    figures = bench.override_figures(swapped, model_transfer(), transfer(17))
    assert figures["override_error_mv"] == pytest.approx(3.0) and figures["override_error_code"] == 0


def test_low_power_fit_known_answer():
    record, _ = run_after_calibration()
    mode = bench.low_power_fit(record, START, OVERRIDE_START, RLOAD)
    assert mode["period"] == pytest.approx(32 * CLOCK, abs=2 * STEP)
    assert mode["window"] == pytest.approx(2 * CLOCK, abs=2 * STEP)
    assert mode["iq_normal"] == pytest.approx(2.5e-6, rel=1e-3)
    assert mode["iq_sleep"] == pytest.approx(0.5e-6, rel=1e-3)
    assert mode["lp_iq"] == pytest.approx((2 * 2.5e-6 + 30 * 0.5e-6) / 32, rel=2e-3)
    assert mode["sleep_shift"] == pytest.approx(-2e-3, rel=0.02)
    assert mode["lp_shift"] == pytest.approx(-2e-3 * 30 / 32, rel=0.03)


def test_low_power_fit_follows_a_droop_and_refuses_a_short_or_drifting_run():
    record, _ = run_after_calibration(drift=-5e-3)
    assert bench.low_power_fit(record, START, OVERRIDE_START, RLOAD)["sleep_shift"] == pytest.approx(-4.5e-3, rel=0.05)
    record, _ = run_after_calibration()
    with pytest.raises(bench.BenchError, match="too few"):
        bench.low_power_fit(record, START, START + 20 * CLOCK, RLOAD)
    record["sleep"][record["time"] > START + 20 * CLOCK] = 0.0
    with pytest.raises(bench.BenchError, match="too few"):
        bench.low_power_fit(record, START, OVERRIDE_START, RLOAD)
    record, _ = run_after_calibration()
    record["vout"][record["time"] > START + 34.5 * CLOCK] -= 2e-3
    with pytest.raises(bench.BenchError, match="-2.00 mV from where it began"):
        bench.low_power_fit(record, START, OVERRIDE_START, RLOAD)
    record, _ = run_after_calibration()
    record["sleep"][:] = record["vout"]
    with pytest.raises(bench.BenchError, match="before lp_en"):
        bench.low_power_fit(record, START, OVERRIDE_START, RLOAD)


def test_low_power_figures_compare_shifts():
    transistor = {"lp_iq": 0.6e-6, "iq_normal": 2.5e-6, "iq_sleep": 0.5e-6, "lp_shift": -2e-3,
                  "sleep_shift": -2.1e-3, "window": 61e-6, "period": 976.6e-6}
    model = {"lp_vout_v": 1.1995, "lp_iq_ua": 0.62}
    figures = bench.low_power_figures(transistor, model, 1.2)
    assert figures["lp_shift_model_mv"] == pytest.approx(-0.5)
    assert figures["lp_vout_error_mv"] == pytest.approx(1.5)
    assert figures["lp_iq_ua"] == pytest.approx(0.6) and figures["lp_window_us"] == pytest.approx(61.0)
    assert bench.low_power_figures({**transistor, "lp_shift": 1e-3}, model, 1.2)["lp_vout_error_mv"] == \
        pytest.approx(1.5)


def test_tester_record_refuses_missing_or_garbled_files(tmp_path):
    path = tmp_path / "tester.dat"
    with pytest.raises(WaveError, match="missing"):
        bench.tester_record(path)
    path.write_text(" ".join(["time"] + bench.OVERRIDE_VECTORS) + "\n1 2 x\n")
    with pytest.raises(WaveError):
        bench.tester_record(path)
    header = " ".join(["time"] + bench.OVERRIDE_VECTORS[:-1])
    path.write_text(header + "\n" + "\n".join(" ".join(["1"] * 11) for _ in range(3)))
    with pytest.raises(WaveError, match="no column"):
        bench.tester_record(path)


def test_printed_tester_values():
    text = "found = 1.700000000000e+01\nbeside = 1.800000000000e+01\nlp_start = 1.768150000000e-03\n"
    values = bench.printed(text, ("found", "beside", "lp_start"))
    assert values == {"found": 17, "beside": 18, "lp_start": pytest.approx(1.76815e-3)}
    assert isinstance(values["found"], int)
    with pytest.raises(bench.BenchError, match="0 'override_start ='"):
        bench.printed(text, ("found", "override_start"))
    with pytest.raises(bench.BenchError, match="2 'found ='"):
        bench.printed(text + "found = 3\n", ("found",))
    with pytest.raises(bench.BenchError, match="not a code"):
        bench.printed("found = 1.75e+01\n", ("found",))
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.printed("lp_start = late\n", ("lp_start",))


RECOVERED = """Note: Starting dynamic gmin stepping

Error: 1.98423e+219, 2 out of range for ^
    in line b.xea.xrz.x0.brbody

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""


def test_overflow_in_a_recovered_gmin_stepping_is_not_an_error():
    assert bench.log_errors(RECOVERED) == []


def test_overflow_without_recovery_is_an_error():
    text = RECOVERED.replace("Note: True gmin stepping completed\n", "Warning: True gmin stepping failed\n")
    assert len(bench.log_errors(text)) == 1


def test_overflow_without_a_failed_stepping_is_an_error():
    text = RECOVERED.replace("Warning: Dynamic gmin stepping failed\n", "")
    assert len(bench.log_errors(text)) == 1


def test_other_errors_stand():
    text = RECOVERED + "Error: no such vector v(fb)\n"
    assert bench.log_errors(text) == ["Error: no such vector v(fb)"]
