import subprocess
import sys

from support import ROOT

CASES = ROOT / "tests" / "cases"


def run_table(*folders):
    return subprocess.run(
        [sys.executable, "corners/table.py", *(str(CASES / folder / "spec") for folder in folders)],
        cwd=ROOT, capture_output=True, text=True,
    )


def test_worst_magnitude_per_corner_in_either_order():
    done = run_table("crossing_run")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "| row | unit | ss_hot | ff_hot_low |" in lines
    assert "| core_node | V | 0.71 | 0.78 |" in lines
    assert "| compliance | LSB | -0.05 | 0.03 |" in lines
    assert "| core node | at most 1.0 | met |" in lines


def test_run_without_figures_fails():
    done = run_table("crossing_empty")
    assert done.returncode != 0
    assert "no figures" in done.stderr

    done = run_table("no_such_run")
    assert done.returncode != 0
