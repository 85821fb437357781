"""Every post script must fail, and print no figure, on a missing, empty or garbled record."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

RECORDS = {
    "post_calibration.py": (["calibration.dat"], "garbled_wave.txt"),
    "post_cmpos.py": (["cmpos.txt"], "garbled_wave.txt"),
    "post_drift.py": (["drift.txt"], "garbled_drift.txt"),
    "post_linesens.py": (["linesens.txt"], "garbled_wave.txt"),
    "post_loadreg.py": (["loadreg.txt"], "garbled_load.txt"),
    "post_loadstep.py": (["loadstep.txt"], "garbled_load.txt"),
    "post_stab.py": (["stab.txt"], "garbled_stab.txt"),
    "post_startup.py": (["startup_slow.txt", "startup_fast.txt"], "garbled_wave.txt"),
}


def run(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, ROOT / "scripts" / script], env=env,
                          capture_output=True, text=True, cwd=folder)


@pytest.mark.parametrize("script", sorted(RECORDS))
@pytest.mark.parametrize("state", ["missing", "empty", "garbled"])
def test_bad_record_fails(tmp_path, script, state):
    names, garbled = RECORDS[script]
    for name in names:
        if state == "empty":
            (tmp_path / name).write_text("")
        elif state == "garbled":
            shutil.copy(CASES / garbled, tmp_path / name)
    result = run(script, tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
