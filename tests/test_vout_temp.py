import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import vout_temp  # noqa: E402
from model_bench import BenchError  # noqa: E402

TRIM = vout_temp.TRIM_DECK.read_text()
INCLUDES = ("/h/header.spice", "/n/cells.spice", "/k/hd.spice", "/r/ldo_analog.spice")
NETLIST = "X1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=100\n"


def source_levels(deck):
    return {bit: float(re.search(rf"^vtrim{bit} t{bit}src 0 dc (\S+)$", deck, re.MULTILINE)[1]) for bit in range(5)}


def test_search_deck_runs_at_27c_on_the_given_includes():
    deck = vout_temp.search_deck(TRIM, INCLUDES)
    assert "$ROOT" not in deck
    assert all(f".include {path}" in deck for path in INCLUDES)
    assert "set num_threads=1\noption temp=27\n" in deck
    assert "stop when time = 262u" in deck


def test_hold_deck_puts_each_bit_on_its_own_source():
    # 22 is 10110: bits 4, 2 and 1 set
    deck = vout_temp.hold_deck(TRIM, INCLUDES, 22, 70)
    assert source_levels(deck) == {4: 1.2, 3: 0, 2: 1.2, 1: 1.2, 0: 0}
    deck = vout_temp.hold_deck(TRIM, INCLUDES, 9, 0)
    assert source_levels(deck) == {4: 0, 3: 1.2, 2: 0, 1: 0, 0: 1.2}


def test_hold_deck_holds_the_clock_and_raises_done():
    deck = vout_temp.hold_deck(TRIM, INCLUDES, 16, 0)
    assert "vclock clksrc 0 dc 0\n" in deck
    assert not re.search(r"^\+ \{t\d\}", deck, re.MULTILINE)
    assert "vdone donesrc 0 pwl(0 0 150u 0 150.01u 1.2)" in deck
    assert "rclock clksrc clkin 1k" in deck and "xbufclock" in deck
    assert "option temp=0\n" in deck and "alter" not in deck


@pytest.mark.parametrize("code", [-1, 32])
def test_code_out_of_range_fails(code):
    with pytest.raises(BenchError):
        vout_temp.hold_deck(TRIM, INCLUDES, code, 27)


def test_trim_bench_without_sources_fails():
    with pytest.raises(BenchError):
        vout_temp.hold_deck(TRIM.replace("vtrim3 ", "vtrimx "), INCLUDES, 3, 27)
    with pytest.raises(BenchError):
        vout_temp.search_deck(TRIM.replace("ldo_analog.spice", "ldo_top.spice"), INCLUDES)


def test_error_known_answer():
    assert vout_temp.error_pct(1.236) == pytest.approx(3.0)
    assert vout_temp.error_pct(1.164) == pytest.approx(3.0)


def test_worst_in_both_orders_and_signs():
    assert vout_temp.worst({0.0: 1.21, 27.0: 1.2, 70.0: 1.185}) == (70.0, 1.185)
    assert vout_temp.worst({0.0: 1.185, 27.0: 1.2, 70.0: 1.21}) == (0.0, 1.185)
    assert vout_temp.worst({0.0: 1.19, 27.0: 1.2, 70.0: 1.215}) == (70.0, 1.215)
    with pytest.raises(BenchError):
        vout_temp.worst({})


def test_unsettled_vout_fails():
    assert vout_temp.settled(1.2001, 1.2003, 0) == 1.2003
    with pytest.raises(BenchError):
        vout_temp.settled(1.2000, 1.2010, 0)


def bench(tmp_path, monkeypatch, vouts, search_vout=1.2012, code="22"):
    cells = tmp_path / "pdk" / vout_temp.CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text("* cells\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    held = []

    def fake_ngspice(folder, deck, outputs):
        (output,) = outputs
        if output == "run.log":
            (folder / output).write_text(f"code = {code}\nvout_final_v = {search_vout}\n")
            return
        temp = float(re.search(r"option temp=(\S+)", deck)[1])
        held.append(source_levels(deck))
        vout = vouts[temp]
        (folder / output).write_text(f"vout_early = {vout}\nvout_late = {vout}\n")

    monkeypatch.setattr(vout_temp, "ngspice", fake_ngspice)
    return held


def figures(out):
    return dict(line.split(" = ") for line in out.splitlines())


def test_bench_known_answer(tmp_path, monkeypatch, capsys):
    held = bench(tmp_path, monkeypatch, {27.0: 1.2012, 0.0: 1.1856, 70.0: 1.2090})
    assert vout_temp.main() == 0
    result = figures(capsys.readouterr().out)
    assert float(result["vout_err_pct"]) == pytest.approx(1.2)
    assert float(result["worst_temp_c"]) == 0
    assert float(result["vout_span_mv"]) == pytest.approx(23.4)
    assert result["code"] == "22"
    assert held == [{4: 1.2, 3: 0, 2: 1.2, 1: 1.2, 0: 0}] * 3


def test_other_draw_at_27c_fails(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch, {27.0: 1.2052, 0.0: 1.2, 70.0: 1.2}, search_vout=1.2012)
    assert vout_temp.main() == 1
    assert capsys.readouterr().out == ""


def test_fractional_code_fails(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch, {27.0: 1.2012, 0.0: 1.2, 70.0: 1.2}, code="21.5")
    assert vout_temp.main() == 1


def test_missing_cells_fail(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch, {27.0: 1.2012, 0.0: 1.2, 70.0: 1.2})
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    assert vout_temp.main() == 1
    assert "missing" in capsys.readouterr().err
