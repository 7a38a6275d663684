import argparse
import os
import sys

import numpy as np

from analysis.cli import run
from model import blocks
from model.dac import endpoint_linearity, linearity_yield, output_current

SAMPLES = 1000


def electrode_voltage():
    """IOUT sits at VDDH, where the electrode returns and the core node climbs most."""
    text = os.environ.get("SIGNOFF_VDDH")
    if text is None:
        raise blocks.SimulationError("SIGNOFF_VDDH not set: run this through signoff")
    try:
        return float(text)
    except ValueError:
        raise blocks.SimulationError(f"SIGNOFF_VDDH {text!r} is not a number")


# BLOCK RUNS
def measure_blocks(folder, vout):
    """Array and protection without mismatch, and the unit sigma of this run's mismatch sample."""
    array, bias, protection = blocks.mismatch_free_blocks(folder, vout)
    sigma = blocks.unit_sigma(folder.path, folder.header, folder.netlist.read_text(), bias)
    return array, protection, sigma


def figures(array, protection, sigma, seed, samples=SAMPLES):
    result = linearity_yield(array, protection, sigma, samples, seed)
    inl, dnl = endpoint_linearity(output_current(array, protection, array.cell_ua))
    return [
        ("inl_yield_pct", float(result.inl_yield_pct)),
        ("dnl_yield_pct", float(result.dnl_yield_pct)),
        ("unit_sigma_pct", 100.0 * sigma),
        ("inl_p99_lsb", float(np.percentile(result.inl_max, 99))),
        ("inl_worst_lsb", float(np.max(result.inl_max))),
        ("dnl_p99_lsb", float(np.percentile(result.dnl_max, 99))),
        ("dnl_worst_lsb", float(np.max(result.dnl_max))),
        ("nominal_inl_lsb", float(np.max(np.abs(inl)))),
        ("nominal_dnl_lsb", float(np.max(np.abs(dnl)))),
        ("full_scale_ua", float(output_current(array, protection, array.cell_ua)[0, -1])),
        ("samples", samples),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.parse_args(argv)

    def compute():
        folder = blocks.RunFolder.from_environment()
        seed = blocks.seed_from_environment()
        array, protection, sigma = measure_blocks(folder, electrode_voltage())
        return figures(array, protection, sigma, seed)

    return run(parser.prog, compute)


if __name__ == "__main__":
    sys.exit(main())
