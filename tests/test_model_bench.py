import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as bench  # noqa: E402

LSB = 0.0135


def fitted(fit_errors=None):
    """Tables of an ideal ladder with beta 0.5, and an optional error at chosen codes."""
    vout_search = [1.0 + LSB * code for code in range(32)]
    vout_done = [vout + LSB / 2 for vout in vout_search]
    fb_done = [0.5 * vout for vout in vout_done]
    for code, error in (fit_errors or {}).items():
        fb_done[code] += 0.5 * error
    return {"fb_done": fb_done, "vout_done": vout_done, "vout_search": vout_search, "beta": 0.5, "tau": 9.5e-6,
            "kick_loop": 4e-3}


def test_figures_known_answer():
    model = {"code": 14.0, "vout_v": 1.1952, "margin_mv": 0.8}
    result = bench.comparison({"code": 13.0, "vout_final_v": 1.1938}, model)
    assert result["vout_error_mv"] == pytest.approx(1.4)
    assert result["code_transistor"] == 13
    assert bench.model_figures(model) == {"code_model": 14, "vout_model_v": 1.1952, "margin_mv": 0.8}
    result = bench.fit_figures(fitted(), {"offset_mv": -0.4, "kick_mv": 3.7})
    assert result["lsb_mv"] == pytest.approx(13.5)
    assert result["half_lsb_mv"] == pytest.approx(6.75)
    assert result["tau_us"] == pytest.approx(9.5)
    assert result["kick_loop_mv"] == pytest.approx(4.0)
    assert result["offset_mv"] == pytest.approx(-0.4)
    assert result["fit_error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_error_is_a_magnitude_in_both_orders():
    for model, transistor in ((1.2, 1.21), (1.21, 1.2)):
        result = bench.comparison({"code": 14.0, "vout_final_v": transistor},
                                  {"code": 15.0, "vout_v": model, "margin_mv": 0.8})
        assert result["vout_error_mv"] == pytest.approx(10.0)


def test_fit_error_is_the_worst_code():
    for errors in ({3: 0.2e-3, 20: -0.5e-3}, {3: -0.5e-3, 20: 0.2e-3}):
        result = bench.fit_figures(fitted(errors), {"offset_mv": 0.0, "kick_mv": 3.7})
        assert result["fit_error_mv"] == pytest.approx(0.5)


def test_figures_of_reads_named_lines_once():
    text = "note: vout = 3\ncode = 14\nvout_v = 1.1938\nmargin_mv = 0.76\nother = 1\n"
    assert bench.figures_of(text, ("code", "vout_v"), "tb") == {"code": 14.0, "vout_v": 1.1938}
    with pytest.raises(bench.BenchError, match="no margin_mv"):
        bench.figures_of("code = 14\n", ("code", "margin_mv"), "tb")
    with pytest.raises(bench.BenchError, match="twice"):
        bench.figures_of("code = 14\ncode = 15\n", ("code",), "tb")
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.figures_of("code = fourteen\n", ("code",), "tb")


def test_includes_follow_the_title(tmp_path):
    deck = bench.with_includes("title line\n.param a=1\n.end\n", ".include h.spice\n.include n.spice")
    assert deck.splitlines()[:3] == ["title line", ".include h.spice", ".include n.spice"]


def test_upper_levels_carry_the_root(tmp_path):
    bench.upper_levels(tmp_path)
    logic = (tmp_path / "ldo_logic.spice").read_text()
    assert "$ROOT" not in logic and f"{ROOT}/build/rtl/ldo_cal.vvp" in logic
    assert (tmp_path / "ldo_top.spice").read_text() == (ROOT / "spice" / "ldo_top.spice").read_text()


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
    assert "missing" in result.stderr
