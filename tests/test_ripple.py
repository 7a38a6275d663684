import numpy as np
import pytest

from analysis import AnalysisError
from analysis.ripple import RippleError, ripple_deviation
from analysis.table import write_table
from support import figures, run_module

FREQUENCY = 1e6


def rippled(amplitude=0.07, mean=128.0):
    time = np.arange(0.0, 5e-6, 1e-9)
    return time, mean + amplitude * np.sin(2 * np.pi * FREQUENCY * time)


def test_sine_amplitude_is_the_deviation():
    time, current = rippled()
    current[time < 0.5e-6] += 5.0
    deviation, mean = ripple_deviation(time, current, 1e-6, 3e-6)
    assert deviation == pytest.approx(0.07, rel=1e-4)
    assert mean == pytest.approx(128.0, abs=1e-9)


@pytest.mark.parametrize("early, late", [(-0.5, 0.3), (0.3, -0.5)])
def test_larger_excursion_wins_in_either_order(early, late):
    time, current = rippled(amplitude=0.0)
    current[1500] += early
    current[2500] += late
    deviation, _ = ripple_deviation(time, current, 1e-6, 3e-6)
    assert deviation == pytest.approx(0.5, abs=1e-3)


def test_window_outside_or_too_sparse_fails():
    time, current = rippled()
    with pytest.raises(AnalysisError, match="not inside the table"):
        ripple_deviation(time, current, 4e-6, 6e-6)
    with pytest.raises(RippleError, match="need at least 20"):
        ripple_deviation(time, current, 1e-6, 1.01e-6)


def test_cli(tmp_path):
    time, current = rippled(amplitude=0.04, mean=255.0)
    write_table(tmp_path / "ripple.txt", {"time": time, "iout_ua": current})

    args = ["--table", "ripple.txt", "--column", "iout_ua", "--prefix", "ripple_fs"]
    done = run_module("analysis.ripple", [*args, "--start", "1e-6", "--stop", "4e-6"], tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result) == ["ripple_fs_lsb", "ripple_fs_mean_ua"]
    assert result["ripple_fs_lsb"] == pytest.approx(0.04, rel=1e-3)
    assert result["ripple_fs_mean_ua"] == pytest.approx(255.0, abs=1e-6)

    done = run_module("analysis.ripple", [*args, "--start", "3e-6", "--stop", "6e-6"], tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "not inside the table" in done.stderr
