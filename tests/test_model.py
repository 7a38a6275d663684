import numpy as np
import pytest

from analysis.linearity import endpoint_linearity as analysis_linearity
from model import blocks
from model.agreement import cells_at_reference, compare
from model.bench import figures
from model.dac import (
    CELL_COUNT,
    CELL_WEIGHTS,
    CODES,
    UNIT_COUNT,
    Array,
    ModelError,
    Protection,
    cell_errors,
    endpoint_linearity,
    linearity_yield,
    output_current,
    selection,
    source_match,
)


def ideal_array(slope=0.0):
    return Array(
        cell_ua=CELL_WEIGHTS.astype(float), slope_per_v=np.full(CELL_COUNT, slope), reference_v=0.5
    )


def flat_protection(bleeder=0.0):
    array_ua = np.array([0.0, 300.0])
    return Protection(array_ua=array_ua, core_v=np.array([0.5, 0.5]), iout_ua=array_ua + bleeder)


# CODE TO SWITCHES
def test_selection_weights_give_the_code():
    assert np.array_equal(selection() @ CELL_WEIGHTS, np.arange(CODES))


def test_selection_turns_on_unary_cells_from_the_bottom():
    row = selection([16])[0]
    assert row[4] == 1 and row[5:].sum() == 0 and row[:4].sum() == 0
    row = selection([47])[0]
    assert list(row[:4]) == [1, 1, 1, 1] and list(row[4:7]) == [1, 1, 0]


def test_selection_refuses_a_code_out_of_range():
    with pytest.raises(ModelError):
        selection([256])


# OUTPUT CURRENT
def test_ideal_cells_give_the_code_plus_the_bleeder():
    current = output_current(ideal_array(), flat_protection(bleeder=0.25), CELL_WEIGHTS.astype(float))
    assert np.allclose(current[0], np.arange(CODES) + 0.25)


def test_slope_scales_the_cell_current_with_the_core_voltage():
    # Core node 0.1 V above the reference and a slope of 1 %/V: 0.1 % more current.
    array_ua = np.array([0.0, 300.0])
    protection = Protection(array_ua=array_ua, core_v=np.array([0.6, 0.6]), iout_ua=array_ua)
    current = output_current(ideal_array(slope=0.01), protection, CELL_WEIGHTS.astype(float))
    assert current[0, 255] == pytest.approx(255 * 1.001, rel=1e-9)


def test_falling_core_voltage_bows_the_transfer():
    # The core voltage falls with current, so a positive slope takes gain away at high codes
    # and the endpoint INL bows upward in the middle.
    array_ua = np.array([0.0, 300.0])
    protection = Protection(array_ua=array_ua, core_v=np.array([0.8, 0.5]), iout_ua=array_ua)
    current = output_current(ideal_array(slope=0.05), protection, CELL_WEIGHTS.astype(float))
    inl, _ = endpoint_linearity(current)
    assert inl[0, 128] > 0.5


def test_protection_refuses_a_current_outside_its_table():
    protection = Protection(array_ua=np.array([0.0, 100.0]), core_v=np.array([0.7, 0.5]), iout_ua=np.array([0.2, 100.2]))
    with pytest.raises(ModelError):
        protection.core_voltage(np.array([150.0]))


def test_protection_needs_rising_currents():
    with pytest.raises(ModelError):
        Protection(array_ua=np.array([0.0, 100.0, 50.0]), core_v=np.zeros(3), iout_ua=np.zeros(3))


# LINEARITY
def test_endpoint_linearity_matches_the_analysis_script():
    codes = np.arange(CODES, dtype=float)
    currents = codes + 0.4 * np.sin(np.pi * codes / 255) + 0.1 * (codes == 100)
    inl, dnl = endpoint_linearity(currents)
    reference = analysis_linearity(currents)
    assert np.allclose(inl[0], reference.inl)
    assert np.allclose(dnl[0], reference.dnl)


