import numpy as np
import pytest

from analysis.linearity import LinearityError, endpoint_linearity
from support import ROOT, figures, run_module

CASES = ROOT / "tests" / "cases"


def test_bent_code_on_offset_ramp():
    currents = 5.0 + 2.0 * np.arange(256)
    currents[100] += 0.6
    result = endpoint_linearity(currents)
    assert result.lsb == pytest.approx(2.0)
    assert result.inl[100] == pytest.approx(0.3)
    assert result.dnl[99] == pytest.approx(0.3)
    assert result.dnl[100] == pytest.approx(-0.3)
    assert result.inl_max == pytest.approx(0.3)
    assert result.inl_worst_code == 100
    assert result.dnl_max == pytest.approx(0.3)
    assert result.dnl_worst_code in (100, 101)


def test_endpoint_line_not_best_fit():
    # A bow with zero error at both ends reads as its full height on the endpoint line.
    codes = np.arange(65)
    bow = 0.8 * codes * (64 - codes) / 32**2
    result = endpoint_linearity(codes + bow)
    assert result.lsb == pytest.approx(1.0)
    assert result.inl_max == pytest.approx(0.8)
    assert result.inl_worst_code == 32


@pytest.mark.parametrize(
    "inl, worst_code",
    [
        ([0, -0.5, 0, 0, 0.2, 0, 0], 1),
        ([0, 0.2, 0, 0, -0.5, 0, 0], 4),
    ],
)
def test_larger_inl_wins_in_either_order(inl, worst_code):
    result = endpoint_linearity(np.arange(7) + np.array(inl))
    assert result.inl_max == pytest.approx(0.5)
    assert result.inl_worst_code == worst_code


@pytest.mark.parametrize(
    "dnl, worst_code",
    [
        ([0.1, -0.3, 0, 0, 0, 0.2], 2),
        ([0.2, 0, 0, 0, -0.3, 0.1], 5),
    ],
)
def test_larger_dnl_wins_in_either_order(dnl, worst_code):
    currents = np.concatenate(([0.0], np.cumsum(1.0 + np.array(dnl))))
    result = endpoint_linearity(currents)
    assert result.dnl == pytest.approx(dnl)
    assert result.dnl_max == pytest.approx(0.3)
    assert result.dnl_worst_code == worst_code


@pytest.mark.parametrize(
    "currents, message",
    [
        ([0.0, 1.0], "at least 3"),
        ([3.0, 2.0, 1.0, 0.0], "not positive"),
        ([1.0, 1.0, 1.0, 1.0], "not positive"),
        ([0.0, np.nan, 2.0, 3.0], "not finite"),
    ],
)
def test_unusable_sweeps_raise(currents, message):
    with pytest.raises(LinearityError, match=message):
        endpoint_linearity(currents)


def test_cli_static_sweep(tmp_path):
    (tmp_path / "sweep.txt").write_text((CASES / "static_sweep.txt").read_text())
    done = run_module(
        "analysis.linearity",
        ["--table", "sweep.txt", "--column", "iout_ua", "--prefix", "typ", "--codes", "8"],
        tmp_path,
    )
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result) == ["typ_inl_max_lsb", "typ_dnl_max_lsb", "typ_lsb_ua"]
    assert result["typ_inl_max_lsb"] == pytest.approx(0.25)
    assert result["typ_dnl_max_lsb"] == pytest.approx(0.25)
    assert result["typ_lsb_ua"] == pytest.approx(1.0)


@pytest.mark.parametrize(
    "case, extra",
    [
        ("static_sweep_skipped_code.txt", []),
        ("static_sweep.txt", ["--codes", "256"]),
        ("nan_row.txt", []),
    ],
)
def test_cli_refuses_bad_sweeps(tmp_path, case, extra):
    (tmp_path / "sweep.txt").write_text((CASES / case).read_text())
    done = run_module(
        "analysis.linearity",
        ["--table", "sweep.txt", "--column", "iout_ua", "--prefix", "typ", *extra],
        tmp_path,
    )
    assert done.returncode != 0
    assert done.stdout == ""
    assert "error" in done.stderr


def test_cli_without_prefix(tmp_path):
    (tmp_path / "sweep.txt").write_text((CASES / "static_sweep.txt").read_text())
    done = run_module(
        "analysis.linearity",
        ["--table", "sweep.txt", "--column", "iout_ua", "--codes", "8"],
        tmp_path,
    )
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result) == ["inl_max_lsb", "dnl_max_lsb", "lsb_ua"]
    assert result["inl_max_lsb"] == pytest.approx(0.25)
