import shutil

import pytest

from support import ROOT, run_module

CASES = ROOT / "tests" / "cases"


def copy_run(tmp_path):
    runs = tmp_path / "spec"
    shutil.copytree(CASES / "ripple_paths_run", runs)
    return runs


def make_table(tmp_path, runs, corners="tt,slow,fast"):
    out = tmp_path / "ripple_paths.md"
    done = run_module("analysis.ripple_paths", ["--runs", str(runs), "--corners", corners, "--out", str(out)], tmp_path)
    return done, out


def rows(text):
    return [line for line in text.splitlines() if line.startswith("| 1") or line.startswith("| 2")]


def test_table_places_each_figure_by_code_and_corner(tmp_path):
    done, out = make_table(tmp_path, copy_run(tmp_path))
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert text.splitlines()[0].startswith("Written by `make ripple-paths`")
    assert "| code | path | tt | slow | fast |" in text

    # The fast table lists code 255 first, so a positional reading would swap the codes.
    assert rows(text) == [
        "| 128 | bias block VDD, through VDDF | 0.0043 | 0.015 | 0.0041 |",
        "| 128 | protection block VDD | 0 | 0 | 0 |",
        "| 128 | logic levels into the drivers | 7.3e-06 | 9.1e-06 | 6.2e-06 |",
        "| 128 | all paths together, AC | 0.0043 | 0.015 | 0.0041 |",
        "| 128 | ripple bench, transient | 0.0041 | 0.015 | 0.0042 |",
        "| 255 | bias block VDD, through VDDF | 0.0066 | 0.027 | 0.0072 |",
        "| 255 | protection block VDD | 0 | 0 | 0 |",
        "| 255 | logic levels into the drivers | 2.7e-05 | 3.3e-05 | 2.2e-05 |",
        "| 255 | all paths together, AC | 0.0066 | 0.027 | 0.0072 |",
        "| 255 | ripple bench, transient | 0.0069 | 0.027 | 0.0074 |",
    ]


def test_corner_order_follows_the_request(tmp_path):
    done, out = make_table(tmp_path, copy_run(tmp_path), corners="fast,tt")
    assert done.returncode == 0, done.stderr
    assert "| 255 | bias block VDD, through VDDF | 0.0072 | 0.0066 |" in out.read_text()


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("change, message", [
    (lambda runs: (runs / "ripple_paths" / "slow" / "ripple_paths.dat").unlink(), "no such file"),
    (lambda runs: edit(runs / "ripple_paths" / "tt" / "ripple_paths.dat", "6.6000000000e-03", "6.6e-0x"),
     "not a number"),
    (lambda runs: edit(runs / "ripple_paths" / "tt" / "ripple_paths.dat", "2.5500000000e+02", "2.5600000000e+02"),
     "unexpected or repeated code 256"),
    (lambda runs: edit(runs / "ripple_paths" / "slow" / "ripple_paths.dat", "2.5390000000e+02", "1.2000000000e+01"),
     "code 255 sinks 12 uA"),
    (lambda runs: edit(runs / "ripple_paths" / "fast" / "ripple_paths.dat", "7.2000000000e-03", "-7.200000000e-03"),
     "negative magnitude"),
    (lambda runs: edit(runs / "values.csv", "ripple_full,slow,0.027", "ripple_rating,slow,0.027"),
     "0 values of ripple_full at slow"),
    (lambda runs: edit(runs / "values.csv", "ripple_mid,tt,0.0041", "ripple_mid,tt,nan"),
     "ripple_mid at tt is nan"),
])
def test_missing_or_garbled_run_fails_and_writes_nothing(tmp_path, change, message):
    runs = copy_run(tmp_path)
    change(runs)
    done, out = make_table(tmp_path, runs)
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()
