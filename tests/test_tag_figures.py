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


def test_figures_keep_names_values_and_order():
    assert tag_figures.figures(LOG) == [
        ("tt temp=0.0 vdd=1.5", "t_settle_us", "41.2"),
        ("tt temp=0.0 vdd=1.5", "vref_v", "0.601"),
    ]


def test_schematic_and_extracted_tags():
    assert tag_figures.netlist_tag(LOG) == "schematic"
    extracted = LOG.replace("Schematic of ldo_core", "Extracted ldo_core")
    assert tag_figures.netlist_tag(extracted) == "extracted"


def test_cli_prints_tagged_figures(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text(LOG)
    out = subprocess.run([sys.executable, SCRIPT, log], capture_output=True, text=True, check=True).stdout
    assert "t_settle_us = 41.2  (schematic, tt temp=0.0 vdd=1.5)" in out


@pytest.mark.parametrize("text", ["", "garbage\nmore garbage\n", LOG.splitlines()[0] + "\n"])
def test_garbled_log_fails(tmp_path, text):
    log = tmp_path / "sim.log"
    log.write_text(text)
    result = subprocess.run([sys.executable, SCRIPT, log], capture_output=True, text=True)
    assert result.returncode != 0


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / "none.log"], capture_output=True, text=True)
    assert result.returncode != 0
