import argparse
import math
import sys

import numpy as np

from analysis import AnalysisError
from analysis.cli import resolve_path, run


class TableError(AnalysisError):
    pass


def _parse_number(text):
    try:
        return float(text)
    except ValueError:
        return None


def _read_lines(path):
    try:
        with open(path, encoding="ascii", errors="strict") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise TableError(f"{path}: no such file")
    except UnicodeDecodeError:
        raise TableError(f"{path}: not a text table")
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})")

    # Blank lines are skipped. A second block appended by another wrdata call
    # then shows up as time going backwards, which read_table refuses.
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty file")
    return lines


def _parse(path):
    lines = _read_lines(path)

    # HEADER
    header_number, header_line = lines[0]
    names = header_line.split()
    if all(_parse_number(name) is not None for name in names):
        raise TableError(f"{path}: line {header_number} is numeric, expected a header of column names")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise TableError(f"{path}: column names repeated in the header: {', '.join(duplicates)}")

    # ROWS
    body = lines[1:]
    if len(body) < 2:
        raise TableError(f"{path}: {len(body)} data rows, need at least 2")
    tokens = []
    for number, line in body:
        fields = line.split()
        if len(fields) != len(names):
            raise TableError(
                f"{path}: line {number} has {len(fields)} fields, the header names {len(names)}"
            )
        tokens.extend(fields)

    try:
        values = np.asarray(tokens, dtype=np.float64)
    except ValueError:
        values = None
    if values is None or not np.all(np.isfinite(values)):
        for number, line in body:
            for field in line.split():
                value = _parse_number(field)
                if value is None:
                    raise TableError(f"{path}: line {number}: field {field!r} is not a number")
                if not math.isfinite(value):
                    raise TableError(f"{path}: line {number}: field {field!r} is not finite")
        raise TableError(f"{path}: fields that cannot be read as numbers")
    return names, values.reshape(len(body), len(names))


def read_table(path, columns, optional=()):
    path = str(path)
    names, values = _parse(path)

    missing = [name for name in columns if name not in names]
    if missing:
        raise TableError(
            f"{path}: column {', '.join(missing)} not in the header ({' '.join(names)})"
        )

    wanted = list(columns) + [name for name in optional if name in names]
    if "time" in names:
        wanted.append("time")
    table = {name: values[:, names.index(name)].copy() for name in wanted}

    if "time" in table:
        steps = np.diff(table["time"])
        if np.any(steps <= 0):
            row = int(np.argmax(steps <= 0)) + 2
            raise TableError(f"{path}: time is not strictly increasing at data row {row}")
    return table


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=np.float64) for name in names])
    width = 17
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" " + "".join(name.ljust(width) for name in names).rstrip() + "\n")
        for row in data:
            handle.write("".join(f"{value: .9e}".ljust(width) for value in row).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m analysis.table",
        description="Check an ngspice wrdata table and print its row count.",
    )
    parser.add_argument("--table", required=True)
    parser.add_argument("--column", action="append", required=True, help="column that must be present")
    parser.add_argument("--prefix", default="table")
    args = parser.parse_args(argv)

    def compute():
        table = read_table(resolve_path(args.table), args.column)
        return [(f"{args.prefix}_rows", len(table[args.column[0]]))]

    return run(parser.prog, compute)


if __name__ == "__main__":
    sys.exit(main())
