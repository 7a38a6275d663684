import argparse
import sys
from dataclasses import dataclass

import numpy as np

from analysis import AnalysisError
from analysis.cli import finite_float, resolve_path, run
from analysis.table import read_table
from analysis.waveform import clip_window, window_average, window_points

LSB_UA = 1.0


class SettlingError(AnalysisError):
    pass


@dataclass
class Settling:
    time: float
    initial: float
    final: float


def settling_time(time, current, edge, end, final_window, band, min_step):
    if not band > 0:
        raise SettlingError(f"band {band:g} uA is not positive")
    if not 0 < final_window < end - edge:
        raise SettlingError(
            f"final window {final_window:g} s does not fit between the edge and the end"
        )
    edge, end = clip_window(time, edge, end)

    # INITIAL AND FINAL VALUES
    before = np.searchsorted(time, edge, side="right") - 1
    initial = float(current[before])
    final = window_average(time, current, end - final_window, end)
    step = final - initial
    if abs(step) < min_step:
        raise SettlingError(
            f"step {step:g} uA from {initial:g} to {final:g} uA is below the {min_step:g} uA minimum"
        )

    # FINAL WINDOW INSIDE THE BAND
    points, values = window_points(time, current, end - final_window, end)
    error = np.abs(values - final)
    if np.any(error > band):
        worst = int(np.argmax(error))
        raise SettlingError(
            f"not settled, {error[worst]:g} uA off the final value at {points[worst]:g} s, "
            f"inside the final window"
        )

    # LAST EXIT FROM THE BAND
    points, values = window_points(time, current, edge, end)
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if len(outside) == 0:
        return Settling(time=0.0, initial=initial, final=final)
    last = int(outside[-1])
    level = final + band if values[last] > final else final - band
    fraction = (level - values[last]) / (values[last + 1] - values[last])
    crossing = points[last] + fraction * (points[last + 1] - points[last])
    return Settling(time=float(crossing - edge), initial=initial, final=final)


def tail_drift(time, current, end, later, final_window):
    if not later > end:
        raise SettlingError(f"tail point {later:g} s is not after the end {end:g} s")

    # Both values are window averages of the same length, so a slow drift shows
    # as their difference and a ripple of the window's length does not.
    final = window_average(time, current, end - final_window, end)
    settled = window_average(time, current, later - final_window, later)
    return abs(settled - final)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m analysis.settling",
        description="Settling time of the full-scale code step.",
    )
    parser.add_argument("--table", required=True)
    parser.add_argument("--column", default="iout_ua", help="output current in uA")
    parser.add_argument("--edge", type=finite_float, required=True,
                        help="clock edge that loads the final code, in s")
    parser.add_argument("--end", type=finite_float, required=True,
                        help="end of the settling window, in s")
    parser.add_argument("--final-window", type=finite_float, required=True,
                        help="window before the end that gives the final value, in s")
    parser.add_argument("--band", type=finite_float, default=0.5, help="error band in LSB")
    parser.add_argument("--min-step", type=finite_float, default=100.0,
                        help="smallest honest step in uA")
    parser.add_argument("--tail-at", type=finite_float,
                        help="a later time whose value is compared with the final value, in s")
    parser.add_argument("--prefix", help="name put in front of every figure")
    args = parser.parse_args(argv)

    def compute():
        table = read_table(resolve_path(args.table), [args.column, "time"])
        result = settling_time(
            table["time"], table[args.column], args.edge, args.end,
            args.final_window, args.band * LSB_UA, args.min_step,
        )
        figures = [
            ("time_ns", result.time * 1e9),
            ("final_ua", result.final),
            ("initial_ua", result.initial),
        ]
        if args.tail_at is not None:
            drift = tail_drift(
                table["time"], table[args.column], args.end, args.tail_at, args.final_window,
            )
            figures.append(("tail_lsb", drift / LSB_UA))
        if args.prefix:
            return [(f"{args.prefix}_{name}", value) for name, value in figures]
        return figures

    return run(parser.prog, compute)


if __name__ == "__main__":
    sys.exit(main())
