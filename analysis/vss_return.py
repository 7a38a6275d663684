import argparse
import math
import re
import sys

from analysis import AnalysisError
from analysis.cli import resolve_path, run

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class ReturnError(AnalysisError):
    pass


def read_operating_point(path):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise ReturnError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise ReturnError(f"{path}: cannot read ({error})")
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ReturnError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise ReturnError(f"{path}:{number}: {match[2]!r} is not a number")
        if not math.isfinite(value):
            raise ReturnError(f"{path}:{number}: {match[1]} is not finite")
        values[match[1].lower()] = value
    return values


def return_rise(values, instance, net):
    # The port itself is the bench's ground. Every other piece of the net is named NET__*
    # by the resistance extraction, so a netlist without them carries no wire resistance.
    prefix = f"{instance}.{net}__".lower()
    pieces = {name: value for name, value in values.items() if name.startswith(prefix)}
    if not pieces:
        raise ReturnError(f"no pieces of {instance}.{net}: the netlist has no wire resistance")
    worst = max(pieces, key=pieces.get)
    return pieces[worst], sum(pieces.values()) / len(pieces), len(pieces), worst


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m analysis.vss_return",
        description="Highest piece of the array's extracted VSS net at full scale.",
    )
    parser.add_argument("--nodes", required=True, help="ngspice 'print all' of the operating point")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--net", default="vss")
    args = parser.parse_args(argv)

    def compute():
        values = read_operating_point(resolve_path(args.nodes))
        worst, mean, count, _ = return_rise(values, args.instance, args.net)
        return [("vss_rise_mv", worst * 1e3), ("vss_mean_mv", mean * 1e3), ("vss_pieces", count)]

    return run(parser.prog, compute)


if __name__ == "__main__":
    sys.exit(main())
