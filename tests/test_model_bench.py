import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as bench  # noqa: E402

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


def test_check_deck_keeps_the_analog_instance_line():
    assert ("xdut vin 0 vout fb fb vb cmp_clk cmp trim4 trim3 trim2 trim1 trim0 done vin_ok ldo_analog"
            in bench.CHECK_DECK.splitlines())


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
