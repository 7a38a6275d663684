import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

from analysis.cli import run
from model import blocks, staircase
from model.dac import CELL_COUNT, CODES, ModelError

OPERATING_POINTS = blocks.ROOT / "benches" / "agreement_op.sp"
OPERATING_POINT_RIG = [
    blocks.ROOT / "spice" / "dac_core.spice",
    blocks.ROOT / "benches" / "include" / "static_rig.spice",
    blocks.ROOT / "benches" / "include" / "static_controls.spice",
]
TIMES = "agreement_check_times.txt"
LIMIT_LSB = 0.002


# OPERATING POINTS
def operating_points(folder, includes):
    deck = blocks.compose_deck(OPERATING_POINTS, [*includes, *OPERATING_POINT_RIG], {})
    blocks.run_ngspice(folder, "agreement_op", deck)
    return read_operating_points(folder)


def read_operating_points(folder):
    alone = blocks.table(folder, "agreement_cells.dat", ["row", "alone_ua"])
    codes = blocks.table(folder, "agreement_codes.dat", ["code", "iout_ua"])
    if len(alone["row"]) != CELL_COUNT + 1 or np.any(alone["row"] != np.arange(CELL_COUNT + 1)):
        raise ModelError("agreement_cells.dat does not hold rows 0 to 19 in order")
    if len(codes["code"]) != CODES or np.any(codes["code"] != np.arange(CODES)):
        raise ModelError("agreement_codes.dat does not hold codes 0 to 255 in order")
    return alone["alone_ua"], codes["iout_ua"]


# COMPARISON
def largest_difference(staircase_ua, operating_ua):
    difference = np.abs(np.asarray(staircase_ua, dtype=np.float64) - np.asarray(operating_ua, dtype=np.float64))
    worst = int(np.argmax(difference))
    return float(difference[worst]), worst


def compare(folder):
    """Largest difference of the lone-cell steps and of the codes, in LSB of 1 uA, from a run folder."""
    alone_op, codes_op = read_operating_points(folder)
    log = (folder / "agreement.log").read_text(errors="replace")
    alone_staircase, codes_staircase = staircase.read_steps(folder, log)
    alone_lsb, alone_row = largest_difference(alone_staircase, alone_op)
    code_lsb, code = largest_difference(codes_staircase, codes_op)
    return [
        ("alone_difference_lsb", alone_lsb),
        ("alone_difference_row", alone_row),
        ("code_difference_lsb", code_lsb),
        ("code_difference_code", code),
    ]


# RUN TIMES
def write_times(folder, times):
    (folder / TIMES).write_text("".join(f"{name} = {value!r}\n" for name, value in times))


def read_times(folder):
    path = folder / TIMES
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    text = path.read_text()
    return {name: blocks.echoed(text, name) for name in ("operating_points_s", "staircase_s")}


# BENCH
def simulate(folder):
    includes = [folder.header, folder.netlist]

    start = time.monotonic()
    operating_points(folder.path, includes)
    operating_s = time.monotonic() - start

    start = time.monotonic()
    staircase.simulate(folder.path, includes)
    staircase_s = time.monotonic() - start

    times = [("operating_points_s", operating_s), ("staircase_s", staircase_s)]
    write_times(folder.path, times)
    return compare(folder.path) + times


# RECORD
def describe_row(row):
    return "every cell off" if row == 0 else f"cell {row - 1} alone"


def record(folder, command):
    figures = dict(compare(folder))
    times = read_times(folder)
    held = figures["alone_difference_lsb"] <= LIMIT_LSB and figures["code_difference_lsb"] <= LIMIT_LSB
    lines = [
        "Written by `make agreement-check` (python3 -m model.agreement_check --record) from the run of",
        f"`{command}`.",
        "Both methods ran the whole DAC on the same mismatch-free netlist at tt, with the unit array and the",
        "protection block extracted and the bias block and the 19 switch drivers as schematics. The staircase",
        f"holds where each difference is at most {LIMIT_LSB} LSB (1 LSB = 1 uA).",
        "",
        "| steps | largest difference (LSB) | where | held |",
        "|---|---|---|---|",
        f"| every cell off and each cell alone, 20 steps | {figures['alone_difference_lsb']:.7f} "
        f"| {describe_row(figures['alone_difference_row'])} "
        f"| {'yes' if figures['alone_difference_lsb'] <= LIMIT_LSB else 'no'} |",
        f"| codes 0 to 255 | {figures['code_difference_lsb']:.7f} | code {figures['code_difference_code']} "
        f"| {'yes' if figures['code_difference_lsb'] <= LIMIT_LSB else 'no'} |",
        "",
        "| method | deck | run time on one core (s) |",
        "|---|---|---|",
        f"| operating points, alter and op | benches/agreement_op.sp | {times['operating_points_s']:.0f} |",
        f"| transient staircase | benches/agreement.sp | {times['staircase_s']:.0f} |",
    ]
    return lines, held


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.agreement_check")
    parser.add_argument("--record", metavar="RUN_FOLDER", help="write the markdown record of a finished run")
    parser.add_argument("--command", help="the command that made the run, for the record")
    arguments = parser.parse_args(argv)

    if arguments.record is None:
        return run(parser.prog, lambda: simulate(blocks.RunFolder.from_environment()))

    if not arguments.command:
        parser.error("--record needs --command")
    try:
        lines, held = record(Path(arguments.record), arguments.command)
    except (ModelError, OSError) as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if not held:
        print(f"{parser.prog}: error: a difference exceeds {LIMIT_LSB} LSB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
