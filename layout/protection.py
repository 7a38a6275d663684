import math
import os
import sys
import tempfile
from pathlib import Path

import gdstk

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/layout/protection.gds"

# LAYERS
LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "metal2": (10, 0), "via1": (19, 0), "metal3": (30, 0), "via2": (29, 0),
    "metal4": (50, 0), "via3": (49, 0), "metal5": (67, 0), "via4": (66, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "nwell": (31, 0), "thickgateox": (44, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]

# Cut size, spacing inside an array, and enclosure by the metal below and above.
CUT_RULES = {
    "cont": (0.16, 0.20, 0.07, 0.05),
    "via1": (0.19, 0.29, 0.05, 0.05),
    "via2": (0.19, 0.29, 0.05, 0.05),
    "via3": (0.19, 0.29, 0.05, 0.05),
    "via4": (0.19, 0.29, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.10, 0.42),
}


# DRAWING HELPERS
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def wire(cell, layer, width, points):
    """Manhattan wire whose segments overlap by half the width at each corner."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def cuts(cell, cut, x0, y0, x1, y1, margin=None):
    """Fill a box with an array of cuts, kept inside it by the rule enclosure or the margin given."""
    size, space, below, above = CUT_RULES[cut]
    margin = max(below, above) if margin is None else margin
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * margin + space) // pitch))
    ny = max(1, int((y1 - y0 - 2 * margin + space) // pitch))
    left = (x0 + x1 - nx * pitch + space) / 2
    bottom = (y0 + y1 - ny * pitch + space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            rect(cell, cut, x, y, x + size, y + size)


def via_stack(cell, x, y, bottom, top, width=0.8, height=0.8):
    """Pads on every metal from bottom to top, centred on (x, y), joined by cut arrays."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        pad_w, pad_h = (max(width, 1.7), max(height, 1.7)) if METALS[level] == "topmetal1" else (width, height)
        rect(cell, METALS[level], x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)
    for level in range(low, high):
        cuts(cell, CUTS[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, metal, text, x, y):
    """Port text on the metal's label purpose, with a small pin box under it."""
    number = LAYER[metal][0]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=25))
    cell.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1), layer=number, datatype=2))


