import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from analysis import AnalysisError
from analysis.cli import finite_float
from analysis.linearity import endpoint_linearity
from analysis.ramp import sample_codes
from analysis.table import read_table

HEADING = "Written by `make ramp-reference` (analysis/ramp_reference.py) from one `signoff sim` run of the ramp bench."
NOTE = """\
# Ramp against its fine-step reference

CI runs the ramp bench with a 100 ns maximum step and `xtrtol` at 70. The reference is the same deck with `fine_steps=1`, which brings back the first cut's 10 ns maximum step and the trtol of 1 that ngspice forces on a deck with XSPICE devices. Both run the whole DAC with the unit array and the protection block extracted, the bias block, the switch drivers and the logic-output buffers as schematics, and the logic in the loop through d_cosim.

Each code current is the mean over the last 50 ns of its 500 ns period, as in the `ramp_typical` and `ramp_corners` rows. We take the difference of each code's current from the reference's and divide it by the reference's endpoint LSB.
"""


class RampReferenceError(AnalysisError):
    pass


@dataclass
class Agreement:
    short: np.ndarray
    reference: np.ndarray
    difference_lsb: np.ndarray
    worst_code: int

    @property
    def worst_lsb(self):
        return float(self.difference_lsb[self.worst_code])


def code_currents(path, first_edge, period, codes, window):
    table = read_table(path, ["iout_ua", "time"])
    return sample_codes(table["time"], table["iout_ua"], first_edge, period, codes, window)


def compare(short, reference):
    short = np.asarray(short, dtype=np.float64)
    reference = np.asarray(reference, dtype=np.float64)
    if short.shape != reference.shape:
        raise RampReferenceError(f"{len(short)} codes against {len(reference)} in the reference")
    lsb = endpoint_linearity(reference).lsb
    difference = (short - reference) / lsb
    return Agreement(short, reference, difference, int(np.argmax(np.abs(difference))))


def render(agreement, limit, command):
    short = endpoint_linearity(agreement.short)
    reference = endpoint_linearity(agreement.reference)
    last = len(agreement.short) - 1
    rows = [
        ("endpoint \\|INL\\|",
         f"{short.inl_max:.4f} LSB at code {short.inl_worst_code}",
         f"{reference.inl_max:.4f} LSB at code {reference.inl_worst_code}"),
        ("\\|DNL\\|",
         f"{short.dnl_max:.4f} LSB at code {short.dnl_worst_code}",
         f"{reference.dnl_max:.4f} LSB at code {reference.dnl_worst_code}"),
        ("code 0", f"{agreement.short[0]:.4f} uA", f"{agreement.reference[0]:.4f} uA"),
        (f"code {last}", f"{agreement.short[-1]:.4f} uA", f"{agreement.reference[-1]:.4f} uA"),
        ("LSB", f"{short.lsb:.5f} uA", f"{reference.lsb:.5f} uA"),
    ]
    verdict = "within" if abs(agreement.worst_lsb) <= limit else "outside"
    lines = [
        HEADING,
        "",
        NOTE,
        f"The run: `{command}`.",
        "",
        "| figure | CI deck | reference |",
        "|---|---|---|",
        *(f"| {name} | {ci} | {fine} |" for name, ci, fine in rows),
        "",
        f"The largest difference of a code current is {agreement.worst_lsb:+.5f} LSB at code "
        f"{agreement.worst_code}, {verdict} the {limit:g} LSB that the CI deck must hold.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m analysis.ramp_reference",
        description="Code currents of the CI ramp against the fine-step reference run.",
    )
    parser.add_argument("--short", required=True, help="ramp.dat of the CI deck")
    parser.add_argument("--reference", required=True, help="ramp.dat of the fine-step deck")
    parser.add_argument("--first-edge", type=finite_float, default=2.25e-6)
    parser.add_argument("--period", type=finite_float, default=500e-9)
    parser.add_argument("--codes", type=int, default=256)
    parser.add_argument("--window", type=finite_float, default=50e-9)
    parser.add_argument("--limit", type=finite_float, default=0.002, help="largest difference in LSB")
    parser.add_argument("--command", required=True, help="the signoff sim command of both runs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        currents = [
            code_currents(path, args.first_edge, args.period, args.codes, args.window)
            for path in (args.short, args.reference)
        ]
        agreement = compare(*currents)
        text = render(agreement, args.limit, args.command)
    except (AnalysisError, OSError) as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1

    # The record is written either way, so a drift shows in the document as well as in the exit code.
    Path(args.out).write_text(text)
    print(f"largest_difference_lsb = {agreement.worst_lsb!r}")
    print(f"largest_difference_code = {agreement.worst_code}")
    if abs(agreement.worst_lsb) > args.limit:
        print(
            f"{parser.prog}: error: code {agreement.worst_code} differs by {agreement.worst_lsb:+.5f} LSB, "
            f"more than {args.limit:g} LSB",
            file=sys.stderr,
        )
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
