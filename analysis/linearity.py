import argparse
import sys
from dataclasses import dataclass

import numpy as np

from analysis import AnalysisError
from analysis.cli import resolve_path, run
from analysis.table import read_table


class LinearityError(AnalysisError):
    pass


@dataclass
class Linearity:
    inl: np.ndarray
    dnl: np.ndarray
    inl_max: float
    dnl_max: float
    inl_worst_code: int
    dnl_worst_code: int
    lsb: float


def endpoint_linearity(currents):
    currents = np.asarray(currents, dtype=np.float64)
    if currents.ndim != 1:
        raise LinearityError(f"expected one current per code, got shape {currents.shape}")
    codes = len(currents)
    if codes < 3:
        raise LinearityError(f"{codes} codes, need at least 3")
    if not np.all(np.isfinite(currents)):
        bad = int(np.argmin(np.isfinite(currents)))
        raise LinearityError(f"current of code {bad} is not finite")

    span = currents[-1] - currents[0]
    if not span > 0:
        raise LinearityError(
            f"full-scale span {span:g} is not positive (code 0 {currents[0]:g}, "
            f"code {codes - 1} {currents[-1]:g}), the DAC is dead or reversed"
        )
    lsb = span / (codes - 1)

    # ENDPOINT LINE
    line = currents[0] + np.arange(codes) * lsb
    inl = (currents - line) / lsb
    dnl = np.diff(currents) / lsb - 1.0

    # WORST CODES
    inl_worst = int(np.argmax(np.abs(inl)))
    dnl_worst = int(np.argmax(np.abs(dnl))) + 1
    return Linearity(
        inl=inl,
        dnl=dnl,
        inl_max=float(abs(inl[inl_worst])),
        dnl_max=float(abs(dnl[dnl_worst - 1])),
        inl_worst_code=inl_worst,
        dnl_worst_code=dnl_worst,
        lsb=float(lsb),
    )


def static_figures(path, column, prefix, codes=None):
    table = read_table(path, [column], optional=["code"])
    currents = table[column]
    if codes is not None and len(currents) != codes:
        raise LinearityError(f"{path}: {len(currents)} rows, expected {codes} codes")
    if "code" in table:
        expected = np.arange(len(currents))
        if np.any(np.abs(table["code"] - expected) > 1e-6):
            row = int(np.argmax(np.abs(table["code"] - expected) > 1e-6))
            raise LinearityError(
                f"{path}: column code reads {table['code'][row]:g} at row {row}, expected {row}"
            )

    result = endpoint_linearity(currents)
    lead = f"{prefix}_" if prefix else ""
    return [
        (f"{lead}inl_max_lsb", result.inl_max),
        (f"{lead}dnl_max_lsb", result.dnl_max),
        (f"{lead}lsb_ua", result.lsb),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m analysis.linearity",
        description="Endpoint INL and DNL of a static sweep with one row per code.",
    )
    parser.add_argument("--table", required=True)
    parser.add_argument("--column", required=True, help="code current in uA")
    parser.add_argument("--prefix", help="leading part of the figure names, none if left out")
    parser.add_argument("--codes", type=int, help="number of rows the sweep must hold")
    args = parser.parse_args(argv)
    return run(
        parser.prog,
        lambda: static_figures(resolve_path(args.table), args.column, args.prefix, args.codes),
    )


if __name__ == "__main__":
    sys.exit(main())
