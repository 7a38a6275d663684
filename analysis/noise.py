import argparse
import math
import sys

import numpy as np

from analysis import AnalysisError
from analysis.cli import finite_float, resolve_path, run
from analysis.table import read_table

SPOTS = ((1e3, "1k"), (1e5, "100k"))
PICO = 1e-12
NANO = 1e-9


class NoiseError(AnalysisError):
    pass


def check_spectrum(frequency, density):
    if len(frequency) < 2:
        raise NoiseError(f"{len(frequency)} frequency points, need at least 2")
    if np.any(frequency <= 0):
        raise NoiseError("frequency column holds a value at or below 0 Hz")
    steps = np.diff(frequency)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise NoiseError(f"frequency is not strictly increasing at data row {row}")
    if not np.all(np.isfinite(density)):
        raise NoiseError("noise density is not finite")
    if np.any(density <= 0):
        at = frequency[int(np.argmax(density <= 0))]
        raise NoiseError(f"noise density is not positive at {at:g} Hz")


def clip_frequency(frequency, at):
    # wrdata prints nine significant digits, so 1 kHz may come back as 999.999999 Hz.
    slack = 1e-6
    if not frequency[0] * (1 - slack) <= at <= frequency[-1] * (1 + slack):
        raise NoiseError(
            f"{at:g} Hz is not inside the table ({frequency[0]:g} to {frequency[-1]:g} Hz)"
        )
    return min(max(at, frequency[0]), frequency[-1])


def interpolate(frequency, density, at):
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def spot_density(frequency, density, at):
    check_spectrum(frequency, density)
    return float(interpolate(frequency, density, clip_frequency(frequency, at)))


def integrated_rms(frequency, density, low, high):
    check_spectrum(frequency, density)
    if not high > low:
        raise NoiseError(f"band [{low:g}, {high:g}] Hz is empty")
    low, high = clip_frequency(frequency, low), clip_frequency(frequency, high)
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = interpolate(frequency, density, points) ** 2

    # BAND POWER
    # Each segment is a power law between its end points, which is exact for white and
    # 1/f noise however coarse the sweep.
    total = 0.0
    for f1, f2, p1, p2 in zip(points[:-1], points[1:], power[:-1], power[1:]):
        ratio = f2 / f1
        slope = math.log(p2 / p1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(ratio)
        else:
            total += p1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return math.sqrt(total)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m analysis.noise",
        description="Spot densities and integrated rms of an output noise current spectrum.",
    )
    parser.add_argument("--table", required=True)
    parser.add_argument("--column", default="onoise_spectrum", help="noise current density in A/sqrt(Hz)")
    parser.add_argument("--low", type=finite_float, default=10.0, help="band start in Hz")
    parser.add_argument("--high", type=finite_float, default=1e6, help="band stop in Hz")
    parser.add_argument("--prefix", required=True)
    args = parser.parse_args(argv)

    def compute():
        table = read_table(resolve_path(args.table), ["frequency", args.column])
        frequency, density = table["frequency"], table[args.column]
        figures = [
            (f"{args.prefix}_density_{label}_pa", spot_density(frequency, density, at) / PICO)
            for at, label in SPOTS
        ]
        rms = integrated_rms(frequency, density, args.low, args.high)
        figures.append((f"{args.prefix}_rms_na", rms / NANO))
        return figures

    return run(parser.prog, compute)


if __name__ == "__main__":
    sys.exit(main())
