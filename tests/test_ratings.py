import numpy as np
import pytest

from analysis.ratings import (
    HV_DEVICES, NODES, PAIRS, RatingsError, device_ratings, pair_voltages, read_bench,
)
from analysis.table import TableError
from support import ROOT, run_module

CASES = ROOT / "tests" / "cases"

QUIET = {
    "iout": 2.0, "vddh": 3.3, "vdd": 1.2, "vddf": 1.2, "core_out": 0.5, "core_dump": 0.5,
    "mid": 1.8, "dmid": 1.8, "vgh": 1.6, "vsh": 2.5,
    "vpm": 2.6, "vpc": 1.65, "pc": 2.5, "ibm": 1.4, "ibg": 0.9, "hr": 0.5, "vbn": 0.6, "vbc": 0.9,
    "vgo": 1.6, "vgr": 0.0, "source_mir": 2.9, "source_smid": 1.5, "source_dmid": 3.2, "source_omid": 3.1,
    "source_shield_gate": 2.05, "source_cascode_gate": 1.65, "pol_n": 1.2, "pol_b": 0.0,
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
    assert result.hv_device_max_v == pytest.approx([
        2.5, 1.6, 2.5, 1.6, 2.5, 1.2, 0.7, 0.8, 1.65, 1.6,
        2.05, 1.5, 0.4, 1.65, 0.4, 1.65, 1.6, 1.6, 1.6, 1.2,
    ])
    assert result.lv_max_v == pytest.approx(1.2)


# Sink polarity, VDDH 3.3 V. Each source mirror and polarity device with the pair that sets its figure.
@pytest.mark.parametrize(
    "instance, stress, pair, volts",
    [
        ("xssh", {"source_mir": 3.2, "source_smid": 0.1}, "VDS", 3.1),
        ("xscas", {"vgr": 3.0}, "VGB", 3.0),
        ("xmd", {"source_mir": 0.5}, "VGS", 2.8),
        ("xcd", {"source_cascode_gate": 0.25}, "VGB", 3.05),
        ("xmo", {"source_omid": 0.4}, "VDS", 2.9),
        ("xco", {"iout": 0.1}, "VDS", 3.0),
        ("xpo", {"vgh": 2.9, "vgo": 2.9, "pol_b": 0.1}, "VGS", 2.8),
        ("xno", {"vgo": 3.05, "pol_b": 0.1}, "VDS", 3.05),
        ("xpr", {"vgr": 3.15, "vgh": 0.4}, "VDS", 2.75),
        ("xnr", {"vgr": 2.95, "pol_n": 0.2}, "VDS", 2.95),
    ],
)
def test_source_path_terminals(instance, stress, pair, volts):
    index = [device.instance for device in HV_DEVICES].index(instance)
    table = bench({}, stress)
    assert device_ratings(table).hv_device_max_v[index] == pytest.approx(volts)
    stressed = np.abs(pair_voltages(table, HV_DEVICES[index], 2)[:, 1])
    assert PAIRS[int(np.argmax(stressed))] == pair


# In source polarity VGO sits at VSS, so the output cascode's gate to drain voltage is the
# whole of MID. Read with its gate on VGH, the same table gives 2.4 V.
def test_output_cascode_gate_is_vgo():
    assert HV_DEVICES[1].gate == "vgo"
    result = device_ratings(bench({"vgo": 0.0, "vgh": 1.6, "mid": 2.9, "core_out": 0.5}))
    assert result.hv_device_max_v[1] == pytest.approx(2.9)
    assert result.hv_device_max_v[3] == pytest.approx(1.6)


# A source compliance sweep at VDDH 3.6 V. At IOUT 0.2 V the source output cascode
# carries 3.05 V from its drain to omid, which sits 0.35 V under VDDH.
def test_source_sweep_from_file():
    result = device_ratings(read_bench(CASES / "ratings_source_sweep.txt"))
    assert result.hv_max_v == pytest.approx(3.05)
    assert HV_DEVICES[result.hv_max_device].instance == "xco"
    assert HV_DEVICES[result.hv_max_device].name == "source output cascode"
    assert result.hv_max_pair == "VDS"
    assert result.hv_max_row == 0
    assert result.lv_max_v == pytest.approx(1.24)
    assert result.lv_max_node == "pol_b"
    assert result.lv_core_max_v == pytest.approx(0.68)
    assert result.ibg_max_v == pytest.approx(0.35)


@pytest.mark.parametrize(
    "rows, worst_row",
    [
        ([{"iout": 0.1}, {}, {"iout": 0.3}], 0),
        ([{"iout": 0.3}, {}, {"iout": 0.1}], 2),
    ],
)
def test_source_worst_row_in_either_order(rows, worst_row):
    result = device_ratings(bench(*rows))
    assert result.hv_max_v == pytest.approx(3.0)
    assert HV_DEVICES[result.hv_max_device].instance == "xco"
    assert result.hv_max_pair == "VDS"
    assert result.hv_max_row == worst_row


@pytest.mark.parametrize(
    "stress, worst, other",
    [
        ({"iout": 0.1, "source_omid": 3.2, "source_shield_gate": 2.9}, "xco", "xssh"),
        ({"iout": 0.3, "source_omid": 3.2, "source_shield_gate": 3.1}, "xssh", "xco"),
    ],
)
def test_source_worst_device_in_either_order(stress, worst, other):
    instances = [device.instance for device in HV_DEVICES]
    result = device_ratings(bench({}, stress))
    assert result.hv_max_v == pytest.approx(3.1)
    assert result.hv_max_device == instances.index(worst)
    assert result.hv_max_pair == ("VDS" if worst == "xco" else "VGB")
    assert result.hv_device_max_v[instances.index(other)] == pytest.approx(2.9)


@pytest.mark.parametrize(
    "stress, node",
    [
        ({"pol_n": 1.3, "pol_b": 1.25}, "pol_n"),
        ({"pol_n": 1.25, "pol_b": 1.3}, "pol_b"),
    ],
)
def test_polarity_inverters_are_lv_nodes(stress, node):
    result = device_ratings(bench(stress, {}))
    assert result.lv_max_v == pytest.approx(1.3)
    assert result.lv_max_node == node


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
# voltage is the same VGH. The source output cascode's gate follows IOUT up, so
# its drain to gate voltage stays out of the way.
@pytest.mark.parametrize(
    "stress, worst_device",
    [
        ({"iout": 5.0, "vgh": 2.8, "vgo": 2.8, "hr": -0.1, "source_cascode_gate": 2.5}, 0),
        ({"iout": 4.7, "vgh": 3.0, "vgo": 3.0, "hr": -0.2, "source_cascode_gate": 2.5}, 9),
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
        ("ratings_missing_source_column.txt", "column source_omid not in the header"),
        ("ratings_garbled_row.txt", "line 4"),
        ("no_such_bench.txt", "no such file"),
    ],
)
def test_bad_tables_raise(name, message):
    with pytest.raises(TableError, match=message):
        read_bench(CASES / name)


@pytest.mark.parametrize("node", ["hr", "vgo", "pol_b"])
def test_missing_node_in_memory_raises(node):
    table = bench({}, {})
    del table[node]
    with pytest.raises(RatingsError, match=node):
        device_ratings(table)


# PROTECTION BLOCK ALONE
def test_protection_block_needs_only_its_own_nodes():
    result = device_ratings(read_bench(CASES / "ratings_protection.txt", "protection"), "protection")
    assert result.hv_max_v == pytest.approx(3.1)
    assert result.hv_max_device == 3
    assert len(result.hv_device_max_v) == 10
    assert result.lv_max_node == "vddf"

    with pytest.raises(TableError, match="column vgr, source_mir, .*, pol_b not in the header"):
        read_bench(CASES / "ratings_protection.txt")

    table = bench({}, {})
    del table["vgo"]
    with pytest.raises(RatingsError, match="vgo"):
        device_ratings(table, "protection")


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

    (tmp_path / "bench.txt").write_text((CASES / "ratings_missing_source_column.txt").read_text())
    done = run_module("analysis.ratings", ["--table", "bench.txt"], tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "source_omid" in done.stderr


def test_cli_source_sweep_and_block():
    done = run_module("analysis.ratings", ["--table", str(CASES / "ratings_source_sweep.txt")], ROOT)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert f"hv_max_device = {[device.instance for device in HV_DEVICES].index('xco')}" in lines
    assert lines[-1].endswith("largest hv stress is VDS of the source output cascode (xco), 3.050 V")

    protection = str(CASES / "ratings_protection.txt")
    done = run_module("analysis.ratings", ["--table", protection, "--block", "protection"], ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1].endswith("largest hv stress is VDS of the dump cascode (xdump), 3.100 V")

    done = run_module("analysis.ratings", ["--table", protection], ROOT)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "pol_b" in done.stderr


# The line names the device and pair of the largest stress, so a mirror cascode over its drain
# rating reads as such and not as its neighbour.
def test_description_names_the_worst_device_and_pair():
    result = device_ratings(bench({}, {"pc": 3.3, "vgh": 0.2}))
    assert result.describe("edge.dat") == "edge.dat: largest hv stress is VDS of the VGH mirror cascode (xpc), 3.100 V"
    result = device_ratings(bench({"vsh": 2.9}, {}))
    assert result.describe("edge.dat") == "edge.dat: largest hv stress is VGB of the output shield (xsh), 2.900 V"
    result = device_ratings(bench({}, {"source_omid": 0.4}))
    assert result.describe("edge.dat") == "edge.dat: largest hv stress is VDS of the source mirror output (xmo), 2.900 V"
