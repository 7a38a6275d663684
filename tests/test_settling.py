import math

import numpy as np
import pytest

from analysis import AnalysisError
from analysis.settling import SettlingError, settling_time, tail_drift
from analysis.table import write_table
from support import figures, run_module

EDGE = 50e-9
END = 550e-9
FINAL_WINDOW = 50e-9
TAU = 5e-9


def first_order_step(step=255.0, tau=TAU, stop=600e-9):
    rng = np.random.default_rng(3)
    time = np.arange(0.0, stop, 0.05e-9)
    time[1:] += rng.uniform(-0.2, 0.2, len(time) - 1) * 0.05e-9
    time = np.union1d(time, [EDGE])
    current = np.where(time > EDGE, step * (1.0 - np.exp(-(time - EDGE) / tau)), 0.0)
    return time, current


def triangle(time, peak_time, height):
    return height * np.clip(1.0 - np.abs(time - peak_time) / 1e-9, 0.0, None)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_first_order_step_settles_at_tau_ln_step_over_band(sign):
    time, current = first_order_step()
    result = settling_time(time, sign * current, EDGE, END, FINAL_WINDOW, 0.5, 100.0)
    assert result.time == pytest.approx(TAU * math.log(255.0 / 0.5), abs=1e-12)
    assert result.initial == pytest.approx(0.0)
    assert result.final == pytest.approx(sign * 255.0)


@pytest.mark.parametrize("early, late", [(3.0, 1.0), (1.0, 3.0)])
def test_last_excursion_counts_not_the_largest(early, late):
    time, current = first_order_step()
    current = current + triangle(time, 150e-9, early) + triangle(time, 301e-9, late)
    result = settling_time(time, current, EDGE, END, FINAL_WINDOW, 0.5, 100.0)
    falling_edge = 301e-9 + (1.0 - 0.5 / late) * 1e-9
    assert result.time == pytest.approx(falling_edge - EDGE, abs=1e-12)


def test_dead_slow_and_uncovered_steps_fail():
    time, current = first_order_step()
    with pytest.raises(SettlingError, match="below the 100 uA minimum"):
        settling_time(time, 0.0 * current, EDGE, END, FINAL_WINDOW, 0.5, 100.0)

    time, current = first_order_step(tau=100e-9)
    with pytest.raises(SettlingError, match="not settled"):
        settling_time(time, current, EDGE, END, FINAL_WINDOW, 0.5, 100.0)

    time, current = first_order_step(stop=400e-9)
    with pytest.raises(AnalysisError, match="not inside the table"):
        settling_time(time, current, EDGE, END, FINAL_WINDOW, 0.5, 100.0)


def test_cli(tmp_path):
    time, current = first_order_step()
    write_table(tmp_path / "step.txt", {"time": time, "iout_ua": current + 0.2})
    args = ["--table", "step.txt", "--column", "iout_ua", "--edge", str(EDGE), "--end", str(END),
            "--final-window", str(FINAL_WINDOW), "--band", "0.5", "--min-step", "100"]

    done = run_module("analysis.settling", args, tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result) == ["time_ns", "final_ua", "initial_ua"]
    assert result["time_ns"] == pytest.approx(5.0 * math.log(255.0 / 0.5), abs=1e-3)
    assert result["final_ua"] == pytest.approx(255.2, abs=1e-6)
    assert result["initial_ua"] == pytest.approx(0.2, abs=1e-6)

    done = run_module("analysis.settling", [*args[:-1], "300"], tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "minimum" in done.stderr


@pytest.mark.parametrize("rate", [0.2e6, -0.2e6])
def test_tail_of_a_linear_drift(rate):
    time, current = first_order_step(stop=2.6e-6)
    current = current + rate * np.clip(time - EDGE, 0.0, None)
    drift = tail_drift(time, current, END, END + 2e-6, FINAL_WINDOW)
    assert drift == pytest.approx(abs(rate) * 2e-6, rel=1e-6)


def test_tail_needs_a_later_point_inside_the_table():
    time, current = first_order_step()
    with pytest.raises(SettlingError, match="not after the end"):
        tail_drift(time, current, END, END - 10e-9, FINAL_WINDOW)
    with pytest.raises(AnalysisError, match="not inside the table"):
        tail_drift(time, current, END, END + 1e-6, FINAL_WINDOW)


def test_cli_falling_step_with_tail_and_prefix(tmp_path):
    time, current = first_order_step(stop=2.6e-6)
    falling = 255.0 - current + 0.1e6 * np.clip(time - EDGE, 0.0, None)
    write_table(tmp_path / "step.txt", {"time": time, "iout_ua": falling})
    args = ["--table", "step.txt", "--edge", str(EDGE), "--end", str(END),
            "--final-window", str(FINAL_WINDOW), "--tail-at", str(END + 2e-6), "--prefix", "fall"]

    done = run_module("analysis.settling", args, tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result) == ["fall_time_ns", "fall_final_ua", "fall_initial_ua", "fall_tail_lsb"]
    assert result["fall_initial_ua"] == pytest.approx(255.0)
    assert result["fall_tail_lsb"] == pytest.approx(0.2, rel=1e-6)

    done = run_module("analysis.settling", [*args[:-4], "--tail-at", "500e-9"], tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "not after the end" in done.stderr
