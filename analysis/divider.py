import argparse
import sys
from dataclasses import dataclass

import numpy as np

from analysis import AnalysisError
from analysis.cli import resolve_path, run
from analysis.table import read_table

# Share of VDDH that the rhigh string sets on each tap
SHARES = {"vsh": 0.75, "vpc": 0.25}
COLUMNS = ["vddh", *SHARES]


class DividerError(AnalysisError):
    pass


@dataclass
class TapError:
    volts: float
    row: int


def tap_errors(table):
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise DividerError(f"column {', '.join(missing)} missing from the table")

    # The signed error of largest size, so that a lagging tap reads negative and a leading one positive
    errors = {}
    for node, share in SHARES.items():
        error = table[node] - share * table["vddh"]
        row = int(np.argmax(np.abs(error)))
        errors[node] = TapError(float(error[row]), row)
    return errors


def figures(errors, prefix=None):
    named = [(f"{node}_error_v", errors[node].volts) for node in SHARES]
    if prefix:
        return [(f"{prefix}_{name}", value) for name, value in named]
    return named


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m analysis.divider",
        description="Largest departure of VSH and VPC from their shares of VDDH over a bench table.",
    )
    parser.add_argument("--table", required=True)
    parser.add_argument("--prefix", help="name put in front of every figure")
    args = parser.parse_args(argv)
    return run(
        parser.prog,
        lambda: figures(tap_errors(read_table(resolve_path(args.table), COLUMNS)), args.prefix),
    )


if __name__ == "__main__":
    sys.exit(main())
