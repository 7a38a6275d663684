import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import results  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "results"


def table_text():
    return "\n".join(results.table([(CASES / "limits.toml", CASES / "values.csv")]))


def test_each_corner_gets_its_own_figure():
    text = table_text()
    assert "     - 0.76\n     - 0.76\n     - 0.76\n" in text
    assert "     - at most 1\n" in text


def test_samples_give_their_range_in_either_order():
    text = table_text()
    assert "     - 99.5 to 100\n     - 100\n     -\n" in text
    assert "at least 99, stretch" in text


def test_sources_follow_the_bench():
    lines = table_text().splitlines()
    assert "     - extracted core" in lines
    assert "     - model" in lines


def test_a_garbled_value_fails():
    with pytest.raises(results.ResultsError):
        results.read_values(CASES / "garbled.csv")


def test_a_missing_column_fails():
    with pytest.raises(results.ResultsError):
        results.read_values(CASES / "short_header.csv")


def test_a_missing_file_fails():
    with pytest.raises(results.ResultsError):
        results.read_values(CASES / "absent.csv")


def test_a_row_without_figures_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ncore_node,tt,0.7,V,schematic\n")
    with pytest.raises(results.ResultsError):
        results.table([(CASES / "limits.toml", values)])


def test_bars_in_the_row_text_are_escaped():
    assert "Share of model samples with \\|INL\\| at most 0.5 LSB" in table_text()
