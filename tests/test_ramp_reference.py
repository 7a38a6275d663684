import numpy as np
import pytest

from analysis.table import write_table
from support import ROOT, run_module

FIRST_EDGE = 40e-9
PERIOD = 500e-9
WINDOW = 50e-9
CODES = 16
CASES = ROOT / "tests" / "cases"


def staircase(currents, step):
    # Each code settles from the previous one after its edge, so a window placed after the
    # edge instead of before the next one would read the wrong code.
    edges = FIRST_EDGE + np.arange(len(currents) + 1) * PERIOD
    grid = np.arange(0.0, edges[-1], step)
    apart = np.min(np.abs(grid[:, None] - edges[None, :]), axis=1) > step / 10
    time = np.union1d(grid[apart], edges)
    code = np.clip(np.floor((time - FIRST_EDGE) / PERIOD).astype(int), -1, len(currents) - 1)
    levels = np.concatenate(([0.0], currents))
    since_edge = time - (FIRST_EDGE + code * PERIOD)
    current = levels[code + 1] + (levels[code] - levels[code + 1]) * np.exp(-since_edge / 10e-9)
    current[code < 0] = 0.0
    return time, current


def write_ramp(path, currents, step):
    time, current = staircase(currents, step)
    write_table(path, {"time": time, "iout_ua": current, "iout": np.full(len(time), 3.3)})
    return path


def reference_currents():
    # 2 uA per code, so a difference taken in uA instead of LSB reads twice as large.
    return 1.0 + 2.0 * np.arange(CODES)


def compare(tmp_path, short, reference=None, limit="0.002"):
    reference = reference_currents() if reference is None else reference
    out = tmp_path / "ramp_reference.md"
    args = [
        "--short", str(write_ramp(tmp_path / "short.dat", short, 7e-9)),
        "--reference", str(write_ramp(tmp_path / "fine.dat", reference, 1e-9)),
        "--first-edge", str(FIRST_EDGE), "--period", str(PERIOD), "--codes", str(CODES),
        "--window", str(WINDOW), "--limit", limit, "--command", "signoff sim test", "--out", str(out),
    ]
    return run_module("analysis.ramp_reference", args, tmp_path), out


def printed(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines())


def test_small_difference_passes_with_its_sign_and_code(tmp_path):
    short = reference_currents()
    short[9] += 0.002
    done, out = compare(tmp_path, short)
    assert done.returncode == 0, done.stderr
    result = printed(done.stdout)
    assert float(result["largest_difference_lsb"]) == pytest.approx(0.001, abs=2e-5)
    assert result["largest_difference_code"] == "9"

    text = out.read_text()
    assert text.startswith("Written by `make ramp-reference`")
    assert "The run: `signoff sim test`." in text
    assert "| code 15 | 31.0000 uA | 31.0000 uA |" in text
    assert "| LSB | 2.00000 uA | 2.00000 uA |" in text
    assert "+0.00100 LSB at code 9, within the 0.002 LSB" in text


def test_swapped_runs_flip_the_sign(tmp_path):
    shifted = reference_currents()
    shifted[9] += 0.002
    done, _ = compare(tmp_path, reference_currents(), reference=shifted)
    assert done.returncode == 0, done.stderr
    assert float(printed(done.stdout)["largest_difference_lsb"]) == pytest.approx(-0.001, abs=2e-5)


@pytest.mark.parametrize("bends, worst_code, worst", [
    ({4: 0.003, 11: -0.005}, 11, -0.0025),
    ({4: 0.005, 11: -0.003}, 4, 0.0025),
])
def test_larger_difference_wins_in_either_order_and_fails(tmp_path, bends, worst_code, worst):
    short = reference_currents()
    for code, bend in bends.items():
        short[code] += bend
    done, out = compare(tmp_path, short)
    assert done.returncode == 1
    assert f"code {worst_code} differs by" in done.stderr
    result = printed(done.stdout)
    assert float(result["largest_difference_lsb"]) == pytest.approx(worst, abs=2e-5)
    assert result["largest_difference_code"] == str(worst_code)
    assert f"at code {worst_code}, outside the 0.002 LSB" in out.read_text()


def test_missing_short_run_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "ramp_reference.md"
    args = [
        "--short", str(tmp_path / "missing.dat"),
        "--reference", str(write_ramp(tmp_path / "fine.dat", reference_currents(), 1e-9)),
        "--first-edge", str(FIRST_EDGE), "--codes", str(CODES), "--command", "x", "--out", str(out),
    ]
    done = run_module("analysis.ramp_reference", args, tmp_path)
    assert done.returncode == 1
    assert "no such file" in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("case, message", [
    ("garbled_row.txt", "not a number"),
    ("empty.txt", "empty file"),
])
def test_garbled_reference_fails_and_writes_nothing(tmp_path, case, message):
    out = tmp_path / "ramp_reference.md"
    args = [
        "--short", str(write_ramp(tmp_path / "short.dat", reference_currents(), 7e-9)),
        "--reference", str(CASES / case),
        "--first-edge", str(FIRST_EDGE), "--codes", str(CODES), "--command", "x", "--out", str(out),
    ]
    done = run_module("analysis.ramp_reference", args, tmp_path)
    assert done.returncode == 1
    assert message in done.stderr
    assert not out.exists()


def test_run_that_stops_early_fails(tmp_path):
    out = tmp_path / "ramp_reference.md"
    args = [
        "--short", str(write_ramp(tmp_path / "short.dat", reference_currents()[:12], 7e-9)),
        "--reference", str(write_ramp(tmp_path / "fine.dat", reference_currents(), 1e-9)),
        "--first-edge", str(FIRST_EDGE), "--codes", str(CODES), "--command", "x", "--out", str(out),
    ]
    done = run_module("analysis.ramp_reference", args, tmp_path)
    assert done.returncode == 1
    assert "before the window of code 15" in done.stderr
    assert not out.exists()
