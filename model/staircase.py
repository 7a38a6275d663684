import argparse
import sys
from pathlib import Path

import numpy as np

from analysis.cli import resolve_path, run
from model import blocks
from model.dac import CELL_COUNT, CODES, ModelError, selection

DECK = blocks.ROOT / "benches" / "agreement.sp"
RIG = [blocks.ROOT / "spice" / "dac_core.spice", blocks.ROOT / "benches" / "include" / "static_rig.spice"]
CONTROLS = "agreement_controls.spice"
TABLE = "agreement_steps.dat"
CODE_CONTROLS = blocks.ROOT / "benches" / "include" / "code_staircase.spice"
CODE_CONTROLS_COMMAND = "python3 -m model.staircase --write-codes benches/include/code_staircase.spice"

# STEPS
# Step 0 has every cell off, step j + 1 has cell j alone and step 20 + c holds code c.
ALONE_STEPS = CELL_COUNT + 1
STEPS = ALONE_STEPS + CODES
POINTS_PER_LINE = 8


def step_switches():
    alone = np.vstack([np.zeros(CELL_COUNT), np.eye(CELL_COUNT)])
    return np.vstack([alone, selection()])


# CONTROL SOURCES
def _level(on):
    return "{vdd}" if on else "0"


def control_sources(switches=None):
    """One PWL source per driver input, on the nodes that static_rig.spice expects.

    Step k starts at k hold, and each change of a control takes one edge from there. The deck
    sets hold and edge, so the times stay expressions here. Without switches the steps are those
    of the agreement staircase.
    """
    if switches is None:
        switches = step_switches()
    lines = []
    for cell in range(CELL_COUNT):
        points = [("0", _level(switches[0, cell]))]
        for step in range(1, len(switches)):
            before, after = switches[step - 1, cell], switches[step, cell]
            if before != after:
                points.append((f"{{{step}*hold}}", _level(before)))
                points.append((f"{{{step}*hold+edge}}", _level(after)))
        pairs = [f"{time} {value}" for time, value in points]
        chunks = [" ".join(pairs[start : start + POINTS_PER_LINE]) for start in range(0, len(pairs), POINTS_PER_LINE)]
        lines.append(f"vd{cell} dsrc{cell} 0 pwl(")
        lines += [f"+ {chunk}" for chunk in chunks]
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def code_sources():
    """The control sources of a staircase of the 256 codes alone, code 0 first."""
    return f"* Written by {CODE_CONTROLS_COMMAND}\n" + control_sources(selection())


# TABLE CHECK
def check_table(table, stop_s, end_s, count):
    """Refuse a staircase table unless it holds all count steps, each sampled at the end of its hold.

    After "Timestep too small" ngspice carries on with the control block on a transient cut
    short, so the step numbers, their sample times and the last simulated time are all checked.
    """
    steps = table["step"]
    expected = np.arange(count)
    shared = min(len(steps), count)
    wrong = np.flatnonzero(steps[:shared] != expected[:shared])
    if len(wrong):
        row = int(wrong[0])
        raise ModelError(f"the staircase table holds step {steps[row]:g} where step {row} belongs")
    if len(steps) != count:
        raise ModelError(f"the staircase table has {len(steps)} steps, expected {count}")
    if not (stop_s > 0):
        raise ModelError(f"the staircase stop time {stop_s!r} is not positive")
    if end_s < stop_s * (1 - 1e-9):
        raise ModelError(f"the transient stopped at {end_s:.6g} s of {stop_s:.6g} s")
    hold = stop_s / count
    offset = np.abs(table["sample_s"] - (expected + 1) * hold)
    if np.any(offset > 1e-6 * hold):
        row = int(np.argmax(offset))
        raise ModelError(f"step {row} was sampled at {table['sample_s'][row]:.6g} s, not at the end of its hold")


def read_table(folder, name, log, count):
    table = blocks.table(folder, name, ["step", "sample_s", "iout_ua", "core_v"])
    check_table(table, blocks.echoed(log, "staircase_stop_s"), blocks.echoed(log, "staircase_end_s"), count)
    return table


def read_steps(folder, log):
    table = read_table(folder, TABLE, log, STEPS)
    current = table["iout_ua"]
    return current[:ALONE_STEPS], current[ALONE_STEPS:]


# RUN
def simulate(folder, includes):
    """IOUT with every cell off and each cell alone, then at every code, from one transient."""
    controls = folder / CONTROLS
    controls.write_text(control_sources())
    deck = blocks.compose_deck(DECK, [*includes, *RIG, controls], {})
    log = blocks.run_ngspice(folder, "agreement", deck)
    return read_steps(folder, log)


# COMMAND LINE
# --write-codes writes the control file that a code staircase deck includes. --table checks the
# staircase table of a deck bench after its run, and fails the bench when a step is missing.
def check_bench(table, log, count):
    folder = Path(resolve_path(table)).parent
    with open(resolve_path(log), errors="replace") as handle:
        text = handle.read()
    checked = read_table(folder, Path(table).name, text, count)
    return [("staircase_steps", len(checked["step"]))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.staircase")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--write-codes", metavar="PATH")
    action.add_argument("--table")
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--steps", type=int, default=CODES)
    arguments = parser.parse_args(argv)
    if arguments.write_codes:
        Path(arguments.write_codes).write_text(code_sources())
        return 0
    return run(parser.prog, lambda: check_bench(arguments.table, arguments.log, arguments.steps))


if __name__ == "__main__":
    sys.exit(main())
