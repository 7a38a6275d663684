import pytest

from analysis.vss_return import ReturnError, read_operating_point, return_rise
from support import figures, run_module

NODES = """core_out = 5.0000000000e-01
xdut.vss__label38xn332 = 2.0000000000e-04
xdut.vss__label38xt67 = 4.0000000000e-04
xdut.vss__label38xn12 = -1.0000000000e-05
xdut.vbn = 3.4000000000e-01
"""


def test_highest_piece_in_millivolts(tmp_path):
    (tmp_path / "nodes.txt").write_text(NODES)
    result = run_module("analysis.vss_return", ["--nodes", "nodes.txt"], tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["vss_rise_mv"] == pytest.approx(0.4)
    assert values["vss_mean_mv"] == pytest.approx((0.2 + 0.4 - 0.01) / 3)
    assert values["vss_pieces"] == 3


@pytest.mark.parametrize("first, second", [(3e-4, 1e-4), (1e-4, 3e-4)])
def test_worst_piece_in_either_order(first, second):
    values = {"xdut.vss__a": first, "xdut.vss__b": second, "xdut.vbn": 0.5}
    worst, _, count, _ = return_rise(values, "xdut", "vss")
    assert worst == pytest.approx(3e-4)
    assert count == 2


def test_netlist_without_wire_resistance_fails():
    with pytest.raises(ReturnError, match="no wire resistance"):
        return_rise({"xdut.vbn": 0.3, "core_out": 0.5}, "xdut", "vss")


@pytest.mark.parametrize("text", ["xdut.vss__a = 1e-4\nxdut.vss__b 2e-4\n", "xdut.vss__a = nan\n", "xdut.vss__a = x\n"])
def test_garbled_lines_fail(tmp_path, text):
    (tmp_path / "nodes.txt").write_text(text)
    with pytest.raises(ReturnError):
        read_operating_point(tmp_path / "nodes.txt")


def test_missing_file_fails(tmp_path):
    result = run_module("analysis.vss_return", ["--nodes", "nodes.txt"], tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
