import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from analysis import AnalysisError
from analysis.oplog import count_fallbacks
from analysis.table import read_table
from model.dac import UNIT_COUNT, Array, ModelError, Protection

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
MISMATCH_SECTION = re.compile(r"^(\.lib\s+\S+\s+)(\w+)_mismatch\s*$", re.IGNORECASE)


class SimulationError(ModelError):
    pass


# RUN FOLDER
@dataclass(frozen=True)
class RunFolder:
    """The folder, header and cell netlist that signoff gives a command bench."""

    path: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not set: run this through signoff")
        folder = cls(
            Path(os.environ["SIGNOFF_DIR"]),
            Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]),
        )
        for path in (folder.header, folder.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        return folder


def seed_from_environment():
    text = os.environ.get("SIGNOFF_SEED")
    if text is None:
        raise SimulationError("SIGNOFF_SEED not set: the model needs a mismatch row's seed")
    try:
        return int(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_SEED {text!r} is not an integer")


def nominal_header(text):
    """The header with each mismatch model section replaced by the plain corner section."""
    lines = []
    replaced = 0
    for line in text.splitlines():
        match = MISMATCH_SECTION.match(line.strip())
        if match:
            line = f"{match.group(1)}{match.group(2)}"
            replaced += 1
        lines.append(line)
    if replaced == 0:
        raise SimulationError("the header loads no mismatch models, so this is no mismatch run")
    return "\n".join(lines) + "\n"


# NGSPICE
def write_spiceinit(folder):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = models / name
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose_deck(body_path, includes, params):
    body = Path(body_path).read_text().splitlines()
    lines = [body[0]]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {name}={value!r}" for name, value in params.items()]
    lines += body[1:]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, deck):
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    write_spiceinit(folder)
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT
        )
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if errors:
        raise SimulationError(f"{name}: {errors[0].strip()} (see {log_path})")
    try:
        fallbacks = count_fallbacks(text)
    except AnalysisError as error:
        raise SimulationError(f"{name}: {error}")
    if fallbacks:
        raise SimulationError(f"{name}: {fallbacks} operating points reached only by the transient fallback")
    return text


def echoed(text, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise SimulationError(f"the log prints no {name}")
    return float(match.group(1))


def table(folder, name, columns):
    try:
        return read_table(str(folder / name), columns)
    except AnalysisError as error:
        raise SimulationError(str(error))


# NETLIST
@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    params: str

    @property
    def gate(self):
        return self.nodes[1]

    def line(self, name, drain, gate, source, body):
        return f"{name} {drain} {gate} {source} {body} {self.model} {self.params}"


def subckt_devices(text, subckt):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(
        rf"^\.subckt\s+{re.escape(subckt)}\b.*?$(.*?)^\.ends", joined, re.MULTILINE | re.DOTALL | re.IGNORECASE
    )
    if not match:
        raise SimulationError(f"the netlist has no subcircuit {subckt}")
    devices = []
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        params = [field for field in fields[5:] if "=" in field]
        devices.append(Device(fields[0], tuple(fields[1:5]), fields[5], " ".join(params)))
    return devices


def unit_devices(text):
    """The array's unit sources, the devices gated by VBN."""
    devices = [device for device in subckt_devices(text, "unit_array") if device.model == "sg13_lv_nmos"]
    units = [device for device in devices if device.gate.upper() == "VBN"]
    if len(units) != UNIT_COUNT:
        raise SimulationError(
            f"the array netlist has {len(units)} VBN-gated devices, the model expects {UNIT_COUNT}; "
            "it reads the flat, extracted unit_array"
        )
    return units


# BLOCK RUNS
@dataclass(frozen=True)
class BiasPoint:
    vbn: float
    unit_drain: float


def array_block(folder, header, netlist):
    deck = compose_deck(DECKS / "array_cells.sp", [header, netlist], {})
    run_ngspice(folder, "array_cells", deck)
    return read_array(folder)


def read_array(folder):
    log = (folder / "array_cells.log").read_text(errors="replace")
    low_v, high_v = echoed(log, "low_v"), echoed(log, "high_v")
    data = table(folder, "array_cells.dat", ["cell", "low_ua", "high_ua", "vbn", "vunit"])
    if len(data["cell"]) != 19 or np.any(data["cell"] != np.arange(19)):
        raise SimulationError("array_cells.dat does not hold cells 0 to 18 in order")
    slope = (data["high_ua"] - data["low_ua"]) / data["low_ua"] / (high_v - low_v)
    array = Array(cell_ua=data["low_ua"], slope_per_v=slope, reference_v=low_v)
    return array, BiasPoint(float(data["vbn"][0]), float(data["vunit"][0]))


def protection_block(folder, header, netlist, vout):
    deck = compose_deck(DECKS / "protection_curve.sp", [header, netlist], {"vout": vout})
    run_ngspice(folder, "protection_curve", deck)
    return read_protection(folder)


def read_protection(folder):
    data = table(folder, "protection_curve.dat", ["array_ua", "iout_ua", "core_v"])
    return Protection(array_ua=data["array_ua"], core_v=data["core_v"], iout_ua=data["iout_ua"])


NOMINAL_HEADER = "header_nominal.spice"


def mismatch_free_blocks(folder, vout):
    """Array and protection block runs of a mismatch run folder, with the plain corner models."""
    nominal = folder.path / NOMINAL_HEADER
    nominal.write_text(nominal_header(folder.header.read_text()))
    array, bias = array_block(folder.path, nominal, folder.netlist)
    return array, bias, protection_block(folder.path, nominal, folder.netlist, vout)


def unit_sigma(folder, header, netlist_text, bias):
    """Relative sigma of the unit current over every unit source of the array."""
    units = unit_devices(netlist_text)
    lines = [
        "model block run, mismatch of every unit source of the array",
        f".include {header}",
        "",
        "* BIAS POINT",
        "* Gates at the mismatch-free VBN and drains at the bias replica's unit drain voltage, so",
        "* the spread is the units' own.",
        f"vbn vbn 0 {bias.vbn!r}",
        "",
        "* UNITS",
    ]
    for index, unit in enumerate(units):
        lines.append(unit.line(f"xunit{index}", f"a{index}", "vbn", "0", "0"))
        lines.append(f"vdrain{index} a{index} 0 {bias.unit_drain!r}")
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"let units = {len(units)}",
        "let unit = vector(units)",
        "let unit_ua = vector(units)",
        "op",
        "let k = 0",
        "while k < units",
        '  set ks = "$&k"',
        "  let const.unit_ua[k] = -i(vdrain$ks)*1e6",
        "  let k = k + 1",
        "end",
        "setplot const",
        "setscale unit",
        "wrdata unit_mismatch.dat unit_ua",
        ".endc",
        ".end",
    ]
    run_ngspice(folder, "unit_mismatch", "\n".join(lines) + "\n")
    return read_unit_sigma(folder, len(units))


