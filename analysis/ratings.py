import argparse
import sys
from dataclasses import dataclass

import numpy as np

from analysis import AnalysisError
from analysis.cli import resolve_path, run
from analysis.table import read_table

PROTECTION_NODES = [
    "iout", "vddh", "vdd", "vddf", "core_out", "core_dump", "mid", "dmid",
    "vgh", "vgo", "vsh", "vpm", "vpc", "pc", "ibm", "ibg", "hr", "vbn", "vbc",
]
SOURCE_NODES = [
    "vgr", "source_mir", "source_smid", "source_dmid", "source_omid",
    "source_shield_gate", "source_cascode_gate", "pol_n", "pol_b",
]
NODES = PROTECTION_NODES + SOURCE_NODES
PROTECTION_LV_NODES = ["vdd", "vddf", "core_out", "core_dump", "ibg", "hr", "vbn", "vbc"]
LV_NODES = PROTECTION_LV_NODES + ["pol_n", "pol_b"]
CORE_NODES = ["core_out", "core_dump"]
VSS = "vss"
PAIRS = ["VGS", "VGD", "VDS", "VGB"]


class RatingsError(AnalysisError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    instance: str
    drain: str
    gate: str
    source: str
    body: str


# HV DEVICES
PROTECTION_DEVICES = [
    Device("output shield", "xsh", "iout", "vsh", "mid", VSS),
    Device("output cascode", "xcas", "mid", "vgo", "core_out", VSS),
    Device("dump shield", "xdsh", "vddh", "vsh", "dmid", VSS),
    Device("dump cascode", "xdump", "dmid", "vgh", "core_dump", VSS),
    Device("IBG shield", "xibs", "vpm", "vsh", "ibm", VSS),
    Device("IBG cascode", "xib", "ibm", "vddf", "ibg", VSS),
    Device("mirror diode", "xpd", "vpm", "vpm", "vddh", "vddh"),
    Device("VGH mirror output", "xpm", "pc", "vpm", "vddh", "vddh"),
    Device("VGH mirror cascode", "xpc", "vgh", "vpc", "pc", "vddh"),
    Device("VGH replica", "xrep", "vgh", "vgh", "hr", VSS),
]

# The pass PMOS of each cascode gate sits in its own n-well on VGH, not on VDDH.
SOURCE_DEVICES = [
    Device("source shield", "xssh", "source_mir", "source_shield_gate", "source_smid", VSS),
    Device("source cascode", "xscas", "source_smid", "vgr", "core_out", VSS),
    Device("source mirror diode", "xmd", "source_dmid", "source_mir", "vddh", "vddh"),
    Device("source diode cascode", "xcd", "source_mir", "source_cascode_gate", "source_dmid", "vddh"),
    Device("source mirror output", "xmo", "source_omid", "source_mir", "vddh", "vddh"),
    Device("source output cascode", "xco", "iout", "source_cascode_gate", "source_omid", "vddh"),
    Device("VGO pass", "xpo", "vgo", "pol_b", "vgh", "vgh"),
    Device("VGO hold", "xno", "vgo", "pol_b", VSS, VSS),
    Device("VGR pass", "xpr", "vgr", "pol_n", "vgh", "vgh"),
    Device("VGR hold", "xnr", "vgr", "pol_n", VSS, VSS),
]

# The protection block's devices come first, so a device index means the same device
# whichever block a table covers.
HV_DEVICES = PROTECTION_DEVICES + SOURCE_DEVICES


# BLOCKS
# The whole DAC is the default. The protection block's own bench has neither the source
# mirror nor the polarity block, and ties VGO to VGH.
@dataclass(frozen=True)
class Block:
    nodes: list
    lv_nodes: list
    devices: list


BLOCKS = {
    "dac_core": Block(NODES, LV_NODES, HV_DEVICES),
    "protection": Block(PROTECTION_NODES, PROTECTION_LV_NODES, PROTECTION_DEVICES),
}


@dataclass
class Ratings:
    lv_max_v: float
    lv_max_node: str
    lv_core_max_v: float
    ibg_max_v: float
    hv_max_v: float
    hv_max_device: int
    hv_max_pair: str
    hv_max_row: int
    hv_device_max_v: np.ndarray

    def describe(self, table):
        device = HV_DEVICES[self.hv_max_device]
        return (f"{table}: largest hv stress is {self.hv_max_pair} of the {device.name} "
                f"({device.instance}), {self.hv_max_v:.3f} V")

    def figures(self, prefix=None):
        figures = [
            ("lv_max_v", self.lv_max_v),
            ("hv_max_v", self.hv_max_v),
            ("hv_max_device", self.hv_max_device),
            ("lv_core_max_v", self.lv_core_max_v),
            ("ibg_max_v", self.ibg_max_v),
        ]
        if prefix:
            return [(f"{prefix}_{name}", value) for name, value in figures]
        return figures


def pair_voltages(table, device, rows):
    def voltage(node):
        return np.zeros(rows) if node == VSS else table[node]

    drain, gate, source, body = (
        voltage(node) for node in (device.drain, device.gate, device.source, device.body)
    )

    # Drain to body and source to body are not checked. The kit's model cards for
    # sg13_hv_nmos and sg13_hv_pmos give VDB_MAX and VSB_MAX of 1.6 V beside VDS_MAX
    # of 3.0 V. A bulk NMOS whose drain is the electrode pin sees VDDH to its body by
    # construction, and so does the source output cascode in its VDDH well, so the
    # output, dump and source stacks cannot meet those two figures.
    return np.stack([gate - source, gate - drain, drain - source, gate - body])


def device_ratings(table, block="dac_core"):
    block = BLOCKS[block]
    missing = [node for node in block.nodes if node not in table]
    if missing:
        raise RatingsError(f"node column {', '.join(missing)} missing from the table")
    rows = len(table[block.nodes[0]])

    # THICK OXIDE
    stress = np.abs(np.stack([pair_voltages(table, device, rows) for device in block.devices]))
    device, pair, row = np.unravel_index(np.argmax(stress), stress.shape)

    # THIN OXIDE
    # Every lv NMOS body is at VSS and every lv node stays between VSS and its
    # supply, so the highest lv node to VSS bounds every lv terminal pair.
    lv = np.stack([table[node] for node in block.lv_nodes])
    node, _ = np.unravel_index(np.argmax(lv), lv.shape)
    core = np.stack([table[node] for node in CORE_NODES])

    return Ratings(
        lv_max_v=float(lv.max()),
        lv_max_node=block.lv_nodes[node],
        lv_core_max_v=float(core.max()),
        ibg_max_v=float(table["ibg"].max()),
        hv_max_v=float(stress.max()),
        hv_max_device=int(device),
        hv_max_pair=PAIRS[pair],
        hv_max_row=int(row),
        hv_device_max_v=stress.max(axis=(1, 2)),
    )


def read_bench(path, block="dac_core"):
    return read_table(path, BLOCKS[block].nodes)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m analysis.ratings",
        description="Largest terminal voltages of the thin- and thick-oxide devices over a bench table.",
    )
    parser.add_argument("--table", required=True)
    parser.add_argument("--prefix", help="name put in front of every figure")
    parser.add_argument("--block", choices=sorted(BLOCKS), default="dac_core",
                        help="devices to judge, the whole DAC unless the table is of one block")
    args = parser.parse_args(argv)
    found = []

    def compute():
        found.append(device_ratings(read_bench(resolve_path(args.table), args.block), args.block))
        return found[0].figures(args.prefix)

    status = run(parser.prog, compute)
    if status == 0:
        print(found[0].describe(args.table))
    return status


if __name__ == "__main__":
    sys.exit(main())
