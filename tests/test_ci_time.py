import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import ci_time  # noqa: E402

START = 1_700_000_000.0


def logged_run(folder, name, start, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{name}.log.cmd"
    log = folder / f"{name}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (START + start, START + start))
    os.utime(log, (START + start + seconds, START + start + seconds))


def report(folder, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    checks = {name: {"status": "pass", "seconds": value} for name, value in seconds.items()}
    (folder / "report.json").write_text(json.dumps({"checks": checks}))


def whole_run(root):
    dac = root / "dac"
    report(dac, {"spec": 150.0, "faults": 40.0})
    logged_run(dac / "spec" / "ramp" / "tt", "run", 0, 600)
    logged_run(dac / "spec" / "ramp" / "tt", "post", 600, 6)
    logged_run(dac / "spec" / "core_node" / "slow_vddh_3.6_sample_2", "run", 10, 120)
    fault = dac / "faults" / "short_bleeder"
    logged_run(fault, "patch", 0, 1)
    logged_run(fault, "run", 1, 1000)
    report(fault / "run", {"spec": 30.0})
    logged_run(fault / "run" / "spec" / "zero_code" / "fast_temp_85_vddh_3.6", "run", 2, 30)
    cell = root / "cell"
    report(cell, {"drc": 9.0})
    logged_run(cell / "drc", "front", 0, 9)
    return root


def test_runs_are_summed_once_and_the_nested_fault_run_is_passed_over(tmp_path):
    runs, walls = ci_time.collect(whole_run(tmp_path))
    assert sum(run.seconds for run in runs) == pytest.approx(600 + 6 + 120 + 1 + 30 + 9)
    assert walls == {"dac": pytest.approx(190.0), "cell": pytest.approx(9.0)}
    ramp = [run for run in runs if run.bench == "ramp"]
    assert len(ramp) == 1 and ramp[0].seconds == pytest.approx(606)


def test_folder_names_give_corner_sample_and_fault(tmp_path):
    runs, _ = ci_time.collect(whole_run(tmp_path))
    described = {(run.bench, run.where, run.sample, run.fault) for run in runs}
    assert ("core_node", "slow vddh=3.6", "2", "") in described
    assert ("zero_code", "fast temp=85 vddh=3.6", "", "short_bleeder") in described
    assert ("patch and build", "", "", "short_bleeder") in described


def test_rendered_table_lists_every_run_and_the_sum(tmp_path):
    text = ci_time.render(*ci_time.collect(whole_run(tmp_path)), 1500, "the test run")
    assert "| wall time of make test | 25.0 |" in text
    assert "| sum of all run times | 12.8 |" in text
    assert "| dac | spec | ramp | tt |  |  | 10.1 |" in text
    every_run = text.split("## Every run")[1]
    assert every_run.count("| dac | spec |") == 3


def test_wall_time_comes_from_the_ci_log(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text("PASS spec\nci: make test took 1432 s\nsignoff/pending:\n")
    assert ci_time.read_wall(log) == 1432
    log.write_text("ci: make test took s\n")
    with pytest.raises(ci_time.TimeTableError, match="no 'ci: make test took"):
        ci_time.read_wall(log)


def test_log_that_ends_before_its_command_fails(tmp_path):
    root = whole_run(tmp_path)
    log = root / "dac" / "spec" / "ramp" / "tt" / "run.log"
    os.utime(log, (START - 5, START - 5))
    with pytest.raises(ci_time.TimeTableError, match="ends before"):
        ci_time.collect(root)


def test_missing_log_or_report_fails(tmp_path):
    root = whole_run(tmp_path)
    (root / "dac" / "spec" / "ramp" / "tt" / "post.log").unlink()
    with pytest.raises(ci_time.TimeTableError, match="wrote no post.log"):
        ci_time.collect(root)
    with pytest.raises(ci_time.TimeTableError, match="no configuration"):
        ci_time.collect(tmp_path / "nothing")


def test_garbled_report_and_run_folder_fail(tmp_path):
    root = whole_run(tmp_path)
    (root / "cell" / "report.json").write_text("{not json")
    with pytest.raises(ci_time.TimeTableError, match="not a signoff report"):
        ci_time.collect(root)
    root = whole_run(tmp_path / "second")
    logged_run(root / "dac" / "spec" / "ramp" / "Weird-Folder", "run", 0, 5)
    with pytest.raises(ci_time.TimeTableError, match="has no corner"):
        ci_time.collect(root)


def test_command_fails_without_output(tmp_path):
    assert ci_time.main([str(tmp_path), "--run", "nothing"]) == 1


# A parameter name may hold an underscore and its value a minus sign, as in the source power run.
def test_parameter_names_with_underscores_and_negative_values():
    relative = Path("spec") / "power" / "tt_electrode_offset_-1.55_pol_1"
    assert ci_time.describe("sustain_sink", relative) == ("spec", "power", "tt electrode_offset=-1.55 pol=1", "", "")
    relative = Path("spec") / "core_node" / "slow_pol_1_vddh_3.6_sample_2"
    assert ci_time.describe("sustain_sink", relative) == ("spec", "core_node", "slow pol=1 vddh=3.6", "2", "")
