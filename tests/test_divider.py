import numpy as np
import pytest

from analysis.divider import DividerError, figures, tap_errors
from analysis.table import TableError, read_table
from support import ROOT, run_module

CASES = ROOT / "tests" / "cases"
COLUMNS = ["vddh", "vsh", "vpc"]


def edge(vsh_offsets, vpc_offsets):
    vddh = np.array([0.0, 1.8, 3.6, 3.6, 3.6])
    return {
        "vddh": vddh,
        "vsh": 0.75 * vddh + np.array(vsh_offsets),
        "vpc": 0.25 * vddh + np.array(vpc_offsets),
    }


def test_known_answers_from_file():
    errors = tap_errors(read_table(CASES / "divider_edge.txt", COLUMNS))
    assert errors["vsh"].volts == pytest.approx(-0.2)
    assert errors["vsh"].row == 1
    assert errors["vpc"].volts == pytest.approx(0.1)
    assert errors["vpc"].row == 2
    assert figures(errors) == [("vsh_error_v", errors["vsh"].volts), ("vpc_error_v", errors["vpc"].volts)]


def test_exact_shares_read_zero():
    errors = tap_errors(edge([0.0] * 5, [0.0] * 5))
    assert errors["vsh"].volts == pytest.approx(0.0, abs=1e-12)
    assert errors["vpc"].volts == pytest.approx(0.0, abs=1e-12)


# A tap at the other node's share must not pass, so a swapped pair of columns shows.
def test_swapped_taps_read_half_of_vddh():
    table = edge([0.0] * 5, [0.0] * 5)
    table["vsh"], table["vpc"] = table["vpc"], table["vsh"]
    errors = tap_errors(table)
    assert errors["vsh"].volts == pytest.approx(-1.8)
    assert errors["vpc"].volts == pytest.approx(1.8)


@pytest.mark.parametrize(
    "offsets, worst, row",
    [
        ([0.0, 0.3, -0.1, 0.0, 0.0], 0.3, 1),
        ([0.0, -0.1, 0.3, 0.0, 0.0], 0.3, 2),
        ([0.0, 0.1, -0.3, 0.0, 0.0], -0.3, 2),
        ([0.0, -0.3, 0.1, 0.0, 0.0], -0.3, 1),
    ],
)
def test_largest_error_in_either_order_and_sign(offsets, worst, row):
    errors = tap_errors(edge(offsets, offsets))
    for node in ("vsh", "vpc"):
        assert errors[node].volts == pytest.approx(worst)
        assert errors[node].row == row


@pytest.mark.parametrize(
    "name, message",
    [
        ("divider_missing_column.txt", "column vpc not in the header"),
        ("divider_garbled_row.txt", "line 4"),
        ("no_such_bench.txt", "no such file"),
    ],
)
def test_bad_tables_raise(name, message):
    with pytest.raises(TableError, match=message):
        read_table(CASES / name, COLUMNS)


def test_missing_node_in_memory_raises():
    table = edge([0.0] * 5, [0.0] * 5)
    del table["vddh"]
    with pytest.raises(DividerError, match="vddh"):
        tap_errors(table)


def test_cli_prefix_and_refusal(tmp_path):
    (tmp_path / "bench.txt").write_text((CASES / "divider_edge.txt").read_text())
    done = run_module("analysis.divider", ["--table", "bench.txt", "--prefix", "edge"], tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["edge_vsh_error_v", "edge_vpc_error_v"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(-0.2)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(0.1)

    (tmp_path / "bench.txt").write_text((CASES / "divider_missing_column.txt").read_text())
    done = run_module("analysis.divider", ["--table", "bench.txt"], tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "vpc" in done.stderr
