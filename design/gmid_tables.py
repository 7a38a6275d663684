import glob
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

# DEVICES AND SWEEPS
WIDTH_UM = 10.0
TEMPERATURE_C = 27
VGS_STEP_V = 0.01

FAMILIES = {
    "lv": {"corner_lib": "cornerMOSlv.lib", "vds_v": 0.6, "vgs_max_v": 1.2,
           "lengths_um": [0.13, 0.5, 1.0, 2.0, 5.0, 10.0]},
    "hv": {"corner_lib": "cornerMOShv.lib", "vds_v": 1.5, "vgs_max_v": 3.0,
           "lengths_um": [0.6, 1.0, 2.0, 5.0]},
}

DEVICES = [
    ("sg13_lv_nmos", "lv", +1),
    ("sg13_lv_pmos", "lv", -1),
    ("sg13_hv_nmos", "hv", +1),
    ("sg13_hv_pmos", "hv", -1),
]

# The PSP instance inside each kit subcircuit reports these operating-point values.
# PMOS values come out as magnitudes.
OPERATING_POINT = ["ids", "gm", "gds", "vdss", "vth"]

COLUMNS = ["l_um", "vgs_v", "id_per_w_a_per_um", "gm_id_per_v", "gds_id_per_v",
           "vdsat_v", "vth_v"]

OUTPUT_DIR = Path(__file__).resolve().parent / "gmid"


# KIT PATHS
def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("gmid_tables: PDK_ROOT is not set")
    ngspice_dir = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi_files = sorted(glob.glob(str(ngspice_dir / "osdi" / "*.osdi")))
    if not osdi_files:
        sys.exit(f"gmid_tables: no OSDI models under {ngspice_dir / 'osdi'}")
    return ngspice_dir / "models", osdi_files


def spiceinit_text(osdi_files):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in osdi_files]
    return "\n".join(lines) + "\n"


# DECK
def vector_name(index, device, quantity):
    return f"@n.xl{index}.n{device}[{quantity}]"


def deck_text(device, family, polarity, models_dir, data_file):
    settings = FAMILIES[family]
    lengths = settings["lengths_um"]
    vds = polarity * settings["vds_v"]
    vgs_stop = polarity * settings["vgs_max_v"]
    vgs_step = polarity * VGS_STEP_V

    lines = [f"gm/ID sweep of {device}",
             f".lib {models_dir / settings['corner_lib']} mos_tt",
             f".temp {TEMPERATURE_C}",
             f"vd drain 0 {vds}",
             "vg gate 0 0"]
    for index, length in enumerate(lengths):
        lines.append(f"xl{index} drain gate 0 0 {device} w={WIDTH_UM}u l={length}u ng=1")

    vectors = [vector_name(index, device, quantity)
               for index in range(len(lengths)) for quantity in OPERATING_POINT]
    lines.append(".save " + " ".join(vectors))
    lines += [".control",
              f"dc vg 0 {vgs_stop} {vgs_step}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {data_file} " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors


# SIMULATION
def run_sweep(device, family, polarity, models_dir, osdi_files):
    with tempfile.TemporaryDirectory(prefix="gmid_") as work_dir:
        work = Path(work_dir)
        (work / ".spiceinit").write_text(spiceinit_text(osdi_files))
        data_file = work / "sweep.txt"
        deck, vectors = deck_text(device, family, polarity, models_dir, data_file)
        (work / "sweep.sp").write_text(deck)

        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work,
                                capture_output=True, text=True, timeout=600)
        if result.returncode != 0 or not data_file.exists():
            sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
            sys.exit(f"gmid_tables: ngspice failed on {device}")

        with open(data_file) as handle:
            header = handle.readline().split()
        expected = ["v-sweep"] + vectors
        if header != expected:
            sys.exit(f"gmid_tables: unexpected columns for {device}: {header[:3]}")
        data = np.loadtxt(data_file, skiprows=1, ndmin=2)

    if data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        sys.exit(f"gmid_tables: garbled sweep data for {device}")
    return data


# TABLE
def build_table(device, family, data):
    settings = FAMILIES[family]
    vgs = np.round(np.abs(data[:, 0]), 6)
    expected_points = int(round(settings["vgs_max_v"] / VGS_STEP_V)) + 1
    if len(vgs) != expected_points or abs(vgs[-1] - settings["vgs_max_v"]) > 1e-6:
        sys.exit(f"gmid_tables: {device} sweep has {len(vgs)} points, "
                 f"expected {expected_points}")

    count = len(OPERATING_POINT)
    rows = []
    for index, length in enumerate(settings["lengths_um"]):
        block = np.abs(data[:, 1 + index * count: 1 + (index + 1) * count])
        ids, gm, gds, vdsat, vth = block.T
        if np.any(ids <= 0):
            sys.exit(f"gmid_tables: {device} L={length} um has zero drain current")
        rows.append(np.column_stack([
            np.full_like(vgs, length), vgs, ids / WIDTH_UM, gm / ids, gds / ids,
            vdsat, vth]))
    return np.vstack(rows)


def write_table(device, table):
    OUTPUT_DIR.mkdir(parents=True, exist_ok=True)
    path = OUTPUT_DIR / f"{device}.csv"
    with open(path, "w") as handle:
        handle.write("# generated by design/gmid_tables.py, do not edit\n")
        handle.write(",".join(COLUMNS) + "\n")
        for row in table:
            handle.write(f"{row[0]:g},{row[1]:.3f}," + ",".join(f"{value:.5g}" for value in row[2:]) + "\n")
    return path


# MAIN
def main():
    models_dir, osdi_files = kit_paths()
    start = time.monotonic()

    for device, family, polarity in DEVICES:
        data = run_sweep(device, family, polarity, models_dir, osdi_files)
        table = build_table(device, family, data)
        path = write_table(device, table)
        print(f"{path.name}: {len(table)} rows, {path.stat().st_size / 1000:.0f} kB")

    print(f"gm/ID tables written in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
