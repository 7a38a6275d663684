import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from analysis import AnalysisError  # noqa: E402
from analysis.ramp import sample_codes  # noqa: E402
from analysis.table import read_table  # noqa: E402
from analysis.waveform import window_average  # noqa: E402
from model.bench import SAMPLES  # noqa: E402
from model.dac import draw_cells, endpoint_linearity, output_current  # noqa: E402
from model.record import load  # noqa: E402

# The datasheet's curves, drawn from the run folders of one signoff run. Each picture names
# that run in its title line, given by --run.

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "#1e88e5", "slow": "#e53935", "fast": "#43a047"}

# BENCH TIMING
# The ramp loads code k at 2.25 us + k * 500 ns, the settling steps come at 3.25 us and 6.75 us.
RAMP_FIRST_EDGE = 2.25e-6
RAMP_PERIOD = 500e-9
RAMP_WINDOW = 50e-9
STEPS = [("0 to 255", 3.25e-6), ("255 to 0", 6.75e-6)]


class PlotError(Exception):
    pass


def folder(spec, bench, corner):
    path = Path(spec) / bench / corner
    if not path.is_dir():
        raise PlotError(f"{path}: no such run folder")
    return path


def figure(width=6.0, height=3.4, panels=1):
    shape = plt.subplots(1, panels, figsize=(width, height), dpi=110)
    return shape


def finish(fig, title, path):
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# MODEL PERCENTILE SAMPLE
def percentile_sample(spec, corner, percentile=99):
    """INL and DNL of the model draw whose worst |INL| sits at the given percentile."""
    array, protection, sigma = load(folder(spec, "model", f"{corner}_sample_1"))
    cells = draw_cells(array, sigma, SAMPLES, seed=1)
    inl, dnl = endpoint_linearity(output_current(array, protection, cells))
    worst = np.max(np.abs(inl), axis=1)
    index = int(np.argsort(worst)[int(round(percentile / 100 * (SAMPLES - 1)))])
    return inl[index], dnl[index], sigma


def linearity(spec, run_name, path):
    data = read_table(str(folder(spec, "ramp", "tt") / "ramp.dat"), ["time", "iout_ua"])
    codes = sample_codes(data["time"], data["iout_ua"], RAMP_FIRST_EDGE, RAMP_PERIOD, 256, RAMP_WINDOW)
    ramp_inl, ramp_dnl = endpoint_linearity(codes)
    model_inl, model_dnl, sigma = percentile_sample(spec, "tt")

    fig, (left, right) = figure(7.0, 3.2, 2)
    left.plot(ramp_inl[0], label="ramp, extracted core", color="#1e88e5", linewidth=0.9)
    left.plot(model_inl, label=f"model, 99th percentile (sigma {100 * sigma:.2f} %)", color="#e53935", linewidth=0.9)
    left.set_ylabel("INL (LSB)")
    right.plot(np.arange(1, 256), ramp_dnl[0], color="#1e88e5", linewidth=0.9)
    right.plot(np.arange(1, 256), model_dnl, color="#e53935", linewidth=0.9)
    right.set_ylabel("DNL (LSB)")
    for axes in (left, right):
        axes.set_xlabel("code")
        axes.grid(alpha=0.3)
    left.legend(fontsize=7)
    finish(fig, f"Endpoint INL and DNL at typical, ramp on the extracted core and the model\n{run_name}", path)


def settling(spec, run_name, path):
    fig, panels = plt.subplots(2, 2, figsize=(7.0, 5.4), dpi=110, sharex=True)
    for column, (name, edge) in enumerate(STEPS):
        current, error = panels[0][column], panels[1][column]
        for corner in CORNERS:
            data = read_table(str(folder(spec, "settle", corner) / "settle.dat"), ["time", "iout_ua"])
            keep = (data["time"] >= edge - 20e-9) & (data["time"] <= edge + 300e-9)
            final = window_average(data["time"], data["iout_ua"], edge + RAMP_PERIOD - RAMP_WINDOW, edge + RAMP_PERIOD)
            after = keep & (data["time"] > edge)
            time_ns = 1e9 * (data["time"] - edge)
            current.plot(time_ns[keep], data["iout_ua"][keep], color=COLOURS[corner], label=corner, linewidth=0.9)
            error.semilogy(time_ns[after], np.abs(data["iout_ua"][after] - final), color=COLOURS[corner], linewidth=0.9)
        error.axhline(0.5, color="black", linewidth=0.8, linestyle="--")
        error.set_ylim(1e-3, 500)
        current.set_ylabel("IOUT (uA)")
        current.set_title(f"code {name}", fontsize=8)
        error.set_xlabel("time from the clock edge (ns)")
        error.set_ylabel("|error| (LSB), band 0.5 LSB")
        for axes in (current, error):
            axes.grid(alpha=0.3, which="both")
    panels[0][0].legend(fontsize=7)
    finish(fig, f"Full-scale steps into 1 kOhm, 100 nF and 5 pF, extracted core\n{run_name}", path)


