from pathlib import Path

import pytest

from model import agreement_check
from model.dac import ModelError

CASES = Path(__file__).resolve().parent / "cases"


# LARGEST DIFFERENCE
def test_largest_difference_finds_the_worst_in_either_order():
    assert agreement_check.largest_difference([1.0, 2.0, 3.0], [1.0, 2.003, 2.999]) == pytest.approx((0.003, 1))
    assert agreement_check.largest_difference([1.0, 2.0, 3.0], [1.002, 2.0, 3.005]) == pytest.approx((0.005, 2))


def test_largest_difference_counts_both_signs():
    difference, worst = agreement_check.largest_difference([5.0, 5.0], [5.001, 4.996])
    assert worst == 1 and difference == pytest.approx(0.004)


# COMPARISON
def test_comparison_of_a_run_folder():
    figures = dict(agreement_check.compare(CASES / "agreement_check_held"))
    assert figures["alone_difference_lsb"] == pytest.approx(0.0012)
    assert figures["alone_difference_row"] == 7
    assert figures["code_difference_lsb"] == pytest.approx(0.0015)
    assert figures["code_difference_code"] == 200


def test_record_holds_within_the_limit():
    lines, held = agreement_check.record(CASES / "agreement_check_held", "make agreement-check")
    text = "\n".join(lines)
    assert held
    assert "| every cell off and each cell alone, 20 steps | 0.0012000 | cell 6 alone | yes |" in text
    assert "| codes 0 to 255 | 0.0015000 | code 200 | yes |" in text
    assert "| 444 |" in text and "| 77 |" in text


def test_record_fails_over_the_limit():
    lines, held = agreement_check.record(CASES / "agreement_check_over", "make agreement-check")
    assert not held
    assert "| every cell off and each cell alone, 20 steps | 0.0031000 | every cell off | no |" in "\n".join(lines)
    assert agreement_check.main(["--record", str(CASES / "agreement_check_over"), "--command", "x"]) == 1


def test_record_main_passes_within_the_limit(capsys):
    assert agreement_check.main(["--record", str(CASES / "agreement_check_held"), "--command", "x"]) == 0
    assert "Written by `make agreement-check`" in capsys.readouterr().out


# MISSING INPUT
def test_record_without_run_times_fails(tmp_path):
    for name in ("agreement_steps.dat", "agreement.log", "agreement_cells.dat", "agreement_codes.dat"):
        (tmp_path / name).write_text((CASES / "agreement_check_held" / name).read_text())
    with pytest.raises(ModelError, match="agreement_check_times.txt"):
        agreement_check.record(tmp_path, "make agreement-check")


def test_record_without_the_op_tables_fails(capsys):
    assert agreement_check.main(["--record", str(CASES / "staircase_complete"), "--command", "x"]) == 1
    assert "agreement_cells.dat: no such file" in capsys.readouterr().err


def test_operating_points_out_of_order_fail(tmp_path):
    held = CASES / "agreement_check_held"
    (tmp_path / "agreement_cells.dat").write_text((held / "agreement_cells.dat").read_text())
    lines = (held / "agreement_codes.dat").read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    (tmp_path / "agreement_codes.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="codes 0 to 255 in order"):
        agreement_check.read_operating_points(tmp_path)
