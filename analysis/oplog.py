import argparse
import re
import sys

from analysis import AnalysisError
from analysis.cli import resolve_path, run

# ngspice falls back to a transient operating point when gmin and source stepping fail,
# and then carries on with a point that may be unsettled.
FALLBACK = re.compile(r"transient op", re.IGNORECASE)
ANALYSIS = re.compile(r"Doing analysis at TEMP", re.IGNORECASE)


class OperatingPointError(AnalysisError):
    pass


def count_fallbacks(text):
    if not ANALYSIS.search(text):
        raise OperatingPointError("the log shows no analysis")
    return len(FALLBACK.findall(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.oplog")
    parser.add_argument("--log", default="run.log")
    arguments = parser.parse_args(argv)

    def compute():
        with open(resolve_path(arguments.log), errors="replace") as log:
            return [("op_fallbacks", count_fallbacks(log.read()))]

    return run("python3 -m analysis.oplog", compute)


if __name__ == "__main__":
    sys.exit(main())
