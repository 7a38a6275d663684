import argparse
import sys

import numpy as np

from analysis import AnalysisError
from analysis.cli import finite_float, resolve_path, run
from analysis.linearity import endpoint_linearity
from analysis.table import read_table, write_table
from analysis.waveform import window_average


class RampError(AnalysisError):
    pass


def sample_codes(time, current, first_edge, period, codes, window):
    if not period > 0:
        raise RampError(f"period {period:g} s is not positive")
    if not 0 < window <= period:
        raise RampError(f"window {window:g} s is not within (0, period]")
    if codes < 3:
        raise RampError(f"{codes} codes, need at least 3")

    # Code k is loaded at first_edge + k * period and read just before the next edge.
    last_end = first_edge + codes * period
    if last_end > time[-1] + 1e-6 * window:
        raise RampError(
            f"table ends at {time[-1]:g} s, before the window of code {codes - 1} ends at {last_end:g} s"
        )
    samples = np.empty(codes)
    for code in range(codes):
        end = first_edge + (code + 1) * period
        samples[code] = window_average(time, current, end - window, end)
    return samples


def ramp_figures(time, current, first_edge, period, codes, window):
    samples = sample_codes(time, current, first_edge, period, codes, window)
    result = endpoint_linearity(samples)
    figures = [
        ("inl_max_lsb", result.inl_max),
        ("dnl_max_lsb", result.dnl_max),
        ("inl_worst_code", result.inl_worst_code),
        ("dnl_worst_code", result.dnl_worst_code),
        ("fs_ua", samples[-1]),
        ("zero_ua", samples[0]),
        ("lsb_ua", result.lsb),
    ]
    return samples, figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m analysis.ramp",
        description="Endpoint INL and DNL of the transient code ramp.",
    )
    parser.add_argument("--table", required=True)
    parser.add_argument("--column", default="iout_ua", help="output current in uA")
    parser.add_argument("--first-edge", type=finite_float, required=True,
                        help="clock edge that loads code 0, in s")
    parser.add_argument("--period", type=finite_float, required=True, help="clock period in s")
    parser.add_argument("--codes", type=int, default=256)
    parser.add_argument("--window", type=finite_float, required=True,
                        help="averaging window before each next edge, in s")
    parser.add_argument("--write", help="text file for the sampled code currents")
    args = parser.parse_args(argv)

    def compute():
        table = read_table(resolve_path(args.table), [args.column, "time"])
        samples, figures = ramp_figures(
            table["time"], table[args.column], args.first_edge, args.period, args.codes, args.window
        )
        if args.write:
            write_table(resolve_path(args.write), {"code": np.arange(args.codes), args.column: samples})
        return figures

    return run(parser.prog, compute)


if __name__ == "__main__":
    sys.exit(main())
