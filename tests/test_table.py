import numpy as np
import pytest

from analysis.table import TableError, read_table, write_table
from support import ROOT, run_module

CASES = ROOT / "tests" / "cases"


def test_reads_wrdata_columns_and_time():
    table = read_table(CASES / "wrdata_ok.txt", ["iout_ua", "v(xdut.core_out)"])
    assert sorted(table) == ["iout_ua", "time", "v(xdut.core_out)"]
    assert table["time"][1] == pytest.approx(1e-10)
    assert table["iout_ua"][3] == pytest.approx(1.88495559)
    assert table["v(xdut.core_out)"][0] == pytest.approx(0.31)


def test_write_then_read_round_trip(tmp_path):
    path = tmp_path / "round.txt"
    write_table(path, {"code": np.arange(4), "iout_ua": [0.5, 1.5, 2.25, -3.0]})
    table = read_table(path, ["code", "iout_ua"])
    assert np.array_equal(table["code"], [0, 1, 2, 3])
    assert np.array_equal(table["iout_ua"], [0.5, 1.5, 2.25, -3.0])


@pytest.mark.parametrize(
    "name, column, message",
    [
        ("does_not_exist.txt", "iout_ua", "no such file"),
        ("empty.txt", "iout_ua", "empty"),
        ("no_header.txt", "iout_ua", "header"),
        ("wrdata_ok.txt", "iout_ma", "not in the header"),
        ("garbled_row.txt", "iout_ua", "line 3"),
        ("short_row.txt", "iout_ua", "line 3 has 1 fields"),
        ("nan_row.txt", "iout_ua", "not finite"),
        ("one_row.txt", "iout_ua", "at least 2"),
        ("time_backwards.txt", "iout_ua", "strictly increasing"),
        ("time_repeated.txt", "iout_ua", "strictly increasing at data row 3"),
    ],
)
def test_bad_tables_raise(name, column, message):
    with pytest.raises(TableError, match=message):
        read_table(CASES / name, [column])


def test_cli_resolves_against_signoff_dir(tmp_path):
    (tmp_path / "bench.txt").write_text((CASES / "wrdata_ok.txt").read_text())
    done = run_module("analysis.table", ["--table", "bench.txt", "--column", "iout_ua"], tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "table_rows = 4\n"

    done = run_module("analysis.table", ["--table", "bench.txt", "--column", "iout"], tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "not in the header" in done.stderr
