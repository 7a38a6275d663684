import re
from pathlib import Path

import numpy as np
import pytest

from model import staircase
from model.blocks import ROOT, SimulationError
from model.dac import CELL_WEIGHTS, ModelError, selection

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


def levels_at_step_ends(text, cell, steps=staircase.STEPS, hold=1.0, edge=1e-3):
    """The level of one control source just before the end of each step, from its PWL text."""
    joined = re.sub(r"\n\+ ?", " ", text)
    match = re.search(rf"^vd{cell} dsrc{cell} 0 pwl\((.*?)\)$", joined, re.MULTILINE)
    values = [pwl_value(token, hold, edge) for token in match.group(1).split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    ends = (np.arange(steps) + 1) * hold - 10 * edge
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


# CODE STAIRCASE
@pytest.mark.parametrize("cell", [0, 3, 4, 18])
def test_code_sources_step_through_the_codes(cell):
    text = staircase.code_sources()
    assert np.array_equal(levels_at_step_ends(text, cell, steps=256), selection()[:, cell])


def test_code_sources_start_at_code_0_and_turn_the_first_unary_cell_on_at_code_16():
    joined = re.sub(r"\n\+ ?", " ", staircase.code_sources())
    assert "vd0 dsrc0 0 pwl( 0 0 {1*hold} 0 {1*hold+edge} {vdd} {2*hold} {vdd} {2*hold+edge} 0" in joined
    assert "vd4 dsrc4 0 pwl( 0 0 {16*hold} 0 {16*hold+edge} {vdd} )" in joined


def test_committed_code_controls_match_the_generator():
    committed = (ROOT / "benches" / "include" / "code_staircase.spice").read_text()
    assert committed.splitlines()[0] == f"* Written by {staircase.CODE_CONTROLS_COMMAND}"
    assert committed == staircase.code_sources()


def test_write_codes_writes_the_code_controls(tmp_path):
    path = tmp_path / "controls.spice"
    assert staircase.main(["--write-codes", str(path)]) == 0
    assert path.read_text() == staircase.code_sources()


def check_code_case(name, capsys):
    folder = CASES / name
    status = staircase.main(["--table", str(folder / "core_node_steps.dat"), "--log", str(folder / "run.log")])
    return status, capsys.readouterr()


def test_complete_code_table_passes(capsys):
    status, output = check_code_case("code_staircase_complete", capsys)
    assert status == 0
    assert output.out.strip() == "staircase_steps = 256"


@pytest.mark.parametrize(
    "case, message",
    [
        ("code_staircase_cut_short", "200 steps, expected 256"),
        ("code_staircase_stopped", "stopped at 0.002555 s"),
    ],
)
def test_incomplete_code_staircase_fails_the_bench(case, message, capsys):
    status, output = check_code_case(case, capsys)
    assert status == 1
    assert output.out == ""
    assert message in output.err


def test_agreement_table_is_refused_as_a_code_staircase(capsys):
    folder = CASES / "staircase_complete"
    status = staircase.main(["--table", str(folder / "agreement_steps.dat"), "--log", str(folder / "agreement.log")])
    assert status == 1
    assert "276 steps, expected 256" in capsys.readouterr().err


def test_missing_code_table_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text("staircase_stop_s = 2.56e-03\nstaircase_end_s = 2.56e-03\n")
    status = staircase.main(["--table", str(tmp_path / "core_node_steps.dat"), "--log", str(tmp_path / "run.log")])
    assert status == 1
    assert "no such file" in capsys.readouterr().err


def test_missing_log_fails(capsys):
    folder = CASES / "code_staircase_complete"
    status = staircase.main(["--table", str(folder / "core_node_steps.dat"), "--log", str(folder / "absent.log")])
    assert status == 1
    assert "absent.log" in capsys.readouterr().err