def read_unit_sigma(folder, units=UNIT_COUNT):
    currents = table(folder, "unit_mismatch.dat", ["unit_ua"])["unit_ua"]
    if len(currents) != units or not np.all(currents > 0):
        raise SimulationError("unit_mismatch.dat does not hold a positive current for every unit")
    return float(np.std(currents, ddof=1) / np.mean(currents))


# SOURCE PATH
def common_mode(vddh):
    """VCM = (VDDH + 0.2 V)/2, where the source_match row holds IOUT."""
    return (vddh + 0.2) / 2


def source_block(folder, header, netlist, vout):
    """Sink and source currents with IOUT held at vout, each against the array current."""
    deck = compose_deck(DECKS / "source_curve.sp", [header, netlist], {"vout": vout})
    run_ngspice(folder, "source_curve", deck)
    return read_source(folder)


def read_source(folder):
    data = table(folder, "source_curve.dat", ["array_ua", "sink_ua", "source_ua", "sink_core_v", "source_core_v"])
    sink = Protection(array_ua=data["array_ua"], core_v=data["sink_core_v"], iout_ua=data["sink_ua"])
    source = Protection(array_ua=data["array_ua"], core_v=data["source_core_v"], iout_ua=data["source_ua"])
    return sink, source


MIRROR_DEVICES = ("xmd", "xcd", "xmo", "xco")
MIRROR_COPIES = 100


def mirror_devices(text):
    """The source mirror's diode, output and their two cascodes, by instance name."""
    found = {device.name.lower(): device for device in subckt_devices(text, "source_mirror")}
    missing = [name for name in MIRROR_DEVICES if name not in found]
    if missing:
        raise SimulationError(f"the source mirror netlist has no {', '.join(missing)}")
    return [found[name] for name in MIRROR_DEVICES]


def mirror_sigma(folder, header, netlist_text, vddh, current_ua=255.0, copies=MIRROR_COPIES):
    """Relative sigma of the mirror's output over its input, over copies of the four devices."""
    diode, diode_cascode, output, output_cascode = mirror_devices(netlist_text)
    vout = common_mode(vddh)
    lines = [
        "model block run, mismatch of the source mirror's ratio",
        f".include {header}",
        "",
        "* BIAS POINT",
        "* The cascodes take the divider's 1/2 VDDH tap, the diode takes the full-scale current and",
        "* each output sits at VCM, as in the source_match bench.",
        f"vvddh vddh 0 {vddh!r}",
        f"vcascode cascode_gate 0 {vddh / 2!r}",
        "",
        "* MIRROR COPIES",
    ]
    for index in range(copies):
        lines += [
            diode.line(f"xdiode{index}", f"dm{index}", f"m{index}", "vddh", "vddh"),
            diode_cascode.line(f"xdiode_cascode{index}", f"m{index}", "cascode_gate", f"dm{index}", "vddh"),
            output.line(f"xoutput{index}", f"om{index}", f"m{index}", "vddh", "vddh"),
            output_cascode.line(f"xoutput_cascode{index}", f"o{index}", "cascode_gate", f"om{index}", "vddh"),
            f"iin{index} m{index} 0 {current_ua * 1e-6!r}",
            f"vout{index} o{index} 0 {vout!r}",
        ]
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"let copies = {copies}",
        "let copy = vector(copies)",
        "let ratio = vector(copies)",
        "op",
        "let k = 0",
        "while k < copies",
        '  set ks = "$&k"',
        f"  let const.ratio[k] = i(vout$ks)/{current_ua * 1e-6!r}",
        "  let k = k + 1",
        "end",
        "setplot const",
        "setscale copy",
        "wrdata mirror_mismatch.dat ratio",
        ".endc",
        ".end",
    ]
    run_ngspice(folder, "mirror_mismatch", "\n".join(lines) + "\n")
    return read_mirror(folder, copies)


def read_mirror(folder, copies=MIRROR_COPIES):
    """Mean ratio and its relative sigma over the mirror copies."""
    ratios = table(folder, "mirror_mismatch.dat", ["ratio"])["ratio"]
    if len(ratios) != copies or not np.all(ratios > 0):
        raise SimulationError("mirror_mismatch.dat does not hold a positive ratio for every copy")
    return float(np.mean(ratios)), float(np.std(ratios, ddof=1) / np.mean(ratios))
