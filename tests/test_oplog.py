import pytest

from analysis.oplog import OperatingPointError, count_fallbacks
from support import run_module

CLEAN = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n"
FALLEN = CLEAN + "Warning: gmin stepping failed\nTransient op started\nTransient op finished successfully\n"


def test_clean_log_counts_zero():
    assert count_fallbacks(CLEAN) == 0


def test_each_fallback_message_counts():
    assert count_fallbacks(FALLEN) == 2
    assert count_fallbacks(FALLEN + FALLEN) == 4


def test_log_without_analysis_fails():
    with pytest.raises(OperatingPointError):
        count_fallbacks("Error: no such vector\n")


def test_cli(tmp_path):
    (tmp_path / "run.log").write_text(FALLEN)
    done = run_module("analysis.oplog", [], tmp_path)
    assert done.returncode == 0
    assert done.stdout.strip() == "op_fallbacks = 2"


def test_cli_missing_log_fails(tmp_path):
    done = run_module("analysis.oplog", [], tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
