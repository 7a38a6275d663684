import numpy as np
import pytest

from analysis import AnalysisError
from analysis.glitch import GlitchError, glitch_impulse, lobe_areas
from analysis.table import write_table
from support import figures, run_module

EDGE = 100e-9
END = 600e-9
WINDOW = 50e-9


def carry_step(step=1.0, lobes=(), stop=650e-9, start=127.0):
    time = np.arange(0.0, stop, 0.05e-9)
    current = np.where(time > EDGE, start + step, start)
    for centre, height in lobes:
        current = current + height * np.clip(1.0 - np.abs(time - centre) / 1e-9, 0.0, None)
    return time, current


def test_lobes_split_exactly_at_a_crossing():
    positive, negative = lobe_areas(np.array([0.0, 2.0]), np.array([3.0, -1.0]))
    assert positive == pytest.approx(0.5 * 3.0 * 1.5)
    assert negative == pytest.approx(-0.5 * 1.0 * 0.5)


@pytest.mark.parametrize("first, second", [(20.0, -10.0), (-10.0, 20.0)])
def test_larger_lobe_is_the_impulse_in_either_order(first, second):
    time, current = carry_step(lobes=[(150e-9, first), (160e-9, second)])
    result = glitch_impulse(time, current, EDGE, END, WINDOW, 0.5, 2.0)
    assert result.impulse_pc == pytest.approx(0.02, rel=1e-3)
    assert result.net_pc == pytest.approx(0.01, rel=1e-3)
    assert result.positive_pc == pytest.approx(0.02, rel=1e-3)
    assert result.negative_pc == pytest.approx(-0.01, rel=1e-3)


@pytest.mark.parametrize("step", [1.0, -1.0])
def test_first_order_tail_gives_step_times_tau(step):
    time = np.arange(0.0, 650e-9, 0.05e-9)
    tau = 5e-9
    current = 127.0 + np.where(time > EDGE, step * (1.0 - np.exp(-(time - EDGE) / tau)), 0.0)
    result = glitch_impulse(time, current, EDGE, END, WINDOW, 0.5, 2.0)
    assert result.impulse_pc == pytest.approx(1e-6 * tau * 1e12, rel=1e-2)
    assert result.net_pc == pytest.approx(-step * 1e-6 * tau * 1e12, rel=1e-2)
    assert result.final - result.initial == pytest.approx(step, rel=1e-6)


def test_full_scale_step_is_not_a_carry_step():
    time, current = carry_step(step=255.0, start=0.0)
    with pytest.raises(GlitchError, match="not the carry step"):
        glitch_impulse(time, current, EDGE, END, WINDOW, 0.5, 2.0)
    time, current = carry_step(step=0.0)
    with pytest.raises(GlitchError, match="not the carry step"):
        glitch_impulse(time, current, EDGE, END, WINDOW, 0.5, 2.0)


def test_window_outside_the_table_fails():
    time, current = carry_step(stop=400e-9)
    with pytest.raises(AnalysisError, match="not inside the table"):
        glitch_impulse(time, current, EDGE, END, WINDOW, 0.5, 2.0)


def test_command_prints_prefixed_figures(tmp_path):
    time, current = carry_step(lobes=[(150e-9, 40.0)])
    write_table(tmp_path / "settle.dat", {"time": time, "iout_ua": current})
    result = run_module("analysis.glitch", [
        "--table", "settle.dat", "--edge", str(EDGE), "--end", str(END), "--prefix", "carry_up",
    ], tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["carry_up_glitch_pc"] == pytest.approx(0.04, rel=1e-3)
    assert values["carry_up_step_ua"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("content", [None, "time iout_ua\n0 1\n1e-9 x\n", "time other\n0 1\n1 2\n", "x iout_ua\n0 1\n1 2\n"])
def test_missing_or_garbled_table_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "settle.dat").write_text(content)
    result = run_module("analysis.glitch", [
        "--table", "settle.dat", "--edge", str(EDGE), "--end", str(END),
    ], tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "error" in result.stderr