def test_endpoint_linearity_keeps_the_sign_of_a_bump():
    currents = np.arange(CODES, dtype=float)
    currents[100] += 0.3
    inl, dnl = endpoint_linearity(currents)
    assert inl[0, 100] == pytest.approx(0.3)
    assert dnl[0, 99] == pytest.approx(0.3) and dnl[0, 100] == pytest.approx(-0.3)


def test_endpoint_linearity_refuses_a_dead_dac():
    with pytest.raises(ModelError):
        endpoint_linearity(np.full(CODES, 0.25))


# MISMATCH DRAWS
def test_cell_error_is_the_mean_of_its_units():
    units = np.zeros(UNIT_COUNT)
    units[0] = 0.04
    errors = cell_errors(units)[0]
    assert errors[0] == pytest.approx(0.01)
    assert np.all(errors[1:] == 0)


def test_cell_errors_refuse_the_wrong_unit_count():
    with pytest.raises(ModelError):
        cell_errors(np.zeros(UNIT_COUNT - 1))


def test_yield_is_full_without_mismatch_and_falls_with_it():
    array, protection = ideal_array(), flat_protection()
    assert linearity_yield(array, protection, 0.0, 50, seed=1).inl_yield_pct == 100.0
    assert linearity_yield(array, protection, 0.05, 50, seed=1).inl_yield_pct < 50.0


def test_yield_draws_repeat_with_the_seed_and_change_without_it():
    array, protection = ideal_array(), flat_protection()
    first = linearity_yield(array, protection, 0.005, 20, seed=3).inl_max
    again = linearity_yield(array, protection, 0.005, 20, seed=3).inl_max
    other = linearity_yield(array, protection, 0.005, 20, seed=4).inl_max
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_worst_inl_scales_with_the_unit_sigma():
    array, protection = ideal_array(), flat_protection()
    small = linearity_yield(array, protection, 0.002, 200, seed=5).inl_max
    large = linearity_yield(array, protection, 0.004, 200, seed=5).inl_max
    assert np.median(large) / np.median(small) == pytest.approx(2.0, rel=0.01)


