import argparse
import os
import sys

import numpy as np

from analysis.cli import run
from model import blocks
from model.dac import FULL_SCALE, endpoint_linearity, linearity_yield, output_current, source_match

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


def measure_source(folder, vddh):
    """Both polarities at VCM without mismatch, and the mirror's ratio sigma of this sample.

    Runs after measure_blocks, which writes the nominal header that the source runs use.
    """
    nominal = folder.path / blocks.NOMINAL_HEADER
    sink, source = blocks.source_block(folder.path, nominal, folder.netlist, blocks.common_mode(vddh))
    _, mirror_sigma = blocks.mirror_sigma(folder.path, folder.header, folder.netlist.read_text(), vddh)
    return sink, source, mirror_sigma


def source_figures(array, sink, source, sigma, mirror_sigma, seed, samples=SAMPLES):
    result = source_match(array, sink, source, sigma, mirror_sigma, samples, seed)
    sunk = output_current(array, sink, array.cell_ua, codes=[FULL_SCALE])[0, 0]
    sourced = output_current(array, source, array.cell_ua, codes=[FULL_SCALE])[0, 0]
    return [
        ("mirror_ratio", float(sourced / sunk)),
        ("mirror_sigma_pct", 100.0 * mirror_sigma),
        ("source_yield_pct", float(result.yield_pct)),
        ("source_p99_pct", float(np.percentile(np.abs(result.mismatch_pct), 99))),
    ]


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
        vddh = electrode_voltage()
        array, protection, sigma = measure_blocks(folder, vddh)
        sink, source, mirror_sigma = measure_source(folder, vddh)
        return figures(array, protection, sigma, seed) + source_figures(array, sink, source, sigma, mirror_sigma, seed)

    return run(parser.prog, compute)


if __name__ == "__main__":
    sys.exit(main())
