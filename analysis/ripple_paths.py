import argparse
import csv
import math
import sys
from pathlib import Path

from analysis import AnalysisError
from analysis.table import read_table

LSB_UA = 1.0
CODES = (128, 255)
PATHS = (
    ("bias_ua", "bias block VDD, through VDDF"),
    ("protection_ua", "protection block VDD"),
    ("logic_ua", "logic levels into the drivers"),
    ("all_ua", "all paths together, AC"),
)
TRANSIENT_ROWS = {128: "ripple_mid", 255: "ripple_full"}
TRANSIENT_LABEL = "ripple bench, transient"

# A dead or starved DAC shows almost no ripple, so each code's DC current must be within
# 2 LSB of the code before its magnitudes count.
CURRENT_TOLERANCE_UA = 2.0

HEADING = "Written by `make ripple-paths` (analysis/ripple_paths.py) from one `signoff sim` run of the ripple_paths and ripple benches."
NOTE = """\
# Supply ripple by path

We split the 1.2 V core supply of the whole DAC into its three paths and put 50 mV at 1 MHz on one path at a time, with the other two quiet. Inside the bias block VDD feeds only the RC filter of VDDF, which supplies the switch drivers, the clamp diodes and the gate of the IBG cascode. The protection block's VDD pin reaches only wiring capacitance in its extracted layout, and the logic levels are the set controls into the 19 switch drivers. `benches/ripple_paths.sp` wires the blocks as `dac_core` does, apart from the split supplies, with the unit array and the protection block from their extracted layouts and the bias block and drivers as schematics.

Each figure is the magnitude of the IOUT current at 1 MHz from a small-signal AC run, with the switches static at the code and the electrode's 1 kOhm and 5 pF in place (1 LSB = 1 uA). The AC row of all paths drives the three together in phase, as one supply does. The transient row is the ripple bench at the same corner, which runs the logic in the loop and takes the largest deviation over five ripple periods.
"""


class RipplePathsError(AnalysisError):
    pass


def read_paths(path):
    columns = ["code", "iout_ua"] + [column for column, _ in PATHS]
    table = read_table(path, columns)
    rows = {}
    for index, code in enumerate(table["code"]):
        if code not in CODES or int(code) in rows:
            raise RipplePathsError(f"{path}: unexpected or repeated code {code:g}")
        rows[int(code)] = {column: float(table[column][index]) for column in columns}
    missing = [code for code in CODES if code not in rows]
    if missing:
        raise RipplePathsError(f"{path}: no row for code {', '.join(map(str, missing))}")

    for code, row in rows.items():
        if abs(row["iout_ua"] - code * LSB_UA) > CURRENT_TOLERANCE_UA:
            raise RipplePathsError(
                f"{path}: code {code} sinks {row['iout_ua']:g} uA, more than "
                f"{CURRENT_TOLERANCE_UA:g} uA from its nominal current"
            )
        for column, _ in PATHS:
            if row[column] < 0:
                raise RipplePathsError(f"{path}: negative magnitude {row[column]:g} in {column} at code {code}")
    return rows


def read_transient(path, corner):
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise RipplePathsError(f"{path}: no such file")

    figures = {}
    for code, row in TRANSIENT_ROWS.items():
        found = [record for record in records
                 if record.get("row") == row and (record.get("where") or "").split()[:1] == [corner]]
        if len(found) != 1:
            raise RipplePathsError(f"{path}: {len(found)} values of {row} at {corner}, expected 1")
        try:
            value = float(found[0]["value"])
        except (TypeError, ValueError):
            raise RipplePathsError(f"{path}: {row} at {corner} is not a number")
        if not math.isfinite(value) or value < 0:
            raise RipplePathsError(f"{path}: {row} at {corner} is {value:g}")
        figures[code] = value
    return figures


def collect(runs, corners):
    runs = Path(runs)
    results = {}
    for corner in corners:
        paths = read_paths(runs / "ripple_paths" / corner / "ripple_paths.dat")
        transient = read_transient(runs / "values.csv", corner)
        results[corner] = {
            code: [paths[code][column] / LSB_UA for column, _ in PATHS] + [transient[code]]
            for code in CODES
        }
    return results


def render(results, corners):
    lines = [HEADING, "", NOTE, "| code | path | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    labels = [label for _, label in PATHS] + [TRANSIENT_LABEL]
    for code in CODES:
        for index, label in enumerate(labels):
            cells = [f"{results[corner][code][index]:.2g}" for corner in corners]
            lines.append(f"| {code} | {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m analysis.ripple_paths",
        description="Table of the output ripple by supply path, in LSB, from a signoff sim run.",
    )
    parser.add_argument("--runs", required=True, help="the spec folder of the signoff sim run")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    corners = [corner for corner in args.corners.split(",") if corner]
    try:
        if not corners:
            raise RipplePathsError("no corners given")
        text = render(collect(args.runs, corners), corners)
    except (AnalysisError, OSError) as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
