import os
import subprocess
import sys
from pathlib import Path

import pytest

from analysis.oplog import OperatingPointError, count_fallbacks

ROOT = Path(__file__).resolve().parents[1]
CLEAN = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n"
FALLEN = CLEAN + "Warning: gmin stepping failed\nTransient op started\nTransient op finished successfully\n"


def run_oplog(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "analysis.oplog"], cwd=ROOT, env=env, capture_output=True, text=True)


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
    done = run_oplog(tmp_path)
    assert done.returncode == 0
    assert done.stdout.strip() == "op_fallbacks = 2"


def test_cli_missing_log_fails(tmp_path):
    done = run_oplog(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
