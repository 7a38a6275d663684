import argparse
import math
import os
import sys

from analysis import AnalysisError


def resolve_path(path):
    if os.path.isabs(path):
        return path
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder:
        return os.path.join(run_folder, path)
    return path


def finite_float(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def format_figures(figures):
    lines = []
    for name, value in figures:
        if isinstance(value, int):
            lines.append(f"{name} = {value}")
            continue
        value = float(value)
        if not math.isfinite(value):
            raise AnalysisError(f"figure {name} is not finite ({value})")
        lines.append(f"{name} = {value!r}")
    return lines


def run(program, compute):
    # Format every figure before printing any, so a failure leaves no partial output.
    try:
        lines = format_figures(compute())
    except (AnalysisError, OSError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
