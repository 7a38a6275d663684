import argparse
import sys

import numpy as np

from analysis.cli import run
from model import blocks, staircase
from model.bench import electrode_voltage
from model.dac import CELL_COUNT, CODES, ModelError, endpoint_linearity, output_current


# CELLS FROM THE WHOLE DAC
def cells_at_reference(array, protection, alone_ua):
    """Each cell's current at the model's reference core voltage, from IOUT with that cell alone.

    alone_ua[0] is IOUT with every cell off, alone_ua[j + 1] with cell j alone. The protection
    table turns the rise of IOUT back into array current, and the array slope takes it from the
    core voltage of that small current to the reference voltage.
    """
    alone_ua = np.asarray(alone_ua, dtype=np.float64)
    if alone_ua.shape != (CELL_COUNT + 1,):
        raise ModelError(f"expected {CELL_COUNT + 1} currents with cells alone, got {alone_ua.shape}")
    rise = alone_ua[1:] - alone_ua[0]
    if not np.all(rise > 0):
        raise ModelError(f"cell {int(np.argmin(rise))} alone does not raise IOUT")
    array_ua = protection.array_current(rise + protection.output_current(np.zeros(1))[0])
    core = protection.core_voltage(array_ua)
    return array_ua / (1.0 + array.slope_per_v * (core - array.reference_v))


def compare(array, protection, alone_ua, code_ua):
    code_ua = np.asarray(code_ua, dtype=np.float64)
    if code_ua.shape != (CODES,):
        raise ModelError(f"expected {CODES} code currents, got {code_ua.shape}")
    cells = cells_at_reference(array, protection, alone_ua)
    model_inl, _ = endpoint_linearity(output_current(array, protection, cells))
    transistor_inl, _ = endpoint_linearity(code_ua)
    difference = np.abs(model_inl[0] - transistor_inl[0])
    worst = int(np.argmax(difference))
    return [
        ("inl_error_lsb", float(difference[worst])),
        ("inl_error_code", worst),
        ("transistor_inl_lsb", float(np.max(np.abs(transistor_inl)))),
        ("model_inl_lsb", float(np.max(np.abs(model_inl)))),
    ]


# RUNS
def measure(folder, vout):
    array, _, protection = blocks.mismatch_free_blocks(folder, vout)
    alone, codes = staircase.simulate(folder.path, [folder.header, folder.netlist])
    return compare(array, protection, alone, codes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.agreement")
    parser.parse_args(argv)
    return run(parser.prog, lambda: measure(blocks.RunFolder.from_environment(), electrode_voltage()))


if __name__ == "__main__":
    sys.exit(main())