def tap(cell, x0, y0, x1, y1, implant="psd"):
    """Substrate (pSD) or well (no implant) tie: Activ, contact array and Metal1."""
    rect(cell, "activ", x0, y0, x1, y1)
    if implant:
        rect(cell, implant, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    cuts(cell, "cont", x0, y0, x1, y1, margin=0.1)
    rect(cell, "metal1", x0, y0, x1, y1)


def ring(cell, x0, y0, x1, y1, width=1.0, implant="psd"):
    tap(cell, x0, y0, x1, y0 + width, implant)
    tap(cell, x0, y1 - width, x1, y1, implant)
    tap(cell, x0, y0 + width, x0 + width, y1 - width, implant)
    tap(cell, x1 - width, y0 + width, x1, y1 - width, implant)


# KIT PCELLS
_PCELLS = {}


def pcell(name, **params):
    """One kit PCell, made alone in its own KLayout layout and read back as a gdstk cell."""
    key = (name, tuple(sorted(params.items())))
    if key not in _PCELLS:
        layout = kdb.Layout()
        layout.dbu = 0.001
        made = layout.create_cell(name, "SG13_dev", params)
        if made is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pcell.gds"
            options = kdb.SaveLayoutOptions()
            options.write_context_info = False
            layout.write(str(path), options)
            library = gdstk.read_gds(str(path))
        cell = library.top_level()[0]
        cell.name = f"{name}_{len(_PCELLS)}"
        _PCELLS[key] = cell
    return _PCELLS[key]


def place(top, cell, x, y, mirror_about=None):
    """Reference a cell at (x, y), or mirrored about the vertical line x = mirror_about."""
    if mirror_about is None:
        top.add(gdstk.Reference(cell, (x, y)))
    else:
        top.add(gdstk.Reference(cell, (2 * mirror_about - x, y), rotation=math.pi, x_reflection=True))


def boxes(cell, layer):
    number, datatype = LAYER[layer]
    return [polygon.bounding_box() for polygon in cell.get_polygons(layer=number, datatype=datatype)]


def fingers(cell, device, x, y, up_to, down_to, strip=0.6, bar_left=0.0, bar_right=0.0):
    """Place a MOS PCell with its activ corner at (x, y), odd strips to up_to, even ones to down_to.

    The gate fingers join on a poly bar under the device, whose Metal1 reaches bar_left and
    bar_right beyond the poly.
    """
    place(cell, device, x, y)
    height = max(b[1][1] for b in boxes(device, "activ"))
    polys = sorted(b for b in boxes(device, "gatpoly"))
    strips = sorted((b[0][0] + b[1][0]) / 2 for b in boxes(device, "metal1") if b[1][1] - b[0][1] >= height - 1e-6)

    # GATE BAR
    bar_bottom, bar_top = y - 0.85, y - 0.45
    left, right = x + polys[0][0][0], x + polys[-1][1][0]
    for (px0, py0), (px1, _) in polys:
        rect(cell, "gatpoly", x + px0, bar_bottom, x + px1, y + py0)
        count = max(1, int((px1 - px0 - 0.14 + 0.2) // 0.36))
        start = x + (px0 + px1) / 2 - (count * 0.36 - 0.2) / 2
        for n in range(count):
            rect(cell, "cont", start + n * 0.36, y - 0.73, start + n * 0.36 + 0.16, y - 0.57)
    rect(cell, "gatpoly", left, bar_bottom, right, bar_top)
    rect(cell, "metal1", left - bar_left, bar_bottom, right + bar_right, bar_top)

    # SOURCE AND DRAIN STRIPS
    up, down = [], []
    for n, centre in enumerate(strips):
        c = x + centre
        rect(cell, "metal1", c - 0.145, y, c + 0.145, y + height)
        cuts(cell, "via1", c - 0.145, y, c + 0.145, y + height)
        if n % 2:
            rect(cell, "metal2", c - strip / 2, y, c + strip / 2, up_to)
            up.append(c)
        else:
            rect(cell, "metal2", c - strip / 2, down_to, c + strip / 2, y + height)
            down.append(c)
    return {"up": up, "down": down, "bar": (left - bar_left, right + bar_right, y - 0.65), "top": y + height}


def bus(cell, layer, xs, y0, y1, extra=0.3):
    rect(cell, layer, min(xs) - extra, y0, max(xs) + extra, y1)


def hv_nmos(w, l, ng):
    return pcell("nmosHV", w=f"{w}u", l=f"{l}u", ng=ng)


def hv_pmos(w, l, ng):
    return pcell("pmosHV", w=f"{w}u", l=f"{l}u", ng=ng)


def lv_nmos(w, l, ng):
    return pcell("nmos", w=f"{w}u", l=f"{l}u", ng=ng)


# PROTECTION
AXIS = 25.38       # mirror line between the output and dump stacks
SHIELD_Y = 13.75   # shield activ, whose source bus is the cascode's drain bus
TOP_Y = 34.0       # activ of the mirror and the IBG pair, and 0.5 um above the rhigh heads
CAP_Y = 72.0
CORE_CAP_X = 11.19  # centre of the output stack's CORE_OUT bus
CORE_CAP_Y = -4.25  # MIM top edge, level with the bottom of that bus


def output_stack(library):
    """Shield over cascode, with current flowing down through both. Both gate bars reach AXIS."""
    stack = library.new_cell("protection_stack")
    device = hv_nmos(160, 1, 16)
    cascode = fingers(stack, device, 0, 0, up_to=12.5, down_to=-4.25, bar_right=AXIS - 22.04)
    shield = fingers(stack, device, 0, SHIELD_Y, up_to=27.25, down_to=10.5, bar_right=AXIS - 22.04)

    # WIDE BUSES
    # 3 um of Metal2 along the whole stack for the core node and the electrode, which carry
    # 255 uA and the edges coupled from the pad, and 2 um for the node between the devices.
    edges = cascode["up"] + cascode["down"]
    bus(stack, "metal2", edges, -4.25, -1.25)
    bus(stack, "metal2", edges, 10.5, 12.5)
    bus(stack, "metal2", edges, 24.25, 27.25)
    return stack, cascode, shield


def core_cap(library):
    """CORE_OUT capacitor under its bus: top plate up onto the bus, bottom plate out to the VSS rail."""
    cell = library.new_cell("protection_core_cap")
    x0, y0 = CORE_CAP_X - 8.0, CORE_CAP_Y - 16.0
    place(cell, pcell("cmim", w="16u", l="16u"), x0, y0)

    # TOP PLATE TO THE BUS
    rect(cell, "topmetal1", CORE_CAP_X - 1.1, CORE_CAP_Y - 1.25, CORE_CAP_X + 1.1, CORE_CAP_Y + 2.35)
    via_stack(cell, CORE_CAP_X, CORE_CAP_Y + 1.5, "metal2", "metal5", width=2.0, height=1.0)
    cuts(cell, "topvia1", CORE_CAP_X - 1.0, CORE_CAP_Y + 1.0, CORE_CAP_X + 1.0, CORE_CAP_Y + 2.0, margin=0.29)

    # BOTTOM PLATE TO VSS
    # The via down to the rail sits on a Metal5 tab beside the MIM rather than under it.
    rect(cell, "metal5", x0 - 2.4, -17.5, x0, -16.5)
    via_stack(cell, x0 - 1.6, -17.0, "metal2", "metal5", width=1.6)
    return cell


def draw(library):
    top = library.new_cell("protection")

    # OUTPUT AND DUMP STACKS
    # Both stacks are one cell placed twice, mirrored about AXIS with current flowing the same
    # way, so the dump side sees the same wiring, bus lengths and well edges as the output side.
    stack, cascode, shield = output_stack(library)
    place(top, stack, 0, 0)
    place(top, stack, 0, 0, mirror_about=AXIS)
    dump_x = 2 * AXIS

    # CORE NODE CAPACITORS
    # Mirrored twins under the CORE_OUT and CORE_DUMP buses. Their MIM and plates lie above
    # the bleeders and clamps, which are wired on Metal1 to Metal3 only.
    cap = core_cap(library)
    place(top, cap, 0, 0)
    place(top, cap, 0, 0, mirror_about=AXIS)

    # One thick-oxide region covers both stacks, the replica and their gate bars, so no
    # marker edge crosses a device. The lv devices stay more than 3 um outside it.
    rect(top, "thickgateox", -3.3, -1.2, dump_x + 0.4, SHIELD_Y + 10.45)

    # VGH REPLICA
    # The replica finger sits 1 um from the cascode's first finger, in the same orientation
    # and on the same gate bar, so it shares the cascode's threshold and gradient.
    rep = fingers(top, hv_nmos(10, 1, 1), -2.68, 0, up_to=11.3, down_to=-0.85, bar_left=0.6, bar_right=1.8)
    cuts(top, "via1", rep["down"][0] - 0.3, -0.85, rep["down"][0] + 0.3, -0.45, margin=0.05)

    # GAP BETWEEN THE STACKS
    vgh_x, vsh_x, vddf_x = 24.38, 26.38, 27.6
    via_stack(top, vgh_x, cascode["bar"][2], "metal1", "metal3")
    via_stack(top, vsh_x, shield["bar"][2], "metal1", "metal3")

    # SUBSTRATE RING AROUND THE HV STACKS
    # Takes the stacks' substrate current straight to VSS and keeps every NMOS in the block
    # within the kit's 20 um of a substrate tie (LU.b).
    ring(top, -5.1, -6.0, dump_x + 2.2, 29.0)

    # HEADROOM DEVICE
    # Diode-connected through a via from its drain strip onto the gate bar.
    hd = fingers(top, lv_nmos(4, 4, 1), -11.5, 2.0, up_to=6.8, down_to=1.15, bar_left=0.6)
    cuts(top, "via1", hd["down"][0] - 0.3, 1.15, hd["down"][0] + 0.3, 1.55, margin=0.05)
    wire(top, "metal2", 0.6, [(rep["up"][0], 11.0), (hd["down"][0], 11.0), (hd["down"][0], 5.5)])
    wire(top, "metal2", 0.6, [(hd["up"][0], 6.5), (-4.6, 6.5)])
    via_stack(top, -4.6, 6.5, "metal1", "metal2")

    # BLEEDERS
    bo = fingers(top, lv_nmos(1, 16, 1), 2.0, -15.0, up_to=-4.0, down_to=-17.5)
    bd = fingers(top, lv_nmos(8, 10, 1), 30.0, -15.0, up_to=-4.0, down_to=-17.5)
    rect(top, "metal1", bo["bar"][1], -15.85, bd["bar"][0], -15.45)
    label(top, "metal1", "VBN", 26.0, -15.65)

    # VSS RAIL
    rect(top, "metal2", -5.1, -17.5, dump_x + 2.2, -16.5)
    for x in (-4.6, dump_x + 1.7):
        wire(top, "metal2", 0.8, [(x, -17.0), (x, -5.5)])
        via_stack(top, x, -5.5, "metal1", "metal2")
    label(top, "metal2", "VSS", 10.0, -17.0)

    # CLAMP DIODES
    # The kit's dpantenna has its Metal1 flush with the contacts; a 0.05 um border is added (M1.c1).
    diode = pcell("dpantenna", w="2u", l="2u")
    for x, core_x, tap_x in ((8.0, 9.0, 11.5), (44.0, 45.0, 47.5)):
        place(top, diode, x, -11.0)
        rect(top, "metal1", x + 0.15, -10.85, x + 1.85, -9.15)
        via_stack(top, core_x, -10.0, "metal1", "metal2")
        wire(top, "metal2", 0.8, [(core_x, -10.0), (core_x, -4.0)])
        rect(top, "nwell", x - 0.8, -11.8, tap_x + 1.8, -8.2)
        tap(top, tap_x, -11.0, tap_x + 1.0, -9.0, implant=None)
        via_stack(top, tap_x + 0.5, -10.0, "metal1", "metal3")
    wire(top, "metal3", 0.8, [(12.0, -10.0), (48.0, -10.0)])
    wire(top, "metal3", 0.8, [(vddf_x, -10.0), (vddf_x, TOP_Y - 0.65)])
    label(top, "metal3", "VDDF", vddf_x, -5.0)

    # IBG CASCODES
    ib = fingers(top, hv_nmos(10, 1, 1), 30.0, TOP_Y, up_to=45.25, down_to=32.0, bar_left=30.34 - vddf_x + 0.4)
    ibs = fingers(top, hv_nmos(10, 1, 1), 33.5, TOP_Y, up_to=45.25, down_to=32.0, bar_right=1.8)
    rect(top, "thickgateox", 29.5, TOP_Y - 1.1, 35.7, TOP_Y + 10.6)
    bus(top, "metal2", ib["down"] + ibs["down"], 32.0, 32.75)
    via_stack(top, vddf_x, TOP_Y - 0.65, "metal1", "metal3")
    via_stack(top, 36.3, TOP_Y - 0.65, "metal1", "metal3")
    label(top, "metal2", "IBG", ib["up"][0], 44.9)

    # VGH MIRROR
    mirror = hv_pmos(40, 1, 4)
    pd = fingers(top, mirror, 41.0, TOP_Y, up_to=45.25, down_to=32.0, bar_left=1.6)
    pm = fingers(top, mirror, 48.32, TOP_Y, up_to=45.25, down_to=32.0)
    pc = fingers(top, mirror, 55.64, TOP_Y, up_to=45.25, down_to=32.0, bar_right=1.6)
    rect(top, "metal1", pd["bar"][1], TOP_Y - 0.85, pm["bar"][0], TOP_Y - 0.45)
    bus(top, "metal2", pd["down"] + pm["down"], 32.0, 32.75)
    bus(top, "metal2", pc["down"], 32.0, 32.75)
    bus(top, "metal2", pm["up"] + pc["up"], 44.5, 45.25)
    bus(top, "metal2", ibs["up"] + pd["up"], 44.5, 45.25)
    wire(top, "metal2", 0.6, [(40.0, 44.8), (40.0, TOP_Y - 0.65)])
    cuts(top, "via1", 39.7, TOP_Y - 0.85, 40.3, TOP_Y - 0.45, margin=0.05)
    rect(top, "thickgateox", 40.3, TOP_Y - 1.1, 62.2, TOP_Y + 10.7)
    # One VDDH well for the three devices, closed by a well-tie ring
    rect(top, "nwell", 37.3, 30.7, 64.7, 47.5)
    ring(top, 37.8, 31.2, 64.2, 47.0, implant=None)
    via_stack(top, 62.4, TOP_Y - 0.65, "metal1", "metal3")
    via_stack(top, 58.6, 32.4, "metal2", "metal3", height=0.6)

    # VDDH
    wire(top, "metal2", 0.6, [(45.0, 27.0), (45.0, 32.4)])
    cuts(top, "via1", 44.7, 31.2, 45.3, 32.2)
    via_stack(top, 45.0, 28.6, "metal2", "metal4")

    # RHIGH STRING
    # Four equal units and the VGH pull-down, side by side in one orientation, so that their
    # ratio (which sets VSH and VPC) sees the same gradient and the same end effects.
    unit = pcell("rhigh", w="0.5u", l="30u", b=9)
    pulldown = pcell("rhigh", w="0.5u", l="34u", b=9)
    ry = TOP_Y - 0.5
    pads = []
    for n, device in enumerate([pulldown, unit, unit, unit, unit]):
        x = -19.0 + 8.5 * n
        place(top, device, x, ry)
        pads += [x + 0.25, x + 6.37]
    pad_y = ry - 0.28
    for left, right in zip(pads[1::2], pads[2::2]):
        rect(top, "metal1", left - 0.23, pad_y - 0.15, right + 0.23, pad_y + 0.15)
    ends = {
        "vgh": pads[0], "vss": (pads[1] + pads[2]) / 2, "vpc": (pads[5] + pads[6]) / 2,
        "vsh": (pads[7] + pads[8]) / 2, "vddh": pads[9],
    }
    for x in ends.values():
        via_stack(top, x, pad_y, "metal1", "metal3")

    # BIAS CHANNEL
    # One Metal4 track per net between the hv ring and the top row, reached by Metal3 drops
    tracks = {"vddh": 28.6, "vgh": 29.6, "vsh": 30.6, "vpc": 31.6}
    for net, xs, drops in (
        ("vddh", (ends["vddh"], 45.0), [(ends["vddh"], pad_y)]),
        ("vgh", (ends["vgh"], 58.6), [(ends["vgh"], pad_y), (58.6, 32.4), (vgh_x, cascode["bar"][2])]),
        ("vsh", (ends["vsh"], 36.3), [(ends["vsh"], pad_y), (36.3, TOP_Y - 0.65), (vsh_x, shield["bar"][2])]),
        ("vpc", (ends["vpc"], 62.4), [(ends["vpc"], pad_y), (62.4, TOP_Y - 0.65)]),
    ):
        y = tracks[net]
        wire(top, "metal4", 0.6, [(xs[0], y), (xs[1], y)])
        for x, y0 in drops:
            wire(top, "metal3", 0.8, [(x, y0), (x, y)])
            via_stack(top, x, y, "metal3", "metal4")

    # VSS TO THE STRING AND THE RING
    wire(top, "metal2", 0.6, [(ends["vss"], pad_y), (ends["vss"], 28.5), (-4.6, 28.5)])
    via_stack(top, -4.6, 28.5, "metal1", "metal2")

    # CAPACITORS
    # The top plate (TopMetal1) is the first terminal: VGH on cap_vgh, VDDH on cap_vsh.
    cap_vgh = pcell("cmim", w="36u", l="36u")
    cap_vsh = pcell("cmim", w="26u", l="26u")
    place(top, cap_vgh, -19.0, CAP_Y)
    place(top, cap_vsh, 30.0, 50.0)

    rect(top, "metal5", ends["vss"] - 0.6, CAP_Y - 2.4, ends["vss"] + 0.6, CAP_Y - 0.5)
    via_stack(top, ends["vss"], CAP_Y - 1.8, "metal3", "metal5")
    wire(top, "metal3", 0.8, [(ends["vss"], pad_y), (ends["vss"], CAP_Y - 1.8)])

    wire(top, "metal3", 0.8, [(vgh_x, tracks["vgh"]), (vgh_x, CAP_Y + 17.0)])
    rect(top, "topmetal1", 16.0, CAP_Y + 16.0, vgh_x + 1.2, CAP_Y + 18.0)
    via_stack(top, vgh_x, CAP_Y + 17.0, "metal3", "metal5", width=1.0, height=1.0)
    cuts(top, "topvia1", vgh_x - 0.5, CAP_Y + 16.5, vgh_x + 0.5, CAP_Y + 17.5, margin=0.29)

    wire(top, "metal3", 0.8, [(vsh_x, tracks["vsh"]), (vsh_x, 51.75)])
    rect(top, "metal5", 25.9, 51.0, 29.5, 52.5)
    via_stack(top, vsh_x, 51.75, "metal3", "metal5")

    rect(top, "topmetal1", 55.0, 60.0, 64.9, 62.0)
    via_stack(top, 63.7, 61.0, "metal3", "metal5", width=1.0, height=1.0)
    cuts(top, "topvia1", 63.2, 60.5, 64.2, 61.5, margin=0.29)
    wire(top, "metal3", 0.8, [(63.7, 61.0), (63.7, 46.5)])
    via_stack(top, 63.7, 46.5, "metal1", "metal3")

    # PORTS
    label(top, "metal2", "IOUT", 11.2, 25.75)
    label(top, "metal2", "VDDH", dump_x - 11.2, 25.75)
    label(top, "metal2", "CORE_OUT", 11.2, -2.75)
    label(top, "metal2", "CORE_DUMP", dump_x - 11.2, -2.75)
    # VDD feeds nothing here since the IBG cascode gate moved to VDDF. Its pin stays for the
    # level above, on a short piece of Metal2.
    rect(top, "metal2", -20.0, -17.5, -18.0, -16.5)
    label(top, "metal2", "VDD", -19.0, -17.0)
    return top


def main():
    library = gdstk.Library("protection", unit=1e-6, precision=1e-9)
    top = draw(library)
    library.add(*[cell for cell in top.dependencies(True) if cell not in library.cells])
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"protection: {x1 - x0:.2f} um x {y1 - y0:.2f} um, written to {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