def compliance(spec, run_name, path):
    fig, axes = figure()
    for corner in CORNERS:
        data = read_table(str(folder(spec, "compliance", f"{corner}_vddh_3.6") / "compliance.dat"), ["iout", "iout_ua"])
        axes.plot(data["iout"], data["iout_ua"] - data["iout_ua"][-1], marker="o", markersize=2.5, color=COLOURS[corner], label=corner)
    axes.set_xlabel("IOUT (V)")
    axes.set_ylabel("full scale less its value at 3.6 V (uA)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    finish(fig, f"Full-scale current against the electrode voltage, VDDH 3.6 V, extracted core\n{run_name}", path)


def core_node(spec, run_name, path):
    fig, axes = figure()
    for corner in CORNERS:
        data = read_table(str(folder(spec, "core_node", f"{corner}_vddh_3.6") / "core_node.dat"), ["core_out", "core_dump"])
        codes = np.arange(len(data["core_out"]))
        axes.plot(codes, data["core_out"], color=COLOURS[corner], label=f"CORE_OUT {corner}")
        axes.plot(codes, data["core_dump"], color=COLOURS[corner], linestyle="--", label=f"CORE_DUMP {corner}")
    axes.axhline(1.0, color="black", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("core node (V)")
    axes.set_ylim(0.3, 1.05)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=3)
    finish(fig, f"Core nodes with IOUT and VDDH at 3.6 V, extracted core\n{run_name}", path)


# BIPHASIC PULSE
# The sink phase runs from the edge at 1.75 us, the source phase from 13.75 us, 10 us each.
BIPHASIC_PHASES = [("sink", 1.75e-6), ("source", 13.75e-6)]
BIPHASIC_PHASE = 10e-6


def biphasic(spec, run_name, path):
    fig, (current, pin) = plt.subplots(2, 1, figsize=(6.0, 4.6), dpi=110, sharex=True)
    for corner in CORNERS:
        data = read_table(str(folder(spec, "biphasic", corner) / "biphasic.dat"), ["time", "iout_ua", "iout"])
        time_us = 1e6 * data["time"]
        current.plot(time_us, data["iout_ua"], color=COLOURS[corner], label=corner, linewidth=0.9)
        pin.plot(time_us, data["iout"], color=COLOURS[corner], linewidth=0.9)
    for name, start in BIPHASIC_PHASES:
        for axes in (current, pin):
            axes.axvspan(1e6 * start, 1e6 * (start + BIPHASIC_PHASE), color="grey", alpha=0.08, linewidth=0)
        current.text(1e6 * (start + BIPHASIC_PHASE / 2), 0, f"{name} phase", ha="center", va="bottom", fontsize=7)
    current.set_ylabel("current into IOUT (uA)")
    pin.set_ylabel("IOUT (V)")
    pin.set_xlabel("time (us)")
    for axes in (current, pin):
        axes.grid(alpha=0.3)
    current.legend(fontsize=7)
    finish(fig, f"Biphasic pulse at code 255, electrode returned to VCM at each corner's VDDH, extracted core\n{run_name}", path)


# WAKE
# The DAC's STBY falls with code 255 loaded at the clock edge at 26.25 us.
WAKE_EDGE = 26.25e-6


def wake(spec, run_name, path):
    fig, (current, gates) = plt.subplots(2, 1, figsize=(6.0, 4.6), dpi=110, sharex=True)
    for corner in CORNERS:
        data = read_table(str(folder(spec, "wake", corner) / "wake.dat"), ["time", "iout_ua", "vbn", "vgh"])
        keep = (data["time"] >= WAKE_EDGE - 0.2e-6) & (data["time"] <= WAKE_EDGE + 4e-6)
        time_us = 1e6 * (data["time"][keep] - WAKE_EDGE)
        current.plot(time_us, data["iout_ua"][keep], color=COLOURS[corner], label=corner, linewidth=0.9)
        gates.plot(time_us, data["vgh"][keep], color=COLOURS[corner], linewidth=0.9)
        gates.plot(time_us, data["vbn"][keep], color=COLOURS[corner], linewidth=0.9, linestyle="--")
    current.axvline(1.0, color="black", linewidth=0.8, linestyle=":")
    current.set_ylabel("current into IOUT (uA)")
    gates.set_ylabel("VGH solid, VBN dashed (V)")
    gates.set_xlabel("time from STBY falling with code 255 (us), row limit dotted")
    for axes in (current, gates):
        axes.grid(alpha=0.3)
    current.legend(fontsize=7)
    finish(fig, f"Wake from standby to code 255, electrode returned to VDDH, extracted core\n{run_name}", path)


PLOTS = {
    "linearity": linearity,
    "settling": settling,
    "compliance": compliance,
    "core_node": core_node,
    "biphasic": biphasic,
    "wake": wake,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("spec", help="the spec folder of a signoff run, with one folder per bench")
    parser.add_argument("--run", required=True, help="the run's name for the pictures' titles")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    try:
        for name, draw in PLOTS.items():
            draw(arguments.spec, arguments.run, Path(arguments.out) / f"{name}.png")
    except (PlotError, AnalysisError, OSError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
