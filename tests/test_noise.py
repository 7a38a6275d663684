import math
import shutil

import numpy as np
import pytest

from analysis.noise import NoiseError, integrated_rms, spot_density
from support import ROOT, figures, run_module

CASES = ROOT / "tests" / "cases"
FREQUENCY = 10 ** (1 + np.arange(51) / 10)


def test_white_noise_spot_and_band():
    density = np.full_like(FREQUENCY, 2e-12)
    assert spot_density(FREQUENCY, density, 1e3) == pytest.approx(2e-12, rel=1e-9)
    assert integrated_rms(FREQUENCY, density, 10, 1e6) == pytest.approx(2e-12 * math.sqrt(1e6 - 10), rel=1e-9)


def test_flicker_noise_is_exact_on_a_coarse_sweep():
    # 10 pA/sqrt(Hz) at 1 kHz falling as 1/sqrt(f), sampled at two points a decade.
    coarse = np.array([10.0, 31.6227766, 100.0, 1e3, 1e4, 1e5, 1e6])
    density = 10e-12 * np.sqrt(1e3 / coarse)
    assert spot_density(coarse, density, 1e3) == pytest.approx(10e-12, rel=1e-6)
    assert spot_density(coarse, density, 1e5) == pytest.approx(1e-12, rel=1e-6)
    expected = math.sqrt(1e-22 * 1e3 * math.log(1e5))
    assert integrated_rms(coarse, density, 10, 1e6) == pytest.approx(expected, rel=1e-6)


def test_band_inside_the_sweep():
    density = np.full_like(FREQUENCY, 1e-12)
    assert integrated_rms(FREQUENCY, density, 150, 250) == pytest.approx(1e-11, rel=1e-9)
    with pytest.raises(NoiseError, match="not inside the table"):
        integrated_rms(FREQUENCY, density, 1, 1e6)
    with pytest.raises(NoiseError, match="not inside the table"):
        spot_density(FREQUENCY, density, 2e6)
    with pytest.raises(NoiseError, match="empty"):
        integrated_rms(FREQUENCY, density, 1e3, 1e3)


def test_zero_or_unordered_spectrum_fails():
    density = np.full_like(FREQUENCY, 1e-12)
    density[20] = 0.0
    with pytest.raises(NoiseError, match="not positive at 1000 Hz"):
        integrated_rms(FREQUENCY, density, 10, 1e6)
    with pytest.raises(NoiseError, match="strictly increasing"):
        spot_density(FREQUENCY[::-1], np.ones_like(FREQUENCY), 1e3)


def test_cli_on_white_plus_flicker(tmp_path):
    shutil.copy(CASES / "noise_spectrum.txt", tmp_path / "noise_mid.dat")
    done = run_module("analysis.noise", ["--table", "noise_mid.dat", "--prefix", "mid"], tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result) == ["mid_density_1k_pa", "mid_density_100k_pa", "mid_rms_na"]

    # 10 pA/sqrt(Hz) white with its flicker corner at 10 kHz
    assert result["mid_density_1k_pa"] == pytest.approx(10 * math.sqrt(11), rel=1e-6)
    assert result["mid_density_100k_pa"] == pytest.approx(10 * math.sqrt(1.1), rel=1e-6)
    band = (1e6 - 10) + 1e4 * math.log(1e5)
    assert result["mid_rms_na"] == pytest.approx(10e-3 * math.sqrt(band), rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("noise_nan.txt", "not finite"),
    ("noise_garbled.txt", "not a number"),
    ("noise_wrong_column.txt", "column onoise_spectrum not in the header"),
    ("no_such_file.txt", "no such file"),
])
def test_cli_fails_on_bad_input(tmp_path, case, message):
    if (CASES / case).exists():
        shutil.copy(CASES / case, tmp_path / "noise.dat")
    done = run_module("analysis.noise", ["--table", "noise.dat", "--prefix", "full"], tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr
