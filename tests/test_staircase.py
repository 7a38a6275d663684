import re
from pathlib import Path

import numpy as np
import pytest

from model import staircase
from model.blocks import SimulationError
from model.dac import CELL_WEIGHTS, ModelError

CASES = Path(__file__).resolve().parent / "cases"


def read_case(name):
    folder = CASES / name
    return staircase.read_steps(folder, (folder / "agreement.log").read_text())


# STEPS
def test_steps_are_all_off_then_each_cell_alone_then_the_codes():
    currents = staircase.step_switches() @ CELL_WEIGHTS
    assert len(currents) == staircase.STEPS == 276
    assert np.array_equal(currents[:20], np.concatenate([[0], CELL_WEIGHTS]))
    assert np.array_equal(currents[20:], np.arange(256))


def pwl_value(token, hold, edge):
    if token == "{vdd}":
        return 1.0
    match = re.fullmatch(r"\{(\d+)\*hold(\+edge)?\}", token)
    if match:
        return int(match.group(1)) * hold + (edge if match.group(2) else 0.0)
    return float(token)


def levels_at_step_ends(text, cell, hold=1.0, edge=1e-3):
    """The level of one control source just before the end of each step, from its PWL text."""
    joined = re.sub(r"\n\+ ?", " ", text)
    match = re.search(rf"^vd{cell} dsrc{cell} 0 pwl\((.*?)\)$", joined, re.MULTILINE)
    values = [pwl_value(token, hold, edge) for token in match.group(1).split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    ends = (np.arange(staircase.STEPS) + 1) * hold - 10 * edge
    return np.interp(ends, times, levels)


@pytest.mark.parametrize("cell", [0, 3, 4, 18])
def test_control_sources_follow_the_steps(cell):
    text = staircase.control_sources()
    assert np.array_equal(levels_at_step_ends(text, cell), staircase.step_switches()[:, cell])


def test_control_edges_start_at_the_step_and_take_one_edge():
    text = staircase.control_sources()
    # Cell 3 (8 uA) turns on at step 4, alone, and off again at step 5.
    joined = re.sub(r"\n\+ ?", " ", text)
    assert "{4*hold} 0 {4*hold+edge} {vdd} {5*hold} {vdd} {5*hold+edge} 0" in joined


# TABLE CHECK
def test_complete_table_gives_the_known_currents():
    alone, codes = read_case("staircase_complete")
    assert alone[0] == pytest.approx(0.25)
    assert np.allclose(alone[1:], CELL_WEIGHTS + 0.25)
    assert alone[4] == pytest.approx(8.25)
    assert np.allclose(codes, np.arange(256) + 0.25)


@pytest.mark.parametrize(
    "case, message",
    [
        ("staircase_cut_short", "150 steps"),
        ("staircase_stopped", "stopped at"),
        ("staircase_missing_step", "step 101 where step 100"),
        ("staircase_repeated_step", "step 100 where step 101"),
        ("staircase_early_samples", "not at the end of its hold"),
    ],
)
def test_incomplete_staircase_fails(case, message):
    with pytest.raises(ModelError, match=message):
        read_case(case)


def test_garbled_table_fails():
    with pytest.raises(SimulationError, match="not a number"):
        read_case("staircase_garbled")


def test_log_without_the_end_time_fails():
    with pytest.raises(SimulationError, match="staircase_end_s"):
        read_case("staircase_no_end")


def test_missing_table_fails(tmp_path):
    (tmp_path / "agreement.log").write_text("staircase_stop_s = 8.28e-04\nstaircase_end_s = 8.28e-04\n")
    with pytest.raises(SimulationError, match="no such file"):
        staircase.read_steps(tmp_path, (tmp_path / "agreement.log").read_text())
