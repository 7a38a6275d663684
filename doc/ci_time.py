import argparse
import json
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

RUN_NAME = re.compile(r"^(?P<corner>[a-z]+)(?P<at>(?:_[a-z][a-z_]*?_[-0-9.e]+)*?)(?:_sample_(?P<sample>\d+))?$")
WALL_LINE = re.compile(r"^ci: make test took (\d+) s$", re.M)


class TimeTableError(Exception):
    pass


@dataclass
class Run:
    configuration: str
    group: str
    bench: str
    where: str
    sample: str
    fault: str
    seconds: float


# LEAF RUNS
# signoff writes NAME.log.cmd when it starts a tool and NAME.log while the tool runs,
# so the two modification times bracket each run. A fault's outer run.log spans its whole
# nested sign-off, whose own runs are counted one by one, so it is passed over.
def leaf_logs(folder):
    for command in sorted(folder.rglob("*.log.cmd")):
        log = command.with_name(command.name[: -len(".cmd")])
        if log.name == "run.log" and (command.parent / "run" / "report.json").exists():
            continue
        if not log.exists():
            raise TimeTableError(f"{command}: the tool started but wrote no {log.name}")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise TimeTableError(f"{log}: ends before its command file was written")
        yield command.parent, log.name, seconds


def describe(configuration, relative):
    parts = relative.parts
    fault = ""
    if parts and parts[0] == "faults":
        if len(parts) < 2:
            raise TimeTableError(f"{configuration}/{relative}: a fault run without a fault name")
        fault = parts[1]
        parts = parts[3:] if len(parts) > 2 and parts[2] == "run" else ()
        if not parts:
            return "faults", "patch and build", "", "", fault
    if len(parts) >= 3 and parts[0] == "spec":
        match = RUN_NAME.match(parts[2])
        if not match:
            raise TimeTableError(f"{configuration}/{relative}: run folder {parts[2]!r} has no corner")
        at = " ".join(
            f"{name}={value}" for name, value in re.findall(r"_([a-z][a-z_]*?)_([-0-9.e]+)", match["at"])
        )
        where = match["corner"] + (f" {at}" if at else "")
        return "spec", parts[1], where, match["sample"] or "", fault
    if parts and parts[0] in ("cells", "drc"):
        return parts[0], "/".join(parts[1:]) or parts[0], "", "", fault
    if parts and parts[0] == "spec":
        raise TimeTableError(f"{configuration}/{relative}: a spec run outside a bench and corner folder")
    return "/".join(parts) or "top", "", "", "", fault


def collect(signoff_folder):
    signoff_folder = Path(signoff_folder)
    reports = sorted(signoff_folder.glob("*/report.json"))
    if not reports:
        raise TimeTableError(f"{signoff_folder}: no configuration with a report.json")
    runs, walls = [], {}
    for report in reports:
        configuration = report.parent.name
        try:
            checks = json.loads(report.read_text())["checks"]
            walls[configuration] = sum(float(check["seconds"]) for check in checks.values())
        except (ValueError, KeyError, TypeError) as error:
            raise TimeTableError(f"{report}: not a signoff report ({error})")

        # One row per run folder: the simulation and its measurement script together.
        seconds = defaultdict(float)
        for folder, _, length in leaf_logs(report.parent):
            seconds[folder] += length
        if not seconds:
            raise TimeTableError(f"{report.parent}: no tool run was logged")
        for folder, length in seconds.items():
            group, bench, where, sample, fault = describe(configuration, folder.relative_to(report.parent))
            runs.append(Run(configuration, group, bench, where, sample, fault, length))
    return runs, walls


def read_wall(ci_log):
    match = WALL_LINE.search(Path(ci_log).read_text())
    if not match:
        raise TimeTableError(f"{ci_log}: no 'ci: make test took N s' line")
    return int(match[1])


# TABLE
def minutes(seconds):
    return f"{seconds / 60:.1f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def render(runs, walls, wall, run_name):
    total = sum(run.seconds for run in runs)
    lines = [
        "# CI run times",
        "",
        f"Written by `make ci-time` (`doc/ci_time.py`) from the signoff reports of {run_name}.",
        "Each run's minutes run from the moment signoff wrote its command to the last write of its log,",
        "and a bench's measurement script is counted in the same row as its simulation.",
        "Every run uses one core.",
        "",
        "## Summary",
        "",
    ]
    summary = [("wall time of make test", minutes(wall) if wall is not None else "not given"),
               ("sum of all run times", minutes(total))]
    summary += [(f"signoff run {name}, wall", minutes(seconds)) for name, seconds in sorted(walls.items())]
    lines += table(["figure", "minutes"], summary) + [""]

    # BY BENCH
    by_bench = defaultdict(lambda: [0, 0.0])
    for run in runs:
        key = (run.configuration, run.group, run.bench, run.fault)
        by_bench[key][0] += 1
        by_bench[key][1] += run.seconds
    rows = [(*key, count, minutes(seconds))
            for key, (count, seconds) in sorted(by_bench.items(), key=lambda item: -item[1][1])]
    lines += ["## By bench", ""]
    lines += table(["configuration", "check", "bench or step", "fault rerun", "runs", "minutes"], rows) + [""]

    # EVERY RUN
    ordered = sorted(runs, key=lambda run: (run.configuration, run.fault, run.group, run.bench,
                                            run.where, run.sample.zfill(3)))
    rows = [(run.configuration, run.group, run.bench, run.where, run.sample, run.fault, minutes(run.seconds))
            for run in ordered]
    lines += ["## Every run", ""]
    lines += table(["configuration", "check", "bench or step", "corner", "sample", "fault rerun", "minutes"], rows)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/ci_time.py")
    parser.add_argument("signoff_folder", help="build/signoff of a whole run")
    parser.add_argument("--ci-log", help="output of .ci/run, for the wall time of make test")
    parser.add_argument("--run", required=True, help="words that name the run")
    args = parser.parse_args(argv)
    try:
        runs, walls = collect(args.signoff_folder)
        wall = read_wall(args.ci_log) if args.ci_log else None
    except (TimeTableError, OSError) as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(render(runs, walls, wall, args.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
