import argparse
import re
import sys
from pathlib import Path

import numpy as np

from model import blocks
from model.bench import SAMPLES, figures, source_figures
from model.dac import ModelError, linearity_yield

CORNERS = ["tt", "slow", "fast"]
SIGMA_SCALES = [1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 3.0]
RUN = re.compile(r"^(?P<corner>\w+?)_sample_(?P<seed>\d+)$")


# RUN FOLDERS
def sample_folders(bench_folder):
    """Each corner's sample folders under a signoff sim output folder of the model bench."""
    found = {}
    for path in sorted(Path(bench_folder).iterdir()):
        match = RUN.match(path.name)
        if match and path.is_dir():
            found.setdefault(match["corner"], []).append((int(match["seed"]), path))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ModelError(f"{bench_folder}: no sample runs at {', '.join(missing)}")
    return {corner: sorted(found[corner]) for corner in CORNERS}


def load(folder):
    array, _ = blocks.read_array(folder)
    return array, blocks.read_protection(folder), blocks.read_unit_sigma(folder)


def load_source(folder):
    sink, source = blocks.read_source(folder)
    _, mirror_sigma = blocks.read_mirror(folder)
    return sink, source, mirror_sigma


# TABLES
def each_sample(folders):
    """Corner, seed and run folder of every sample, corner by corner."""
    for corner in CORNERS:
        for seed, folder in folders[corner]:
            yield corner, seed, folder


def sample_table(folders):
    lines = [
        "| corner | sample | unit sigma (%) | INL yield (%) | DNL yield (%) | p99 INL (LSB) | worst INL (LSB) | p99 DNL (LSB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, seed, folder in each_sample(folders):
        array, protection, sigma = load(folder)
        values = dict(figures(array, protection, sigma, seed))
        lines.append(
            f"| {corner} | {seed} | {values['unit_sigma_pct']:.3f} | {values['inl_yield_pct']:.1f} "
            f"| {values['dnl_yield_pct']:.1f} | {values['inl_p99_lsb']:.3f} | {values['inl_worst_lsb']:.3f} "
            f"| {values['dnl_p99_lsb']:.3f} |"
        )
    return lines


def source_table(folders):
    lines = [
        "| corner | sample | mirror ratio | mirror sigma (%) | source yield (%) | p99 source mismatch (%) |",
        "|---|---|---|---|---|---|",
    ]
    for corner, seed, folder in each_sample(folders):
        array, _, sigma = load(folder)
        sink, source, mirror_sigma = load_source(folder)
        values = dict(source_figures(array, sink, source, sigma, mirror_sigma, seed))
        lines.append(
            f"| {corner} | {seed} | {values['mirror_ratio']:.5f} | {values['mirror_sigma_pct']:.3f} "
            f"| {values['source_yield_pct']:.1f} | {values['source_p99_pct']:.3f} |"
        )
    return lines


def sweep(folders):
    """INL and DNL yield against the unit sigma, each corner's first sample scaled."""
    curves = {}
    for corner in CORNERS:
        seed, folder = folders[corner][0]
        array, protection, sigma = load(folder)
        rows = []
        for scale in SIGMA_SCALES:
            result = linearity_yield(array, protection, sigma * scale, SAMPLES, seed)
            rows.append((100.0 * sigma * scale, result.inl_yield_pct, result.dnl_yield_pct))
        curves[corner] = (100.0 * sigma, np.array(rows))
    return curves


def sweep_table(curves):
    lines = [
        "| sigma scale | " + " | ".join(f"{corner} sigma (%) | {corner} INL yield (%)" for corner in CORNERS) + " |",
        "|---" * (1 + 2 * len(CORNERS)) + "|",
    ]
    for index, scale in enumerate(SIGMA_SCALES):
        cells = [f"{curves[c][1][index, 0]:.3f} | {curves[c][1][index, 1]:.1f}" for c in CORNERS]
        lines.append(f"| {scale:g} | " + " | ".join(cells) + " |")
    return lines


# PLOT
def plot(curves, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner in CORNERS:
        measured, rows = curves[corner]
        line = axes.plot(rows[:, 0], rows[:, 1], marker="o", markersize=3, label=f"{corner} INL")
        axes.plot(rows[:, 0], rows[:, 2], linestyle="--", color=line[0].get_color(), label=f"{corner} DNL")
        axes.axvline(measured, color=line[0].get_color(), linewidth=0.8, linestyle=":")
    axes.axhline(99, color="black", linewidth=0.8)
    axes.set_xlabel("unit current sigma (%)")
    axes.set_ylabel("yield of 1000 samples (%)")
    axes.set_title("Model yield against unit sigma, measured sigma dotted, from make model", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.record")
    parser.add_argument("bench_folder", help="signoff sim output folder of the model bench")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the record")
    parser.add_argument("--plot", required=True)
    arguments = parser.parse_args(argv)
    try:
        folders = sample_folders(arguments.bench_folder)
        curves = sweep(folders)
        lines = [
            f"Generated by `make model` (python3 -m model.record) from the runs of `{arguments.command}`.",
            "Every figure is from the model, fed by the block runs of the extracted array, protection",
            "block and bias block at the same corner. Each sample draws 1000 arrays from its own seed.",
            "The INL and DNL columns are at IOUT = VDDH:",
            "",
            *sample_table(folders),
            "",
            "Source against sink at code 255, IOUT at VCM = (VDDH + 0.2 V)/2. The mirror ratio is the",
            "mismatch-free source current over the sunk current, from both polarities' block runs of",
            f"the schematic source mirror. Its sigma is over {blocks.MIRROR_COPIES} copies of the mirror's four devices in",
            "this sample's mismatch run. Each sample draws 1000 arrays and mirrors:",
            "",
            *source_table(folders),
            "",
            "Yield against the unit sigma, from each corner's first sample with its measured sigma scaled:",
            "",
            *sweep_table(curves),
        ]
        plot(curves, arguments.plot)
    except (ModelError, OSError) as error:
        print(f"model.record: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
