import numpy as np
import pytest

from analysis import AnalysisError
from analysis.linearity import LinearityError
from analysis.ramp import ramp_figures, sample_codes
from analysis.table import read_table, write_table
from analysis.waveform import window_average
from support import figures, run_module

FIRST_EDGE = 40e-9
PERIOD = 500e-9
WINDOW = 50e-9


def staircase(currents, tau=5e-9, step=0.7e-9):
    # Each code settles exponentially from the previous one after its edge. The grid is
    # jittered and holds every edge, as ngspice places a time point on each source breakpoint.
    rng = np.random.default_rng(7)
    edges = FIRST_EDGE + np.arange(len(currents) + 1) * PERIOD
    time = np.arange(0.0, edges[-1], step)
    time[1:] += rng.uniform(-0.3, 0.3, len(time) - 1) * step
    time = np.union1d(time[time < edges[-1]], edges)
    code = np.clip(np.floor((time - FIRST_EDGE) / PERIOD).astype(int), -1, len(currents) - 1)
    levels = np.concatenate(([300.0], currents))
    since_edge = time - (FIRST_EDGE + code * PERIOD)
    current = levels[code + 1] + (levels[code] - levels[code + 1]) * np.exp(-since_edge / tau)
    current[code < 0] = levels[0]
    return time, current


def test_window_average_interpolates_the_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert window_average(time, np.array([0.0, 0.0, 2.0, 2.0]), 0.5, 2.5) == pytest.approx(1.0)
    uneven = np.array([0.0, 0.1, 0.15, 0.9, 1.7, 3.0])
    assert window_average(uneven, 4.0 * uneven, 0.3, 2.2) == pytest.approx(5.0)


def test_bent_ramp_gives_known_inl_and_dnl():
    currents = 10.0 + np.arange(256.0)
    currents[100] += 0.3
    currents[101] += 0.1
    time, current = staircase(currents)

    samples, result = ramp_figures(time, current, FIRST_EDGE, PERIOD, 256, WINDOW)
    result = dict(result)
    assert samples == pytest.approx(currents, abs=1e-9)
    assert result["inl_max_lsb"] == pytest.approx(0.3)
    assert result["dnl_max_lsb"] == pytest.approx(0.3)
    assert result["inl_worst_code"] == 100
    assert result["dnl_worst_code"] == 100
    assert result["fs_ua"] == pytest.approx(265.0)
    assert result["zero_ua"] == pytest.approx(10.0)
    assert result["lsb_ua"] == pytest.approx(1.0)


@pytest.mark.parametrize(
    "bends, worst_code",
    [
        ({10: 0.4, 50: -0.2}, 10),
        ({10: 0.2, 50: -0.4}, 50),
    ],
)
def test_larger_bend_is_reported_in_either_order(bends, worst_code):
    currents = np.arange(64.0)
    for code, bend in bends.items():
        currents[code] += bend
    time, current = staircase(currents)
    result = dict(ramp_figures(time, current, FIRST_EDGE, PERIOD, 64, WINDOW)[1])
    assert result["inl_max_lsb"] == pytest.approx(0.4)
    assert result["inl_worst_code"] == worst_code


def test_window_before_the_edge_not_after():
    # Averaging just after each edge would catch the previous code's tail.
    time, current = staircase(np.arange(16.0) * 16, tau=20e-9)
    samples = sample_codes(time, current, FIRST_EDGE, PERIOD, 16, WINDOW)
    assert samples == pytest.approx(np.arange(16.0) * 16, abs=1e-6)


def test_dead_dac_and_short_table_fail():
    time, current = staircase(np.full(16, 3.0))
    with pytest.raises(LinearityError, match="dead or reversed"):
        ramp_figures(time, current, FIRST_EDGE, PERIOD, 16, WINDOW)

    time, current = staircase(np.arange(16.0))
    keep = time < time[-1] - 20e-9
    with pytest.raises(AnalysisError, match="code 15"):
        sample_codes(time[keep], current[keep], FIRST_EDGE, PERIOD, 16, WINDOW)


def test_cli_prints_figures_and_writes_samples(tmp_path):
    currents = 2.0 + np.arange(16.0)
    currents[5] -= 0.2
    time, current = staircase(currents)
    write_table(tmp_path / "ramp.txt", {"time": time, "iout_ua": current})
    args = ["--table", "ramp.txt", "--column", "iout_ua", "--first-edge", str(FIRST_EDGE),
            "--period", str(PERIOD), "--codes", "16", "--window", str(WINDOW)]

    done = run_module("analysis.ramp", [*args, "--write", "samples.txt"], tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result) == ["inl_max_lsb", "dnl_max_lsb", "inl_worst_code", "dnl_worst_code",
                            "fs_ua", "zero_ua", "lsb_ua"]
    assert result["inl_max_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert result["inl_worst_code"] == 5
    assert result["fs_ua"] == pytest.approx(17.0, abs=1e-6)
    assert result["zero_ua"] == pytest.approx(2.0, abs=1e-6)
    saved = read_table(tmp_path / "samples.txt", ["code", "iout_ua"])
    assert saved["code"] == pytest.approx(np.arange(16))
    assert saved["iout_ua"] == pytest.approx(currents, abs=1e-6)

    done = run_module("analysis.ramp", [*args[:-4], "--codes", "17", "--window", str(WINDOW)],
                      tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "before the window of code 16" in done.stderr
