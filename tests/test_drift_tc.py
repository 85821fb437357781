import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import drift_tc  # noqa: E402
import res_tc  # noqa: E402
from model_bench import BenchError  # noqa: E402

# VIN's peak, then the highest and lowest of vref, r1t and r2t
EXTREMES = "1.8 0.61 0 0.09 0 0.12 0"

NETLIST = """\
.subckt ldo_core vin vout vss
X1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=100
X2 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_drift_bench_circuit_and_temperatures():
    title, circuit, temps = drift_tc.drift_bench(drift_tc.DRIFT_DECK.read_text())
    assert temps == [0, 10, 20, 27, 40, 50, 60, 70]
    assert "ldo_core" in circuit and ".control" not in circuit
    assert title.startswith("vref drift")


def test_drift_bench_without_temperatures_fails():
    with pytest.raises(BenchError):
        drift_tc.drift_bench("title\nxdut a b c ldo_core\n.control\ntran 1u 10u\n.endc\n")


def test_deck_holds_its_temperature_and_includes():
    text = drift_tc.deck("title", "xdut vin ldo_core\n", "/h/header.spice", "/n/cells.spice", 70)
    assert text.splitlines()[:3] == ["title", ".include /h/header.spice", ".include /n/cells.spice"]
    assert "option temp=70" in text and text.rstrip().endswith(".end")


def test_point_read_back(tmp_path):
    (tmp_path / "vref.txt").write_text(f"40 0.6012 0.6075 {EXTREMES}\n")
    assert drift_tc.read_point(tmp_path / "vref.txt", 40)[:4] == [40, 0.6012, 0.6075, 1.8]


@pytest.mark.parametrize("text", ["", "40 0.6012\n", "40 0.6012 0.6075\n", f"40 0.6012 nan {EXTREMES}\n",
                                  f"40 0.6012 garbled {EXTREMES}\n", f"50 0.6 0.61 {EXTREMES}\n"])
def test_bad_point_fails(tmp_path, text):
    (tmp_path / "vref.txt").write_text(text)
    with pytest.raises(BenchError):
        drift_tc.read_point(tmp_path / "vref.txt", 40)


def test_missing_point_fails(tmp_path):
    with pytest.raises(BenchError):
        drift_tc.read_point(tmp_path / "vref.txt", 40)


def fake_ngspice(folder, deck, outputs):
    """Vref of 0.6 V times the resistor's length over 100 um, so the drift is the coefficient's."""
    length = float(re.search(r"l=(\S+)", (folder / "cells.spice").read_text())[1])
    temp = float(re.search(r"option temp=(\S+)", deck)[1])
    (output,) = outputs
    (folder / output).write_text(f"{temp:g} {0.6 * length / 100:.7f} {0.6065 * length / 100:.7f} {EXTREMES}\n")


def run_main(tmp_path, monkeypatch, capsys):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(drift_tc, "ngspice", fake_ngspice)
    status = drift_tc.main()
    out = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in out.splitlines())


def expected_ppm(tc1):
    temps = np.array([0, 10, 20, 27, 40, 50, 60, 70], dtype=float)
    vref = 0.6 * np.array([res_tc.factor(t, tc1, res_tc.TC2) for t in temps])
    return (vref.max() - vref.min()) / (vref.mean() * 70) * 1e6


def test_both_coefficient_sets_known_answer(tmp_path, monkeypatch, capsys):
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    # about 1400 and 2400 ppm/C: the kit's and the other set's tc1 over 0 to 70 C
    assert float(figures["vref_tc_ppm"]) == pytest.approx(expected_ppm(res_tc.TC1), rel=1e-3)
    assert float(figures["vref_tc_combined_ppm"]) == pytest.approx(expected_ppm(res_tc.TC1_COMBINED), rel=1e-3)
    assert float(figures["vref_tc_combined_ppm"]) > 1.5 * float(figures["vref_tc_ppm"])
    assert float(figures["lsb_27c_mv"]) == pytest.approx(6.5 * res_tc.factor(27), rel=1e-3)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.setenv("SIGNOFF_HEADER", "/tmp/header.spice")
    assert drift_tc.main() == 1
    assert capsys.readouterr().out == ""


def test_failed_run_fails(tmp_path, monkeypatch, capsys):
    def silent(folder, deck, output):
        pass
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(drift_tc, "ngspice", silent)
    assert drift_tc.main() == 1
    assert Path(tmp_path / "vref_tc" / "0c" / "cells.spice").is_file()


@pytest.mark.parametrize("extremes", ["1.8 0.61 0 1.97e7 0 0.12 0", "1.8 0.61 0 0.09 -0.4 0.12 0",
                                      "1.8 0.61 0 0.09 0 1.95 0"])
def test_run_beyond_the_supply_fails(tmp_path, monkeypatch, capsys, extremes):
    # one multiplier node on a false point at 60 C only
    def false_point(folder, deck, outputs):
        fake_ngspice(folder, deck, outputs)
        if "option temp=60" in deck:
            path = folder / outputs[0]
            path.write_text(" ".join(path.read_text().split()[:3]) + f" {extremes}\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(drift_tc, "ngspice", false_point)
    assert drift_tc.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "outside the supply" in captured.err


def test_deck_starts_from_zero():
    text = drift_tc.deck("title", "xdut vin ldo_core\n", "/h/header.spice", "/n/cells.spice", 60)
    assert re.search(r"^tran \S+ \S+ uic$", text, re.MULTILINE)
