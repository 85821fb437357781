import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import tag_figures

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "tag_figures.py"

LOG = """startup tt temp=0.0 vdd=1.5: t_settle_us=41.2, vref_v=0.601
row ref_startup_time, met on the schematic: 41.2 us (at most 100) at tt temp=0.0 vdd=1.5
Not a sign-off. Schematic of ldo_core, sky130_fd_sc_hd__buf_2; runs in build/signoff/ldo.sim.startup/spec
"""


MODEL_LOG = """model tt: vout_error_mv=0.016, code_model=14, code_transistor=14, beta=0.50008, offset_mv=0.041, fit_error_mv=0.067, override_error_mv=0.661, vout_code31_v=1.3852, lp_shift_model_mv=-0.02
row model_vout, met: 0.016 mV (at most 10) at tt
Not a sign-off. Schematic of ldo_ea, ldo_pass, ldo_cmp; runs in RUNS/spec
"""


def run_folder(tmp_path, netlists):
    """A signoff out folder holding the netlists of one run, and the log that names it."""
    folder = tmp_path / "runs"
    (folder / "netlists" / "kit").mkdir(parents=True)
    for name in netlists:
        (folder / "netlists" / name).write_text("* netlist\n")
    return folder


def tags(tmp_path, text, netlists):
    folder = run_folder(tmp_path, netlists)
    log = tmp_path / "sim.log"
    log.write_text(text.replace("build/signoff/ldo.sim.startup", str(folder)).replace("RUNS", str(folder)))
    out = subprocess.run([sys.executable, SCRIPT, log], capture_output=True, text=True, check=True).stdout
    return dict(line.split(" = ", 1) for line in out.splitlines())


def test_figures_keep_names_values_and_order():
    assert tag_figures.figures(LOG) == [
        ("startup", "tt temp=0.0 vdd=1.5", "t_settle_us", "41.2"),
        ("startup", "tt temp=0.0 vdd=1.5", "vref_v", "0.601"),
    ]


def test_schematic_cells_from_closing_line():
    assert tag_figures.schematic_cells(LOG) == {"ldo_core", "sky130_fd_sc_hd__buf_2"}
    assert tag_figures.schematic_cells(MODEL_LOG) == {"ldo_ea", "ldo_pass", "ldo_cmp"}
    extracted = LOG.replace("Schematic of ldo_core, sky130_fd_sc_hd__buf_2", "Extracted netlists")
    assert tag_figures.schematic_cells(extracted) == set()


def test_cli_prints_tagged_figures(tmp_path):
    out = tags(tmp_path, LOG, ["ldo_core.schematic.spice", "sky130_fd_sc_hd__buf_2.schematic.spice"])
    assert out["t_settle_us"] == "41.2  (schematic, tt temp=0.0 vdd=1.5)"


def test_extracted_core_among_schematics(tmp_path):
    text = LOG.replace("Schematic of ldo_core, sky130_fd_sc_hd__buf_2", "Schematic of sky130_fd_sc_hd__buf_2")
    out = tags(tmp_path, text, ["ldo_core.spice", "sky130_fd_sc_hd__buf_2.schematic.spice"])
    assert out["t_settle_us"] == "41.2  (extracted, tt temp=0.0 vdd=1.5)"


def test_model_bench_figures(tmp_path):
    netlists = ["ldo_core.spice", "ldo_ea.schematic.spice", "ldo_pass.schematic.spice", "ldo_cmp.schematic.spice"]
    out = tags(tmp_path, MODEL_LOG, netlists)
    assert out["vout_error_mv"] == "0.016  (model, tt)"
    assert out["code_model"] == "14  (model, tt)"
    assert out["code_transistor"] == "14  (extracted, tt)"
    # the divider's ratio comes from ldo_pass alone
    assert out["beta"] == "0.50008  (schematic, tt)"
    assert out["fit_error_mv"] == "0.067  (model, tt)"
    # the comparator's figures come from ldo_cmp alone
    assert out["offset_mv"] == "0.041  (schematic, tt)"
    # the override compares the model with ldo_top, whose VOUT is the transistors'
    assert out["override_error_mv"] == "0.661  (model, tt)"
    assert out["vout_code31_v"] == "1.3852  (extracted, tt)"
    assert out["lp_shift_model_mv"] == "-0.02  (model, tt)"


def test_model_bench_on_schematics(tmp_path):
    netlists = ["ldo_core.schematic.spice", "ldo_ea.schematic.spice", "ldo_pass.schematic.spice",
                "ldo_cmp.schematic.spice"]
    text = MODEL_LOG.replace("Schematic of ldo_ea", "Schematic of ldo_core, ldo_ea")
    out = tags(tmp_path, text, netlists)
    assert out["code_transistor"] == "14  (schematic, tt)"
    assert out["vout_error_mv"] == "0.016  (model, tt)"


def test_missing_netlists_fail(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text(MODEL_LOG.replace("RUNS", str(tmp_path / "none")))
    result = subprocess.run([sys.executable, SCRIPT, log], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no netlists" in result.stderr


@pytest.mark.parametrize("text", ["", "garbage\nmore garbage\n", LOG.splitlines()[0] + "\n"])
def test_garbled_log_fails(tmp_path, text):
    log = tmp_path / "sim.log"
    log.write_text(text)
    result = subprocess.run([sys.executable, SCRIPT, log], capture_output=True, text=True)
    assert result.returncode != 0


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / "none.log"], capture_output=True, text=True)
    assert result.returncode != 0


def test_sampled_run_keeps_range_and_sigma():
    text = ("cmpos tt mismatch: offset_mv=-3.4111..3.0442(sigma 1.98), kick_mv=3.6746..3.7141(sigma 0.0134), "
            "undecided=0\n")
    rows = tag_figures.figures(text)
    assert rows == [
        ("cmpos", "tt mismatch", "offset_mv", "-3.4111..3.0442 (sigma 1.98)"),
        ("cmpos", "tt mismatch", "kick_mv", "3.6746..3.7141 (sigma 0.0134)"),
        ("cmpos", "tt mismatch", "undecided", "0"),
    ]
