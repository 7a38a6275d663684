import numpy as np
import pytest

from analysis.ratings import HV_DEVICES, NODES, RatingsError, device_ratings, read_bench
from analysis.table import TableError
from support import ROOT, run_module

CASES = ROOT / "tests" / "cases"

QUIET = {
    "iout": 2.0, "vddh": 3.3, "vdd": 1.2, "vddf": 1.2, "core_out": 0.5, "core_dump": 0.5,
    "mid": 1.8, "dmid": 1.8, "vgh": 1.6, "vsh": 2.5,
    "vpm": 2.6, "vpc": 1.65, "pc": 2.5, "ibm": 1.4, "ibg": 0.9, "hr": 0.5, "vbn": 0.6, "vbc": 0.9,
}


def bench(*rows):
    return {node: np.array([row.get(node, QUIET[node]) for row in rows]) for node in NODES}


def test_known_answers_from_file():
    result = device_ratings(read_bench(CASES / "ratings_transient.txt"))
    assert result.hv_max_v == pytest.approx(3.1)
    assert result.hv_max_device == 3
    assert HV_DEVICES[3].name == "dump cascode"
    assert result.hv_max_pair == "VDS"
    assert result.hv_max_row == 1
    assert result.lv_max_v == pytest.approx(1.45)
    assert result.lv_max_node == "vddf"
    assert result.lv_core_max_v == pytest.approx(1.35)
    assert result.ibg_max_v == pytest.approx(0.95)
    assert [name for name, _ in result.figures()] == [
        "lv_max_v", "hv_max_v", "hv_max_device", "lv_core_max_v", "ibg_max_v",
    ]


def test_quiet_operating_point_per_device():
    result = device_ratings(bench({}, {}))
    assert result.hv_device_max_v == pytest.approx([2.5, 1.6, 2.5, 1.6, 2.5, 1.2, 0.7, 0.8, 1.65, 1.6])
    assert result.lv_max_v == pytest.approx(1.2)


def test_negative_pmos_voltages_count_by_magnitude():
    result = device_ratings(bench({}, {"vpm": 0.2}))
    assert result.hv_device_max_v[6] == pytest.approx(3.1)
    assert result.hv_device_max_v[7] == pytest.approx(3.1)
    assert result.hv_max_v == pytest.approx(3.1)

    # VDD down: VGH and the mirror cascode source at VSS
    result = device_ratings(bench({"vgh": 0.0, "pc": 0.0}, {}))
    assert result.hv_max_v == pytest.approx(3.3)
    assert result.hv_max_device == 7
    assert HV_DEVICES[7].name == "VGH mirror output"
    assert result.hv_max_pair == "VDS"


def test_ibg_cascode_gate_is_the_filtered_supply():
    assert HV_DEVICES[5].name == "IBG cascode"

    result = device_ratings(bench({"vdd": 0.0, "vddf": 2.9, "ibm": 0.5, "ibg": 0.5}))
    assert result.hv_device_max_v[5] == pytest.approx(2.9)

    result = device_ratings(bench({"vdd": 2.9, "vddf": 0.0, "ibm": 0.5, "ibg": 0.5}))
    assert result.hv_device_max_v[5] == pytest.approx(0.5)


@pytest.mark.parametrize(
    "rows, worst_row",
    [
        ([{"dmid": 3.3, "core_dump": 0.2}, {}, {"dmid": 3.1, "core_dump": 0.2}], 0),
        ([{"dmid": 3.1, "core_dump": 0.2}, {}, {"dmid": 3.3, "core_dump": 0.2}], 2),
    ],
)
def test_worst_row_in_either_order(rows, worst_row):
    result = device_ratings(bench(*rows))
    assert result.hv_max_v == pytest.approx(3.1)
    assert result.hv_max_device == 3
    assert result.hv_max_row == worst_row


# Only hr below VSS lifts the replica above the cascodes, whose gate to body
# voltage is the same VGH.
@pytest.mark.parametrize(
    "stress, worst_device",
    [
        ({"iout": 5.0, "vgh": 2.8, "hr": -0.1}, 0),
        ({"iout": 4.7, "vgh": 3.0, "hr": -0.2}, 9),
    ],
)
def test_worst_device_in_either_order(stress, worst_device):
    result = device_ratings(bench({}, stress))
    assert result.hv_max_v == pytest.approx(3.2)
    assert result.hv_max_device == worst_device
    assert result.hv_device_max_v[0] == pytest.approx(3.2 if worst_device == 0 else 2.9)
    assert result.hv_device_max_v[9] == pytest.approx(3.2 if worst_device == 9 else 2.9)


@pytest.mark.parametrize(
    "name, message",
    [
        ("ratings_missing_column.txt", "column vbc not in the header"),
        ("ratings_garbled_row.txt", "line 4"),
        ("no_such_bench.txt", "no such file"),
    ],
)
def test_bad_tables_raise(name, message):
    with pytest.raises(TableError, match=message):
        read_bench(CASES / name)


def test_missing_node_in_memory_raises():
    table = bench({}, {})
    del table["hr"]
    with pytest.raises(RatingsError, match="hr"):
        device_ratings(table)


def test_cli_prefix_and_refusal(tmp_path):
    (tmp_path / "bench.txt").write_text((CASES / "ratings_transient.txt").read_text())
    done = run_module("analysis.ratings", ["--table", "bench.txt", "--prefix", "tt"], tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines[:-1]] == [
        "tt_lv_max_v", "tt_hv_max_v", "tt_hv_max_device", "tt_lv_core_max_v", "tt_ibg_max_v",
    ]
    assert "tt_hv_max_device = 3" in lines
    assert float(lines[1].split(" = ")[1]) == pytest.approx(3.1)
    assert lines[-1] == "bench.txt: largest hv stress is VDS of the dump cascode (xdump), 3.100 V"

    (tmp_path / "bench.txt").write_text((CASES / "ratings_missing_column.txt").read_text())
    done = run_module("analysis.ratings", ["--table", "bench.txt", "--prefix", "tt"], tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "vbc" in done.stderr


# The line names the device and pair of the largest stress, so a mirror cascode over its drain
# rating reads as such and not as its neighbour.
def test_description_names_the_worst_device_and_pair():
    result = device_ratings(bench({}, {"pc": 3.3, "vgh": 0.2}))
    assert result.describe("edge.dat") == "edge.dat: largest hv stress is VDS of the VGH mirror cascode (xpc), 3.100 V"
    result = device_ratings(bench({"vsh": 2.9}, {}))
    assert result.describe("edge.dat") == "edge.dat: largest hv stress is VGB of the output shield (xsh), 2.900 V"
