import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")

# Every corner must time these, or its worst slack says nothing about the reset release.
REQUIRED_CHECKS = (("setup", "max"), ("hold", "min"), ("recovery", "max"), ("removal", "min"))

DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
NET_ANTENNAS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
PIN_ANTENNAS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
ROUTE_SAVED = re.compile(r"write_db \S*5_2_route\.odb")

CORNER_LINE = re.compile(r"corner = (\S+)$")
CHECK_LINE = re.compile(r"check = (\w+) (min|max) (\d+) (\S+)$")
DERATE_LINE = re.compile(r"derate_(late|early)_pct = (\S+)$")


class FlowReportError(Exception):
    pass


def last_match(pattern, text, start=0):
    found = None
    for found in pattern.finditer(text, start):
        pass
    return found


def route_counts(text):
    drc = last_match(DRC_COUNT, text)
    if drc is None:
        raise FlowReportError("the route log has no count of DRC violations")
    done = ROUTE_DONE.search(text, drc.end())
    if done is None:
        raise FlowReportError("the route log does not show detailed routing complete")
    nets = last_match(NET_ANTENNAS, text, done.end())
    pins = last_match(PIN_ANTENNAS, text, done.end())
    if nets is None or pins is None:
        raise FlowReportError("the route log has no antenna check after detailed routing")
    if ROUTE_SAVED.search(text, max(nets.end(), pins.end())) is None:
        raise FlowReportError("the route log stops before the routed design was saved")
    net_count, pin_count = int(nets.group(1)), int(pins.group(1))
    if (net_count == 0) != (pin_count == 0):
        raise FlowReportError(f"the antenna check disagrees with itself: {net_count} nets, {pin_count} pins")
    return int(drc.group(1)), net_count


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what} is not finite: {text!r}")
    return value


def corner_timing(text):
    corner = None
    checks = {}
    derates = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("corner ="):
            match = CORNER_LINE.fullmatch(line)
            if match is None or corner is not None:
                raise FlowReportError(f"bad corner line: {line!r}")
            corner = match.group(1)
        elif line.startswith("check ="):
            match = CHECK_LINE.fullmatch(line)
            if match is None:
                raise FlowReportError(f"bad check line: {line!r}")
            role, side, count, slack = match.groups()
            if (role, side) in checks:
                raise FlowReportError(f"{role} {side} is reported twice")
            checks[(role, side)] = (int(count), number(slack, f"{role} slack"))
        elif line.startswith(("derate_late_pct", "derate_early_pct")):
            match = DERATE_LINE.fullmatch(line)
            if match is None:
                raise FlowReportError(f"bad derate line: {line!r}")
            derates[match.group(1)] = number(match.group(2), "derate")
    if corner is None:
        raise FlowReportError("the timing report names no corner")
    for role, side in REQUIRED_CHECKS:
        if checks.get((role, side), (0, 0.0))[0] == 0:
            raise FlowReportError(f"the {corner} corner has no {role} checks")
    for name in ("late", "early"):
        if name not in derates:
            raise FlowReportError(f"the {corner} corner reports no {name} derate")
    setup = min(slack for (role, side), (count, slack) in checks.items() if side == "max")
    hold = min(slack for (role, side), (count, slack) in checks.items() if side == "min")
    return corner, setup, hold, min(derates.values())


def combine(corners, expected=CORNERS):
    names = [corner for corner, *_ in corners]
    if sorted(names) != sorted(expected):
        raise FlowReportError(f"timed corners {names}, expected {list(expected)}")
    setup = min(setup for _, setup, _, _ in corners)
    hold = min(hold for _, _, hold, _ in corners)
    derate = min(derate for *_, derate in corners)
    return setup, hold, derate


def read(path):
    try:
        with open(path, errors="replace") as report:
            return report.read()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 flow/figures.py")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--timing", nargs="+", required=True)
    arguments = parser.parse_args(argv)

    try:
        drc, antennas = route_counts(read(arguments.route_log))
        corners = [corner_timing(read(path)) for path in arguments.timing]
        setup, hold, derate = combine(corners)
    except FlowReportError as error:
        print(f"flow/figures.py: {error}", file=sys.stderr)
        return 1

    for corner, corner_setup, corner_hold, _ in corners:
        print(f"{corner}: setup {corner_setup:.3f} ns, hold {corner_hold:.3f} ns", file=sys.stderr)
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"derate_pct = {derate:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
