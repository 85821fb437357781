import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_counts

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "logic_counts.py"
CASES = Path(__file__).resolve().parent / "cases"
BENCH_LOG = CASES / "logic_bench.log"
RESET_LOG = CASES / "logic_reset.log"


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)


def test_bench_count_is_read():
    assert logic_counts.counts(BENCH_LOG.read_text(), ["failures"]) == [("failures", 3)]


def test_counts_keep_their_own_values_in_either_order():
    text = RESET_LOG.read_text()
    both = ["unknown_outputs", "unknown_outputs_reset_from_start"]
    assert logic_counts.counts(text, both) == [("unknown_outputs", 0), ("unknown_outputs_reset_from_start", 7)]
    assert logic_counts.counts(text, both[::-1]) == [("unknown_outputs_reset_from_start", 7), ("unknown_outputs", 0)]


def test_cli_prints_counts_and_failure_messages():
    result = run(BENCH_LOG, "failures")
    assert result.returncode == 0
    assert result.stdout == "failures = 3\n"
    assert result.stderr.count("FAIL ") == 3


def test_other_counts_are_not_taken():
    text = "searches = 289\nfailures_before = 4\n"
    with pytest.raises(ValueError, match="no count for failures"):
        logic_counts.counts(text, ["failures"])


@pytest.mark.parametrize("line", ["failures = -1", "failures = 1.5", "failures = two", "failures = "])
def test_garbled_count_fails(tmp_path, line):
    log = tmp_path / "bench.log"
    log.write_text(f"searches = 289\n{line}\n")
    assert run(log, "failures").returncode != 0


def test_count_printed_twice_fails(tmp_path):
    log = tmp_path / "bench.log"
    log.write_text("failures = 0\nfailures = 2\n")
    assert run(log, "failures").returncode != 0


def test_missing_count_fails(tmp_path):
    log = tmp_path / "reset.log"
    log.write_text(RESET_LOG.read_text().replace("unknown_outputs = 0\n", ""))
    result = run(log, "unknown_outputs", "unknown_outputs_reset_from_start")
    assert result.returncode != 0
    assert result.stdout == ""


def test_empty_or_missing_log_fails(tmp_path):
    empty = tmp_path / "empty.log"
    empty.write_text("")
    assert run(empty, "failures").returncode != 0
    assert run(tmp_path / "none.log", "failures").returncode != 0
