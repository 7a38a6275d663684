import argparse
import sys

import numpy as np

from analysis import AnalysisError
from analysis.cli import finite_float, resolve_path, run
from analysis.table import read_table
from analysis.waveform import window_average, window_points

LSB_UA = 1.0
MIN_SAMPLES = 20


class RippleError(AnalysisError):
    pass


def ripple_deviation(time, current, start, stop):
    points, values = window_points(time, current, start, stop)
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < MIN_SAMPLES:
        raise RippleError(
            f"{inside} samples in [{start:g}, {stop:g}] s, need at least {MIN_SAMPLES}"
        )
    mean = window_average(time, current, start, stop)
    deviation = float(np.max(np.abs(values - mean)))
    return deviation, mean


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m analysis.ripple",
        description="Largest output current deviation over whole supply ripple periods.",
    )
    parser.add_argument("--table", required=True)
    parser.add_argument("--column", default="iout_ua", help="output current in uA")
    parser.add_argument("--start", type=finite_float, required=True, help="window start in s")
    parser.add_argument("--stop", type=finite_float, required=True, help="window stop in s")
    parser.add_argument("--prefix", required=True)
    args = parser.parse_args(argv)

    def compute():
        table = read_table(resolve_path(args.table), [args.column, "time"])
        deviation, mean = ripple_deviation(table["time"], table[args.column], args.start, args.stop)
        return [
            (f"{args.prefix}_lsb", deviation / LSB_UA),
            (f"{args.prefix}_mean_ua", mean),
        ]

    return run(parser.prog, compute)


if __name__ == "__main__":
    sys.exit(main())
