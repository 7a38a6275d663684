import argparse
import sys
from dataclasses import dataclass

import numpy as np

from analysis import AnalysisError
from analysis.cli import finite_float, resolve_path, run
from analysis.table import read_table
from analysis.waveform import clip_window, window_average, window_points

PC_PER_UA_S = 1e6


class GlitchError(AnalysisError):
    pass


@dataclass
class Glitch:
    impulse_pc: float
    positive_pc: float
    negative_pc: float
    net_pc: float
    initial: float
    final: float


def lobe_areas(points, error):
    """Areas above and below zero of a piecewise-linear error, split exactly at each crossing."""
    start, stop = error[:-1], error[1:]
    widths = np.diff(points)
    crossing = start * stop < 0
    share = np.where(crossing, start / np.where(crossing, start - stop, 1.0), 0.0)
    first = 0.5 * start * share * widths
    second = 0.5 * stop * (1.0 - share) * widths
    whole = 0.5 * (start + stop) * widths
    areas = np.concatenate((np.where(crossing, first, whole), np.where(crossing, second, 0.0)))
    return float(np.sum(np.clip(areas, 0.0, None))), float(np.sum(np.clip(areas, None, 0.0)))


def glitch_impulse(time, current, edge, end, level_window, min_step, max_step):
    if not 0 < level_window < end - edge:
        raise GlitchError(f"level window {level_window:g} s does not fit between the edge and the end")
    edge, end = clip_window(time, edge, end)
    clip_window(time, edge - level_window, edge)

    # LEVELS BEFORE AND AFTER
    initial = window_average(time, current, edge - level_window, edge)
    final = window_average(time, current, end - level_window, end)
    step = final - initial
    if not min_step <= abs(step) <= max_step:
        raise GlitchError(
            f"step {step:g} uA from {initial:g} to {final:g} uA is outside "
            f"{min_step:g} to {max_step:g} uA, so this is not the carry step"
        )

    # LOBES AGAINST THE IDEAL STEP
    # The ideal output takes the final level at the edge. Each lobe is integrated on
    # its own, so a doublet whose halves cancel still shows its larger half.
    points, values = window_points(time, current, edge, end)
    positive, negative = lobe_areas(points, values - final)
    positive *= PC_PER_UA_S
    negative *= PC_PER_UA_S
    return Glitch(
        impulse_pc=max(positive, -negative),
        positive_pc=positive,
        negative_pc=negative,
        net_pc=positive + negative,
        initial=initial,
        final=final,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m analysis.glitch",
        description="Glitch impulse of a small code step.",
    )
    parser.add_argument("--table", required=True)
    parser.add_argument("--column", default="iout_ua", help="output current in uA")
    parser.add_argument("--edge", type=finite_float, required=True,
                        help="clock edge that loads the new code, in s")
    parser.add_argument("--end", type=finite_float, required=True,
                        help="end of the step's period, in s")
    parser.add_argument("--level-window", type=finite_float, default=50e-9,
                        help="window before the edge and before the end that gives each level, in s")
    parser.add_argument("--min-step", type=finite_float, default=0.5, help="smallest step in uA")
    parser.add_argument("--max-step", type=finite_float, default=2.0, help="largest step in uA")
    parser.add_argument("--prefix", help="name put in front of every figure")
    args = parser.parse_args(argv)

    def compute():
        table = read_table(resolve_path(args.table), [args.column, "time"])
        result = glitch_impulse(
            table["time"], table[args.column], args.edge, args.end,
            args.level_window, args.min_step, args.max_step,
        )
        figures = [
            ("glitch_pc", result.impulse_pc),
            ("glitch_net_pc", result.net_pc),
            ("step_ua", result.final - result.initial),
        ]
        if args.prefix:
            return [(f"{args.prefix}_{name}", value) for name, value in figures]
        return figures

    return run(parser.prog, compute)


if __name__ == "__main__":
    sys.exit(main())