def test_bench_figures_name_the_sigma_and_the_percentile():
    values = dict(figures(ideal_array(), flat_protection(), 0.004, seed=7, samples=200))
    assert values["unit_sigma_pct"] == pytest.approx(0.4)
    assert values["samples"] == 200
    assert values["inl_worst_lsb"] >= values["inl_p99_lsb"] > 0
    assert values["nominal_inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert values["full_scale_ua"] == pytest.approx(255.0)


# AGREEMENT
def alone_currents(cells, bleeder):
    return np.concatenate([[bleeder], cells + bleeder])


def test_cells_alone_come_back_without_the_bleeder():
    cells = CELL_WEIGHTS * 1.01
    found = cells_at_reference(ideal_array(), flat_protection(0.25), alone_currents(cells, 0.25))
    assert np.allclose(found, cells)


def test_cells_alone_are_moved_to_the_reference_voltage():
    # A lone cell sits at 0.7 V, 0.2 V above the reference, with a 1 %/V slope.
    array_ua = np.array([0.0, 300.0])
    protection = Protection(array_ua=array_ua, core_v=np.array([0.7, 0.7]), iout_ua=array_ua)
    cells = CELL_WEIGHTS.astype(float)
    found = cells_at_reference(ideal_array(slope=0.01), protection, alone_currents(cells * 1.002, 0.0))
    assert np.allclose(found, cells)


def test_agreement_is_zero_for_the_model_itself_and_finds_a_bump():
    array, protection = ideal_array(), flat_protection(0.25)
    cells = CELL_WEIGHTS * (1 + 0.003 * np.cos(np.arange(CELL_COUNT)))
    codes = output_current(array, protection, cells)[0]
    same = dict(compare(array, protection, alone_currents(cells, 0.25), codes))
    assert same["inl_error_lsb"] == pytest.approx(0.0, abs=1e-9)

    bumped = codes.copy()
    bumped[100] += 0.3
    found = dict(compare(array, protection, alone_currents(cells, 0.25), bumped))
    assert found["inl_error_lsb"] == pytest.approx(0.3, rel=0.01)
    assert found["inl_error_code"] == 100


def test_agreement_refuses_a_cell_that_adds_nothing():
    cells = CELL_WEIGHTS.astype(float)
    alone = alone_currents(cells, 0.25)
    alone[5] = alone[0]
    with pytest.raises(ModelError):
        cells_at_reference(ideal_array(), flat_protection(0.25), alone)


def test_agreement_refuses_a_short_sweep():
    array, protection = ideal_array(), flat_protection()
    with pytest.raises(ModelError):
        compare(array, protection, alone_currents(CELL_WEIGHTS.astype(float), 0.0), np.arange(255.0))


# BLOCK RUNS
def test_nominal_header_swaps_each_mismatch_section():
    header = (
        "* slow sample 1\n"
        ".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n"
        ".lib /kit/cornerRES.lib res_wcs_mismatch\n"
        ".lib /kit/cornerDIO.lib dio_ss\n"
        ".option seed=1\n"
    )
    text = blocks.nominal_header(header)
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in text
    assert ".lib /kit/cornerRES.lib res_wcs\n" in text
    assert "mismatch" not in text


def test_nominal_header_refuses_a_run_without_mismatch():
    with pytest.raises(blocks.SimulationError):
        blocks.nominal_header(".lib /kit/cornerMOSlv.lib mos_tt\n")


def array_netlist(units=UNIT_COUNT):
    lines = [".subckt unit_array CORE_OUT CORE_DUMP VBN VBC VSS"]
    for index in range(units):
        lines.append(f"X{index} n{index // 4} VBN VSS VSS sg13_lv_nmos w=8u")
        lines.append("+ l=10u")
    lines.append("Xc0 b0 VBC n0 VSS sg13_lv_nmos w=16u l=1u")
    lines.append("X99 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u")
    lines.append(".ends unit_array")
    return "\n".join(lines) + "\n"


def test_unit_devices_finds_every_unit():
    units = blocks.unit_devices(array_netlist())
    assert len(units) == UNIT_COUNT
    assert units[5].params == "w=8u l=10u"
    assert units[5].line("xu", "a", "vbn", "0", "0") == "xu a vbn 0 0 sg13_lv_nmos w=8u l=10u"


def test_unit_devices_refuses_a_short_array():
    with pytest.raises(blocks.SimulationError):
        blocks.unit_devices(array_netlist(units=UNIT_COUNT - 1))


def test_unit_devices_refuses_a_netlist_without_the_array():
    with pytest.raises(blocks.SimulationError):
        blocks.unit_devices(array_netlist().replace("unit_array", "other_array"))


def test_run_folder_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(blocks.SimulationError):
        blocks.RunFolder.from_environment()


def test_seed_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    with pytest.raises(blocks.SimulationError):
        blocks.seed_from_environment()


def test_a_failing_simulation_stops_the_model(tmp_path):
    deck = "broken deck\nv1 a 0 1\nr1 a 0 nomodel_resistor\n.control\nop\n.endc\n.end\n"
    with pytest.raises(blocks.SimulationError):
        blocks.run_ngspice(tmp_path, "broken", deck)


def test_a_missing_table_stops_the_model(tmp_path):
    with pytest.raises(blocks.SimulationError):
        blocks.read_protection(tmp_path)


def test_record_finds_each_corner_and_sorts_its_samples(tmp_path):
    from model.record import sample_folders

    for name in ["tt_sample_2", "tt_sample_1", "slow_sample_1", "fast_sample_1", "notes"]:
        (tmp_path / name).mkdir()
    found = sample_folders(tmp_path)
    assert [seed for seed, _ in found["tt"]] == [1, 2]
    assert found["fast"][0][1].name == "fast_sample_1"


def test_record_refuses_a_missing_corner(tmp_path):
    from model.record import sample_folders

    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(ModelError):
        sample_folders(tmp_path)


def test_both_benches_fail_outside_signoff(monkeypatch, capsys):
    from model import agreement, bench

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED", "SIGNOFF_VDDH"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert agreement.main([]) == 1
    assert capsys.readouterr().out == ""


# SOURCE POLARITY
def scaled_protection(scale):
    array_ua = np.array([0.0, 300.0])
    return Protection(array_ua=array_ua, core_v=np.array([0.5, 0.5]), iout_ua=array_ua * scale)


def test_source_match_is_zero_for_equal_paths_without_mirror_spread():
    result = source_match(ideal_array(), flat_protection(), flat_protection(), 0.003, 0.0, 200, seed=1)
    assert np.allclose(result.mismatch_pct, 0.0, atol=1e-9)
    assert result.yield_pct == 100.0


def test_source_match_keeps_the_sign_of_a_ratio_error():
    high = source_match(ideal_array(), flat_protection(), scaled_protection(1.02), 0.0, 0.0, 50, seed=1)
    low = source_match(ideal_array(), flat_protection(), scaled_protection(0.995), 0.0, 0.0, 50, seed=1)
    assert np.allclose(high.mismatch_pct, 2.0)
    assert high.yield_pct == 0.0
    assert np.allclose(low.mismatch_pct, -0.5)
    assert low.yield_pct == 100.0


def test_source_match_spread_follows_the_mirror_sigma():
    # The array cancels between the phases, so the spread is the mirror's alone.
    result = source_match(ideal_array(), flat_protection(), flat_protection(), 0.01, 0.005, 4000, seed=3)
    assert np.std(result.mismatch_pct) == pytest.approx(0.5, rel=0.05)
    assert 94.0 < result.yield_pct < 96.5


def test_source_figures_name_the_ratio_and_the_yield():
    from model.bench import source_figures

    values = dict(source_figures(ideal_array(), flat_protection(), scaled_protection(1.004), 0.003, 0.001, 7))
    assert values["mirror_ratio"] == pytest.approx(1.004)
    assert values["mirror_sigma_pct"] == pytest.approx(0.1)
    assert values["source_yield_pct"] == 100.0
    assert 0.4 < values["source_p99_pct"] < 0.7


def mirror_netlist(names=("xmd", "xcd", "xmo", "xco")):
    lines = [".subckt source_mirror IOUT CORE_OUT VGR VDDH VSS"]
    for name in names:
        lines.append(f"{name} d g s VDDH sg13_hv_pmos w=220u l=2u ng=22")
    lines.append(".ends source_mirror")
    return "\n".join(lines) + "\n"


def test_mirror_devices_come_in_diode_cascode_output_order():
    devices = blocks.mirror_devices(mirror_netlist(("xco", "xmo", "xcd", "xmd")))
    assert [device.name for device in devices] == ["xmd", "xcd", "xmo", "xco"]


def test_mirror_devices_refuse_a_mirror_without_its_output_cascode():
    with pytest.raises(blocks.SimulationError):
        blocks.mirror_devices(mirror_netlist(("xmd", "xcd", "xmo")))


def test_mirror_sigma_reads_its_table(tmp_path):
    ratios = [0.99, 1.01, 1.0, 1.0]
    rows = ["copy ratio"] + [f"{index} {ratio}" for index, ratio in enumerate(ratios)]
    (tmp_path / "mirror_mismatch.dat").write_text("\n".join(rows) + "\n")
    mean, sigma = blocks.read_mirror(tmp_path, copies=4)
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(np.std(ratios, ddof=1))
    with pytest.raises(blocks.SimulationError):
        blocks.read_mirror(tmp_path, copies=5)


def test_a_missing_mirror_table_stops_the_model(tmp_path):
    with pytest.raises(blocks.SimulationError):
        blocks.read_mirror(tmp_path)
    with pytest.raises(blocks.SimulationError):
        blocks.read_source(tmp_path)
