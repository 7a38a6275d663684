import math
import os
import sys
import tempfile
from pathlib import Path

import gdstk
import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005

# LAYERS
LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "metal2": (10, 0), "via1": (19, 0), "metal3": (30, 0), "via2": (29, 0),
    "metal4": (50, 0), "via3": (49, 0), "metal5": (67, 0), "via4": (66, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "nwell": (31, 0), "thickgateox": (44, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]
PIN_DATATYPE = 2
LABEL_DATATYPE = 25
KIT_TEXT = (63, 0)

# Cut size, spacing inside an array, and enclosure by the metal below and above.
CUT_RULES = {
    "cont": (0.16, 0.20, 0.07, 0.05),
    "via1": (0.19, 0.29, 0.05, 0.05),
    "via2": (0.19, 0.29, 0.05, 0.05),
    "via3": (0.19, 0.29, 0.05, 0.05),
    "via4": (0.19, 0.29, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.10, 0.42),
}

# smallest via pad on each metal
PAD = {"metal1": 0.34, "metal2": 0.4, "metal3": 0.4, "metal4": 0.4, "metal5": 0.4, "topmetal1": 1.7}


def snap(value):
    return round(value / GRID) * GRID


# KIT PCELLS
_pcells = {}


def kit_library():
    if kdb.Library.library_by_name("SG13_dev") is None:
        base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
        sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api/source/python")]

        # The kit writes its preprocessed PCell modules under fixed names in the temporary
        # folder and deletes them after import, so two builds at once remove each other's
        # files. The import gets a folder of its own.
        shared = tempfile.tempdir
        with tempfile.TemporaryDirectory(prefix="sg13g2_pycells_") as private:
            tempfile.tempdir = private
            try:
                import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
            finally:
                tempfile.tempdir = shared
    return kdb.Library.library_by_name("SG13_dev")


def pcell(device, **params):
    """One kit PCell, made by KLayout and copied into gdstk as drawn shapes."""
    key = (device, tuple(sorted(params.items())))
    if key in _pcells:
        return _pcells[key]
    kit_library()
    layout = kdb.Layout()
    layout.dbu = 0.001
    made = layout.create_cell(device, "SG13_dev", params)
    if made is None:
        raise RuntimeError(f"the kit library has no PCell {device}")
    name = "_".join([device] + [f"{k}{v}" for k, v in sorted(params.items())]).replace(".", "p")
    cell = gdstk.Cell(name)

    # Pin shapes and the kit's device texts are left out, so that only ports carry labels.
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == PIN_DATATYPE or (info.layer, info.datatype) == KIT_TEXT:
            continue
        shapes = made.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if not shape.is_text():
                # A polygon with holes is cut open into one outline, which its hull alone would fill.
                outline = shape.polygon.transformed(shapes.trans()).to_simple_polygon()
                points = [(p.x * layout.dbu, p.y * layout.dbu) for p in outline.each_point()]
                cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
            shapes.next()
    _pcells[key] = cell
    return cell


def place(cell, child, x, y, rotation=0, mirror_about=None):
    """Reference a cell at (x, y), or its mirror image about the vertical line x = mirror_about."""
    if mirror_about is None:
        cell.add(gdstk.Reference(child, (snap(x), snap(y)), rotation=rotation))
    else:
        cell.add(gdstk.Reference(child, (snap(2 * mirror_about - x), snap(y)),
                                 rotation=rotation + math.pi, x_reflection=True))


def boxes(cell, layer):
    number, datatype = LAYER[layer]
    return [polygon.bounding_box() for polygon in cell.get_polygons(layer=number, datatype=datatype)]


# WIRING
def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


def wire(cell, layer, width, points):
    """Manhattan wire, each segment extended by half its width at both ends."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        box(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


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
            box(cell, cut, x, y, x + size, y + size)


def via(cell, x, y, lower, upper, width=None, height=None):
    """Pads from metal index lower to upper (1 is Metal1), centred on (x, y), joined by cut arrays.

    With no size given, each pad is its metal's smallest and each level has one cut.
    """
    height = height or width
    for metal in METALS[lower - 1:upper]:
        pad_width, pad_height = width or PAD[metal], height or PAD[metal]
        if metal == "topmetal1":
            pad_width, pad_height = max(pad_width, PAD[metal]), max(pad_height, PAD[metal])
        box(cell, metal, x - pad_width / 2, y - pad_height / 2, x + pad_width / 2, y + pad_height / 2)
    for cut in CUTS[lower - 1:upper - 1]:
        half_width, half_height = (width or 0.4) / 2, (height or 0.4) / 2
        cuts(cell, cut, x - half_width, y - half_height, x + half_width, y + half_height)


def label(cell, metal, text, x, y, size=0.4):
    """Port text on the metal's label purpose, over a pin box."""
    number = LAYER[metal][0]
    cell.add(gdstk.rectangle((snap(x - size / 2), snap(y - size / 2)), (snap(x + size / 2), snap(y + size / 2)),
                             layer=number, datatype=PIN_DATATYPE))
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=LABEL_DATATYPE))


# TAPS
def tap(cell, x0, y0, x1, y1, well=False):
    """Substrate tie from the kit's ptap1, or a well tie of Activ, contacts and Metal1.

    Well ties are drawn here because the kit's ntap1 brings its own nBuLay.
    """
    if not well:
        place(cell, pcell("ptap1", w=f"{snap(x1 - x0):g}u", l=f"{snap(y1 - y0):g}u"), x0, y0)
        return
    box(cell, "activ", x0, y0, x1, y1)
    cuts(cell, "cont", x0, y0, x1, y1, margin=0.1)
    box(cell, "metal1", x0, y0, x1, y1)


def ring(cell, x0, y0, x1, y1, width=1.0, well=False):
    tap(cell, x0, y0, x1, y0 + width, well)
    tap(cell, x0, y1 - width, x1, y1, well)
    tap(cell, x0, y0 + width, x0 + width, y1 - width, well)
    tap(cell, x1 - width, y0 + width, x1, y1 - width, well)


def closed_ring(cell, x0, y0, x1, y1, width=1.0):
    """Substrate ring, with Metal1 down both sides over the corners where the kit's ptap1 leaves notches (M1.b)."""
    ring(cell, x0, y0, x1, y1, width)
    for x in (x0, x1 - width):
        box(cell, "metal1", x + 0.08, y0 + 0.03, x + width - 0.08, y1 - 0.03)


# UNIT ARRAY
# Grid of 8 rows by 14 columns of unit sources. The outer ring is dummies, and the
# 6 by 12 core is split into four quadrants of 3 by 6 around the array centre.
ROWS = 8
COLUMNS = 14
UNIT = dict(w="8u", l="10u", ng=1)
UNIT_WIDTH = 10.68
UNIT_HEIGHT = 8.0
SOURCE_X = 0.15
DRAIN_X = 10.53

PITCH_X = UNIT_WIDTH + 1.0
PITCH_Y = 17.3
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4

# row geometry, from the row's base
TAP_Y = 0.0
GATE_Y = 1.33
ACTIV_Y = 2.0
VSS_Y = 4.0
VSS_BOTTOM = 1.85
VSS_TOP = 10.35
TRACK_Y = 10.9

# columns of the block
RING = 0.78
VSS_TRUNK_X = 1.1
VSS_STACK_INSET = 1.2
VSS_RING_WIDTH = 4.6
VBN_TRUNK_X = 3.5
ARRAY_X = 5.5
ARRAY_Y = 1.5

# slices: cascode and switch pair of each cell, from switch index 0 at the bottom
SLICE_PITCH = 7.6
CASCODE_Y = 0.32
SWITCH_Y = 1.6
SWO_Y = 0.35
SWD_Y = 1.0
B_Y = 1.85
CORE_OUT_Y = 6.2
CORE_DUMP_Y = 7.0

CENTRE_ROW = ROWS // 2
CENTRE_COLUMN = COLUMNS // 2


def slot(row_offset, column_offset, quadrant):
    """Grid slot of a quadrant class (row and column counted outward from the centre)."""
    top = quadrant in (1, 2)
    right = quadrant in (1, 4)
    row = CENTRE_ROW + row_offset if top else CENTRE_ROW - 1 - row_offset
    column = CENTRE_COLUMN + column_offset if right else CENTRE_COLUMN - 1 - column_offset
    return row, column


def array_plan():
    """Cells with their cascode, switch and units, and the grid of unit terminals."""
    cells = {}
    grid = {}

    def cell(name, index, cascode_finger, cascode_fingers, switch_width):
        cells[name] = dict(index=index, cascode=(cascode_finger, cascode_fingers), switch=switch_width, a=f"a_{name}")

    def unit(position, source, drain, gate="VBN"):
        grid[position] = (source, drain, gate)

    # Each unary cell owns one class of four slots, one per quadrant, mirrored about
    # both centre lines, so its centroid is the array centre and linear gradients of
    # threshold and oxide cancel in every cell.
    classes = [(r, c) for r in range(3) for c in range(1, 6)]
    pitch = (PITCH_Y, PITCH_X)
    classes.sort(key=lambda rc: ((rc[0] + 0.5) * pitch[0]) ** 2 + ((rc[1] + 0.5) * pitch[1]) ** 2)

    # Alternate near and far classes along the thermometer code, so that the
    # residual quadratic gradient does not pile up over successive cells.
    order = []
    while classes:
        order.append(classes.pop(0))
        if classes:
            order.append(classes.pop())
    for number, (r, c) in enumerate(order):
        name = f"u{number + 4}"
        cell(name, number + 4, 8, 2, 4)
        for quadrant in (1, 2, 3, 4):
            unit(slot(r, c, quadrant), "VSS", cells[name]["a"])

    # 8 uA on two diagonal quadrants and 2 uA (two units in series) on the other
    # diagonal of the same class, so both keep their centroid at the centre.
    cell("b8", 3, 8, 1, 2)
    unit(slot(1, 0, 1), "VSS", "a_b8")
    unit(slot(1, 0, 3), "VSS", "a_b8")
    cell("b2", 1, 2, 1, 0.5)
    unit(slot(1, 0, 2), "m2", "a_b2")
    unit(slot(1, 0, 4), "VSS", "m2")

    # 1 uA: four units in series, one in each quadrant.
    cell("b1", 0, 1, 1, 0.5)
    unit(slot(2, 0, 1), "m11", "a_b1")
    unit(slot(2, 0, 2), "m12", "m11")
    unit(slot(2, 0, 3), "m13", "m12")
    unit(slot(2, 0, 4), "VSS", "m13")

    # 4 uA: one unit next to the centre. The other three slots of its class are dummies.
    cell("b4", 2, 4, 1, 1)
    unit(slot(0, 0, 1), "VSS", "a_b4")

    # A ring of dummy units, all terminals on VSS, gives every active unit the same
    # neighbours, so etch and stress at the array edge fall on dummies.
    for row in range(ROWS):
        for column in range(COLUMNS):
            if (row, column) not in grid:
                unit((row, column), "VSS", "VSS", "VSS")
    return cells, grid


def draw_unit(top, x, y, source, drain, gate, tracks):
    place(top, pcell("nmos", **UNIT), x, y + ACTIV_Y)

    # gate head below the channel
    box(top, "gatpoly", x + 0.34, y + GATE_Y - 0.23, x + 10.34, y + ACTIV_Y - 0.1)
    for k in range(19):
        cx = x + 0.68 + 0.5 * k
        box(top, "cont", cx - 0.08, y + GATE_Y - 0.08, cx + 0.08, y + GATE_Y + 0.08)
    box(top, "metal1", x + 0.5, y + GATE_Y - 0.18, x + 10.2, y + GATE_Y + 0.18)
    if gate == "VSS":
        box(top, "metal1", x + 0.07, y + GATE_Y - 0.18, x + 0.5, y + GATE_Y + 0.18)
        box(top, "metal1", x + 0.07, y + GATE_Y, x + 0.23, y + ACTIV_Y + 0.5)
    else:
        for cx in (2.0, 5.34, 8.7):
            via(top, x + cx, y + GATE_Y, 1, 2)

    # source and drain: onto the row's VSS bus, or up to the net's channel track
    for strip_x, net in ((SOURCE_X, source), (DRAIN_X, drain)):
        sx = x + strip_x
        if net == "VSS":
            box(top, "metal1", sx - 0.17, y + VSS_Y - 0.65, sx + 0.17, y + VSS_Y + 0.65)
            for dy in (-0.45, 0.0, 0.45):
                box(top, "via1", sx - 0.095, y + VSS_Y + dy - 0.095, sx + 0.095, y + VSS_Y + dy + 0.095)
        else:
            ty = y + TRACK_Y + TRACK_PITCH * tracks[net]
            box(top, "metal1", sx - 0.08, y + ACTIV_Y + UNIT_HEIGHT - 0.1, sx + 0.08, ty)
            via(top, sx, ty, 1, 2)


def draw_array(top):
    cells, grid = array_plan()
    column_x = [ARRAY_X + PITCH_X * column for column in range(COLUMNS)]
    row_y = [ARRAY_Y + PITCH_Y * row for row in range(ROWS)]
    array_right = column_x[-1] + UNIT_WIDTH

    # ROUTING PLAN
    # One Metal2 track per net in the channel above each row, then one Metal3 trunk
    # per net that leaves its row, right of the array, in slice order.
    row_nets = {}
    for (row, column), terminals in grid.items():
        for net in terminals[:2]:
            if net != "VSS":
                row_nets.setdefault(row, [])
                if net not in row_nets[row]:
                    row_nets[row].append(net)
    net_rows = {}
    for row, nets in row_nets.items():
        for net in nets:
            net_rows.setdefault(net, set()).add(row)
    by_slice = sorted(cells.values(), key=lambda cell: cell["index"])
    trunk_nets = [cell["a"] for cell in by_slice]
    trunk_nets += sorted(net for net, rows in net_rows.items() if len(rows) > 1 and net not in trunk_nets)
    trunk_left = array_right + 1.5
    trunk_x = {net: trunk_left + TRACK_PITCH * k for k, net in enumerate(trunk_nets)}
    trunk_ys = {net: [] for net in trunk_nets}

    # UNITS
    for (row, column), (source, drain, gate) in sorted(grid.items()):
        tracks = {net: k for k, net in enumerate(row_nets.get(row, []))}
        draw_unit(top, column_x[column], row_y[row], source, drain, gate, tracks)

    # ROWS
    for row in range(ROWS):
        y = row_y[row]
        tap(top, RING, y + TAP_Y, array_right, y + TAP_Y + 0.78)
        box(top, "metal1", 0.3, y + TAP_Y + 0.09, RING + 0.5, y + TAP_Y + 0.69)

        # VSS return of the row
        # The Metal2 bus fills the row between the VBN line and the first channel track, and
        # stacks at both ends take it up to the TopMetal1 ring, so no unit source sits more than
        # half a row of 8.5 um Metal2 away from the ring. A source rise of 1 mV is 1 % of the
        # unit current at gm/ID 10, and the first drawn bus of 2 um fed from one end gave 0.44 mV.
        box(top, "metal2", VSS_TRUNK_X - 1.0, y + VSS_BOTTOM, array_right, y + VSS_TOP)
        for stack_x in (VSS_TRUNK_X, array_right - VSS_STACK_INSET):
            via(top, stack_x, y + (VSS_BOTTOM + VSS_TOP) / 2, 2, 6, width=1.8, height=VSS_TOP - VSS_BOTTOM - 0.5)

        active = [column for column in range(COLUMNS) if grid[(row, column)][2] == "VBN"]
        if active:
            wire(top, "metal2", 0.4, [(VBN_TRUNK_X, y + GATE_Y), (column_x[max(active)] + 8.9, y + GATE_Y)])
            via(top, VBN_TRUNK_X, y + GATE_Y, 2, 3)

        for k, net in enumerate(row_nets.get(row, [])):
            ty = y + TRACK_Y + TRACK_PITCH * k
            taps = [column_x[column] + strip
                    for (r, column), terminals in grid.items() if r == row
                    for strip, terminal in zip((SOURCE_X, DRAIN_X), terminals[:2]) if terminal == net]
            end = trunk_x[net] if net in trunk_x else max(taps)
            wire(top, "metal2", TRACK_WIDTH, [(min(taps), ty), (end, ty)])
            if net in trunk_x:
                via(top, end, ty, 2, 3)
                trunk_ys[net].append(ty)
    return cells, trunk_x, trunk_ys, row_y[-1] + PITCH_Y


def draw_slice(top, cell, x, y, switch_x, a_x):
    """Cascode (turned so its gates run along x), its switch pair, and their wiring."""
    width, fingers = cell["cascode"]
    length = 1.0
    span = 0.34 + fingers * (length + 0.38) - 0.38 + 0.34
    cy = y + CASCODE_Y
    place(top, pcell("nmos", w=f"{width * fingers:g}u", l="1u", ng=fingers), x + width, cy, rotation=math.pi / 2)

    # gate head and VBC
    box(top, "gatpoly", x - 0.9, cy + 0.34, x - 0.18, cy + span - 0.34)
    box(top, "cont", x - 0.7, cy + 0.42, x - 0.54, cy + 0.58)
    box(top, "metal1", x - 1.6, cy + 0.32, x - 0.46, cy + 0.68)
    via(top, x - 1.3, cy + 0.5, 1, 2)

    # cascode source strips to the a-net stack, drain strip to the switches
    bar = x + width + 0.45
    box(top, "metal1", x + width - 0.3, cy + 0.07, bar + 0.17, cy + 0.23)
    if fingers == 2:
        box(top, "metal1", x + width - 0.3, cy + span - 0.23, bar + 0.17, cy + span - 0.07)
        box(top, "metal1", bar - 0.17, cy + 0.07, bar + 0.17, cy + span - 0.07)
    via(top, bar, cy + 0.15, 1, 4)
    wire(top, "metal4", 0.4, [(a_x, cy + 0.15), (bar, cy + 0.15)])
    via(top, a_x, cy + 0.15, 3, 4)
    via(top, x + width - 0.4, y + B_Y, 1, 2)

    # switch pair, SWO on the left, SWD on the right, sources joined on the b node
    w = cell["switch"]
    device = pcell("nmos", w=f"{w:g}u", l="0.13u", ng=1)
    sy = y + SWITCH_Y
    for dx, gate_y, contact_y in ((0.0, y + SWO_Y, y + SWO_Y + 0.2), (2.0, y + SWD_Y, y + SWD_Y + 0.2)):
        sx = switch_x + dx
        place(top, device, sx, sy)
        box(top, "gatpoly", sx + 0.255, contact_y - 0.15, sx + 0.555, sy - 0.18)
        box(top, "gatpoly", sx + 0.34, sy - 0.2, sx + 0.47, sy)
        box(top, "cont", sx + 0.325, contact_y - 0.08, sx + 0.485, contact_y + 0.08)
        box(top, "metal1", sx + 0.235, gate_y - 0.17, sx + 0.575, contact_y + 0.13)
        via(top, sx + 0.405, gate_y, 1, 2)
    via(top, switch_x + 0.66, y + B_Y, 1, 2)
    via(top, switch_x + 2.15, y + B_Y, 1, 2)
    wire(top, "metal2", 0.4, [(x + width - 0.4, y + B_Y), (switch_x + 2.15, y + B_Y)])

    # switch drains up to the core lines
    box(top, "metal1", switch_x + 0.07, sy + w - 0.1, switch_x + 0.23, y + CORE_OUT_Y)
    via(top, switch_x + 0.15, y + CORE_OUT_Y, 1, 2)
    box(top, "metal1", switch_x + 2.58, sy + w - 0.1, switch_x + 2.74, y + CORE_DUMP_Y)
    via(top, switch_x + 2.66, y + CORE_DUMP_Y, 1, 2)
    return cy + 0.15, cy + 0.5


def draw_unit_array():
    top = gdstk.Cell("unit_array")
    cells, trunk_x, trunk_ys, array_top = draw_array(top)

    # SLICE COLUMN
    # Cascodes and switch pairs sit in one column right of the trunks, each switch pair
    # side by side next to its cascode. VBC comes down the left of the column, VBN down
    # the far left of the array, and the switch-gate lines leave on the right, so no
    # bias line runs beside a switch-gate line.
    vbc_x = max(trunk_x.values()) + 1.2
    slice_x = vbc_x + 2.4
    switch_x = slice_x + 11.0
    dump_x = switch_x + 4.0
    shield_x = switch_x + 5.25
    out_x = switch_x + 6.5
    right = switch_x + 8.0
    edge = right + RING + 0.6

    slices = sorted(cells.items(), key=lambda item: item[1]["index"])
    vbc_ys = []
    for name, cell in slices:
        y = ARRAY_Y + SLICE_PITCH * cell["index"]
        stub_y, gate_y = draw_slice(top, cell, slice_x, y, switch_x, trunk_x[cell["a"]])
        trunk_ys[cell["a"]].append(stub_y)
        wire(top, "metal2", 0.4, [(vbc_x, gate_y), (slice_x - 1.3, gate_y)])
        via(top, vbc_x, gate_y, 2, 3)
        vbc_ys.append(gate_y)
        index = cell["index"]
        for line_y, port in ((y + SWO_Y, f"SWO{index}"), (y + SWD_Y, f"SWD{index}")):
            gate_x = switch_x + (0.405 if port.startswith("SWO") else 2.405)
            wire(top, "metal2", 0.4, [(gate_x, line_y), (edge - 0.2, line_y)])
            label(top, "metal2", port, edge - 0.3, line_y)
        wire(top, "metal2", 0.4, [(switch_x + 0.15, y + CORE_OUT_Y), (out_x, y + CORE_OUT_Y)])
        via(top, out_x, y + CORE_OUT_Y, 2, 3)
        wire(top, "metal2", 0.4, [(switch_x + 2.66, y + CORE_DUMP_Y), (dump_x, y + CORE_DUMP_Y)])
        via(top, dump_x, y + CORE_DUMP_Y, 2, 3)
    slices_top = ARRAY_Y + SLICE_PITCH * len(slices)
    height = max(array_top, slices_top) + 0.5

    # TRUNKS
    for net, ys in trunk_ys.items():
        wire(top, "metal3", 0.4, [(trunk_x[net], min(ys)), (trunk_x[net], max(ys))])
    wire(top, "metal3", 1.0, [(vbc_x, min(vbc_ys)), (vbc_x, height - 1.0)])
    first = ARRAY_Y + CORE_OUT_Y
    wire(top, "metal3", 1.0, [(out_x, first), (out_x, height - 1.0)])
    wire(top, "metal3", 1.0, [(dump_x, first + 0.8), (dump_x, height - 1.0)])

    # A VSS line between the core trunks takes the coupling that ran straight from one core
    # node to the other, 18 fF over the trunks' length at 0.5 um spacing.
    wire(top, "metal3", 0.5, [(shield_x, RING / 2), (shield_x, height + RING / 2)])
    for end_y in (RING / 2, height + RING / 2):
        box(top, "metal1", shield_x - 0.25, end_y - 0.25, shield_x + 0.25, end_y + 0.25)
        via(top, shield_x, end_y, 1, 3)
    wire(top, "metal3", 1.0, [(VBN_TRUNK_X, ARRAY_Y + GATE_Y), (VBN_TRUNK_X, height - 1.0)])
    box(top, "metal2", VSS_TRUNK_X - 1.0, 0.2, VSS_TRUNK_X + 1.0, height + RING - 0.2)

    # VSS RING
    # TopMetal1 down both ends of the rows and across the bottom and top rows joins every
    # row bus at both ends, and carries the array current to the port with a few tens of uV.
    # The port is on the ring, since a port on the Metal2 trunk put every source 0.1 mV up.
    array_right = ARRAY_X + PITCH_X * (COLUMNS - 1) + UNIT_WIDTH
    first_row, last_row = ARRAY_Y, ARRAY_Y + PITCH_Y * (ROWS - 1)
    ring_left = VSS_TRUNK_X - 0.9
    ring_right = array_right - VSS_STACK_INSET + 0.9
    for rail_y in (first_row, last_row):
        box(top, "topmetal1", ring_left, rail_y + VSS_BOTTOM, ring_right, rail_y + VSS_TOP)
    box(top, "topmetal1", ring_left, first_row + VSS_BOTTOM, ring_left + VSS_RING_WIDTH, height - 1.5)
    box(top, "topmetal1", ring_right - VSS_RING_WIDTH, first_row + VSS_BOTTOM, ring_right, last_row + VSS_TOP)

    # SUBSTRATE RING
    # ptap ring around the block and a tap column between cascodes and switches,
    # all on VSS. Every nmos lies within 10 um of a tap.
    ring(top, 0, 0, right + RING, height + RING, RING)
    tap(top, slice_x + 9.3, RING, slice_x + 9.3 + RING, height)
    for side_x in (0, right, slice_x + 9.3):
        box(top, "metal1", side_x + 0.14, 0.3, side_x + 0.64, RING + 0.5)
        box(top, "metal1", side_x + 0.14, height - 0.5, side_x + 0.64, height + 0.48)
    for k in range(int((height - 2.0) / 2.0)):
        via(top, 0.39, 2.0 + 2.0 * k, 1, 2)

    # PORTS
    label(top, "topmetal1", "VSS", ring_left + VSS_RING_WIDTH / 2, height - 2.5, size=1.6)
    label(top, "metal3", "VBN", VBN_TRUNK_X, height - 1.5)
    label(top, "metal3", "VBC", vbc_x, height - 1.5)
    label(top, "metal3", "CORE_OUT", out_x, height - 1.5)
    label(top, "metal3", "CORE_DUMP", dump_x, height - 1.5)
    return top


# PROTECTION
AXIS = 25.38       # mirror line between the output and dump stacks
SHIELD_Y = 13.75   # shield activ, whose source bus is the cascode's drain bus
TOP_Y = 34.0       # activ of the mirror and the IBG pair, and 0.5 um above the rhigh heads
CAP_Y = 72.0
CORE_CAP_X = 11.19  # centre of the output stack's CORE_OUT bus
CORE_CAP_Y = -4.25  # MIM top edge, level with the bottom of that bus
VIA_PAD = 0.8       # via pads on the stacks and bias lines, two by two cuts

# DIVIDER CAPACITORS
# Width and length of the MIM across each unit of the rhigh string, as in spice/protection.spice.
# xcs1 sits above the IBG pair and the mirror, and the other three stand in one column at the right edge.
DIVIDER_CAPS = {"xcs1": (32.0, 46.975), "xcs2": (28.0, 24.145), "xcs3": (28.0, 24.525), "xcs4": (28.0, 23.7)}
DIVIDER_X = 67.0
DIVIDER_Y = 25.6
DIVIDER_GAP = 5.0   # between MIMs of the column, room for the via stack that joins them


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
        box(cell, "gatpoly", x + px0, bar_bottom, x + px1, y + py0)
        count = max(1, int((px1 - px0 - 0.14 + 0.2) // 0.36))
        start = x + (px0 + px1) / 2 - (count * 0.36 - 0.2) / 2
        for n in range(count):
            box(cell, "cont", start + n * 0.36, y - 0.73, start + n * 0.36 + 0.16, y - 0.57)
    box(cell, "gatpoly", left, bar_bottom, right, bar_top)
    box(cell, "metal1", left - bar_left, bar_bottom, right + bar_right, bar_top)

    # SOURCE AND DRAIN STRIPS
    up, down = [], []
    for n, centre in enumerate(strips):
        c = x + centre
        box(cell, "metal1", c - 0.145, y, c + 0.145, y + height)
        cuts(cell, "via1", c - 0.145, y, c + 0.145, y + height)
        if n % 2:
            box(cell, "metal2", c - strip / 2, y, c + strip / 2, up_to)
            up.append(c)
        else:
            box(cell, "metal2", c - strip / 2, down_to, c + strip / 2, y + height)
            down.append(c)
    return {"up": up, "down": down, "bar": (left - bar_left, right + bar_right, y - 0.65), "top": y + height}


def bus(cell, layer, xs, y0, y1, extra=0.3):
    box(cell, layer, min(xs) - extra, y0, max(xs) + extra, y1)


def hv_nmos(w, l, ng):
    return pcell("nmosHV", w=f"{w}u", l=f"{l}u", ng=ng)


def hv_pmos(w, l, ng):
    return pcell("pmosHV", w=f"{w}u", l=f"{l}u", ng=ng)


def lv_nmos(w, l, ng):
    return pcell("nmos", w=f"{w}u", l=f"{l}u", ng=ng)


def output_stack():
    """Shield over cascode, with current flowing down through both.

    The shield's gate bar reaches AXIS, so both shields share VSH. The cascode's stops 0.3 um short
    of it, because the output cascode takes VGO and the dump cascode VGH.
    """
    stack = gdstk.Cell("protection_stack")
    device = hv_nmos(160, 1, 16)
    cascode = fingers(stack, device, 0, 0, up_to=12.5, down_to=-4.25, bar_right=AXIS - 22.34)
    shield = fingers(stack, device, 0, SHIELD_Y, up_to=27.25, down_to=10.5, bar_right=AXIS - 22.04)

    # WIDE BUSES
    # 3 um of Metal2 along the whole stack for the core node and the electrode, which carry
    # 255 uA and the edges coupled from the pad, and 2 um for the node between the devices.
    edges = cascode["up"] + cascode["down"]
    bus(stack, "metal2", edges, -4.25, -1.25)
    bus(stack, "metal2", edges, 10.5, 12.5)
    bus(stack, "metal2", edges, 24.25, 27.25)
    return stack, cascode, shield


def core_cap():
    """CORE_OUT capacitor under its bus: top plate up onto the bus, bottom plate out to the VSS rail."""
    cell = gdstk.Cell("protection_core_cap")
    x0, y0 = CORE_CAP_X - 8.0, CORE_CAP_Y - 16.0
    place(cell, pcell("cmim", w="16u", l="16u"), x0, y0)

    # TOP PLATE TO THE BUS
    box(cell, "topmetal1", CORE_CAP_X - 1.1, CORE_CAP_Y - 1.25, CORE_CAP_X + 1.1, CORE_CAP_Y + 2.35)
    via(cell, CORE_CAP_X, CORE_CAP_Y + 1.5, 2, 5, 2.0, 1.0)
    cuts(cell, "topvia1", CORE_CAP_X - 1.0, CORE_CAP_Y + 1.0, CORE_CAP_X + 1.0, CORE_CAP_Y + 2.0, margin=0.29)

    # BOTTOM PLATE TO VSS
    # The via down to the rail sits on a Metal5 tab beside the MIM rather than under it.
    box(cell, "metal5", x0 - 2.4, -17.5, x0, -16.5)
    via(cell, x0 - 1.6, -17.0, 2, 5, 1.6, VIA_PAD)
    return cell


def top_via(cell, x, y, lower=5):
    """TopVia1 on a 1 um Metal5 pad, under a TopMetal1 pad, with the stack down to metal index lower."""
    via(cell, x, y, lower, 5, 1.0)
    cuts(cell, "topvia1", x - 0.5, y - 0.5, x + 0.5, y + 0.5, margin=0.29)
    box(cell, "topmetal1", x - 0.85, y - 0.85, x + 0.85, y + 0.85)


def divider_column():
    """Corners of the column MIMs from the bottom, and the heights of the stacks in its two gaps."""
    corners, y = {}, DIVIDER_Y
    for name in ("xcs4", "xcs3", "xcs2"):
        corners[name] = (DIVIDER_X, y)
        y += DIVIDER_CAPS[name][1] + DIVIDER_GAP
    gaps = {
        "vpc": corners["xcs3"][1] - DIVIDER_GAP / 2,
        "vs2": corners["xcs2"][1] - DIVIDER_GAP / 2,
    }
    return corners, gaps


def draw_protection():
    top = gdstk.Cell("protection")

    # OUTPUT AND DUMP STACKS
    # Both stacks are one cell placed twice, mirrored about AXIS with current flowing the same
    # way, so the dump side sees the same wiring, bus lengths and well edges as the output side.
    stack, cascode, shield = output_stack()
    place(top, stack, 0, 0)
    place(top, stack, 0, 0, mirror_about=AXIS)
    dump_x = 2 * AXIS

    # CORE NODE CAPACITORS
    # Mirrored twins under the CORE_OUT and CORE_DUMP buses. Their MIM and plates lie above
    # the bleeders and clamps, which are wired on Metal1 to Metal3 only.
    cap = core_cap()
    place(top, cap, 0, 0)
    place(top, cap, 0, 0, mirror_about=AXIS)

    # One thick-oxide region covers both stacks, the replica and their gate bars, so no
    # marker edge crosses a device. The lv devices stay more than 3 um outside it.
    box(top, "thickgateox", -3.3, -1.2, dump_x + 0.4, SHIELD_Y + 10.45)

    # VGH REPLICA
    # The replica finger sits 1 um from the cascode's first finger, in the same orientation
    # and in line with its gate bar, so it shares the cascode's threshold and gradient. The bars
    # stop 0.6 um apart, since the output cascode's gate is VGO. The replica's drain climbs to
    # the VGH track on Metal5.
    rep = fingers(top, hv_nmos(10, 1, 1), -2.68, 0, up_to=11.3, down_to=-0.85, bar_left=0.6, bar_right=1.2)
    cuts(top, "via1", rep["down"][0] - 0.3, -0.85, rep["down"][0] + 0.3, -0.45, margin=0.05)
    via(top, rep["down"][0], 5.0, 2, 5)
    wire(top, "metal5", 0.6, [(rep["down"][0], 5.0), (rep["down"][0], 29.6)])
    via(top, rep["down"][0], 29.6, 4, 5)

    # GAP BETWEEN THE STACKS
    # VGO on the output cascode's bar left of AXIS, VGH on the dump cascode's bar right of it,
    # climbing on Metal5 past the VSH and VDDF drops to the VGH track.
    vgh_x, vsh_x, vddf_x = 24.38, 26.38, 27.6
    via(top, vgh_x, cascode["bar"][2], 1, 3, VIA_PAD)
    wire(top, "metal3", 0.8, [(vgh_x, cascode["bar"][2]), (vgh_x, 3.0)])
    label(top, "metal3", "VGO", vgh_x, 2.5)
    via(top, vsh_x, cascode["bar"][2], 1, 5)
    wire(top, "metal5", 0.6, [(vsh_x, cascode["bar"][2]), (vsh_x, 29.6)])
    via(top, vsh_x, 29.6, 4, 5)
    via(top, vsh_x, shield["bar"][2], 1, 3, VIA_PAD)

    # SUBSTRATE RING AROUND THE HV STACKS
    # Takes the stacks' substrate current straight to VSS and keeps every NMOS in the block
    # within the kit's 20 um of a substrate tie (LU.b).
    closed_ring(top, -5.1, -6.0, dump_x + 2.2, 29.0)

    # HEADROOM DEVICE
    # Diode-connected through a via from its drain strip onto the gate bar.
    hd = fingers(top, lv_nmos(4, 4, 1), -11.5, 2.0, up_to=6.8, down_to=1.15, bar_left=0.6)
    cuts(top, "via1", hd["down"][0] - 0.3, 1.15, hd["down"][0] + 0.3, 1.55, margin=0.05)
    wire(top, "metal2", 0.6, [(rep["up"][0], 11.0), (hd["down"][0], 11.0), (hd["down"][0], 5.5)])
    wire(top, "metal2", 0.6, [(hd["up"][0], 6.5), (-4.6, 6.5)])
    via(top, -4.6, 6.5, 1, 2, VIA_PAD)

    # BLEEDERS
    bo = fingers(top, lv_nmos(1, 16, 1), 2.0, -15.0, up_to=-4.0, down_to=-17.5)
    bd = fingers(top, lv_nmos(8, 10, 1), 30.0, -15.0, up_to=-4.0, down_to=-17.5)
    box(top, "metal1", bo["bar"][1], -15.85, bd["bar"][0], -15.45)
    label(top, "metal1", "VBN", 26.0, -15.65)

    # VSS RAIL
    box(top, "metal2", -5.1, -17.5, dump_x + 2.2, -16.5)
    for x in (-4.6, dump_x + 1.7):
        wire(top, "metal2", 0.8, [(x, -17.0), (x, -5.5)])
        via(top, x, -5.5, 1, 2, VIA_PAD)
    label(top, "metal2", "VSS", 10.0, -17.0)

    # CLAMP DIODES
    # The kit's dpantenna has its Metal1 flush with the contacts; a 0.05 um border is added (M1.c1).
    diode = pcell("dpantenna", w="2u", l="2u")
    for x, core_x, tap_x in ((8.0, 9.0, 11.5), (44.0, 45.0, 47.5)):
        place(top, diode, x, -11.0)
        box(top, "metal1", x + 0.15, -10.85, x + 1.85, -9.15)
        via(top, core_x, -10.0, 1, 2, VIA_PAD)
        wire(top, "metal2", 0.8, [(core_x, -10.0), (core_x, -4.0)])
        box(top, "nwell", x - 0.8, -11.8, tap_x + 1.8, -8.2)
        tap(top, tap_x, -11.0, tap_x + 1.0, -9.0, well=True)
        via(top, tap_x + 0.5, -10.0, 1, 3, VIA_PAD)
    wire(top, "metal3", 0.8, [(12.0, -10.0), (48.0, -10.0)])
    wire(top, "metal3", 0.8, [(vddf_x, -10.0), (vddf_x, TOP_Y - 0.65)])
    label(top, "metal3", "VDDF", vddf_x, -5.0)

    # IBG CASCODES
    ib = fingers(top, hv_nmos(10, 1, 1), 30.0, TOP_Y, up_to=45.25, down_to=32.0, bar_left=30.34 - vddf_x + 0.4)
    ibs = fingers(top, hv_nmos(10, 1, 1), 33.5, TOP_Y, up_to=45.25, down_to=32.0, bar_right=1.8)
    box(top, "thickgateox", 29.5, TOP_Y - 1.1, 35.7, TOP_Y + 10.6)
    bus(top, "metal2", ib["down"] + ibs["down"], 32.0, 32.75)
    via(top, vddf_x, TOP_Y - 0.65, 1, 3, VIA_PAD)
    via(top, 36.3, TOP_Y - 0.65, 1, 3, VIA_PAD)
    label(top, "metal2", "IBG", ib["up"][0], 44.9)

    # VGH MIRROR
    mirror = hv_pmos(40, 1, 4)
    pd = fingers(top, mirror, 41.0, TOP_Y, up_to=45.25, down_to=32.0, bar_left=1.6)
    pm = fingers(top, mirror, 48.32, TOP_Y, up_to=45.25, down_to=32.0)
    pc = fingers(top, mirror, 55.64, TOP_Y, up_to=45.25, down_to=32.0, bar_right=1.6)
    box(top, "metal1", pd["bar"][1], TOP_Y - 0.85, pm["bar"][0], TOP_Y - 0.45)
    bus(top, "metal2", pd["down"] + pm["down"], 32.0, 32.75)
    bus(top, "metal2", pc["down"], 32.0, 32.75)
    bus(top, "metal2", pm["up"] + pc["up"], 44.5, 45.25)
    bus(top, "metal2", ibs["up"] + pd["up"], 44.5, 45.25)
    wire(top, "metal2", 0.6, [(40.0, 44.8), (40.0, TOP_Y - 0.65)])
    cuts(top, "via1", 39.7, TOP_Y - 0.85, 40.3, TOP_Y - 0.45, margin=0.05)
    box(top, "thickgateox", 40.3, TOP_Y - 1.1, 62.2, TOP_Y + 10.7)
    # One VDDH well for the three devices, closed by a well-tie ring
    box(top, "nwell", 37.3, 30.7, 64.7, 47.5)
    ring(top, 37.8, 31.2, 64.2, 47.0, well=True)
    via(top, 62.4, TOP_Y - 0.65, 1, 3, VIA_PAD)
    via(top, 58.6, 32.4, 2, 3, VIA_PAD, 0.6)

    # VDDH
    wire(top, "metal2", 0.6, [(45.0, 27.0), (45.0, 32.4)])
    cuts(top, "via1", 44.7, 31.2, 45.3, 32.2)
    via(top, 45.0, 28.6, 2, 4, VIA_PAD)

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
        box(top, "metal1", left - 0.23, pad_y - 0.15, right + 0.23, pad_y + 0.15)
    ends = {
        "vgh": pads[0], "vss": (pads[1] + pads[2]) / 2, "vpc": (pads[3] + pads[4]) / 2,
        "vs2": (pads[5] + pads[6]) / 2, "vsh": (pads[7] + pads[8]) / 2, "vddh": pads[9],
    }
    for x in ends.values():
        via(top, x, pad_y, 1, 3, VIA_PAD)

    # BIAS CHANNEL
    # One Metal4 track per net between the hv ring and the top row, reached by Metal3 drops.
    # The two lower taps run on to the stacks of the capacitor column, vs2 up its left side and
    # VPC up its right side. VPC also drops to the gate bar of the mirror cascode.
    column, gaps = divider_column()
    left_x, right_x = DIVIDER_X - 1.1, DIVIDER_X + DIVIDER_CAPS["xcs4"][0] + 1.2
    tracks = {"vddh": 28.6, "vgh": 29.6, "vsh": 30.6, "vs2": 31.6, "vpc": 32.6}
    for net, xs, drops in (
        ("vddh", (ends["vddh"], 45.0), [(ends["vddh"], pad_y)]),
        ("vgh", (ends["vgh"], 58.6), [(ends["vgh"], pad_y), (58.6, 32.4)]),
        ("vsh", (ends["vsh"], 36.3), [(ends["vsh"], pad_y), (36.3, TOP_Y - 0.65), (vsh_x, shield["bar"][2])]),
        ("vs2", (ends["vs2"], left_x), [(ends["vs2"], pad_y), (left_x, gaps["vs2"])]),
        ("vpc", (ends["vpc"], right_x), [(ends["vpc"], pad_y), (62.4, TOP_Y - 0.65), (right_x, gaps["vpc"])]),
    ):
        y = tracks[net]
        wire(top, "metal4", 0.6, [(xs[0], y), (xs[1], y)])
        for x, y0 in drops:
            wire(top, "metal3", 0.8, [(x, y0), (x, y)])
            via(top, x, y, 3, 4, VIA_PAD)

    # VSS TO THE STRING AND THE RING
    wire(top, "metal2", 0.6, [(ends["vss"], pad_y), (ends["vss"], 28.5), (-4.6, 28.5)])
    via(top, -4.6, 28.5, 1, 2, VIA_PAD)

    # CAPACITORS
    # The top plate (TopMetal1) is the first terminal: VGH on cap_vgh, and on each divider
    # capacitor the upper node of its rhigh unit.
    cap_vgh = pcell("cmim", w="36u", l="36u")
    place(top, cap_vgh, -19.0, CAP_Y)
    corners = dict(column, xcs1=(30.0, 50.0))
    for name, (x, y) in corners.items():
        w, l = DIVIDER_CAPS[name]
        place(top, pcell("cmim", w=f"{w:g}u", l=f"{l:g}u"), x, y)

    box(top, "metal5", ends["vss"] - 0.6, CAP_Y - 2.4, ends["vss"] + 0.6, CAP_Y - 0.5)
    via(top, ends["vss"], CAP_Y - 1.8, 3, 5, VIA_PAD)
    wire(top, "metal3", 0.8, [(ends["vss"], pad_y), (ends["vss"], CAP_Y - 1.8)])

    via(top, vgh_x, tracks["vgh"], 3, 4, VIA_PAD)
    wire(top, "metal3", 0.8, [(vgh_x, tracks["vgh"]), (vgh_x, CAP_Y + 17.0)])
    box(top, "topmetal1", 16.0, CAP_Y + 16.0, vgh_x + 1.2, CAP_Y + 18.0)
    via(top, vgh_x, CAP_Y + 17.0, 3, 5, 1.0)
    cuts(top, "topvia1", vgh_x - 0.5, CAP_Y + 16.5, vgh_x + 0.5, CAP_Y + 17.5, margin=0.29)

    # VDDH AND VSH ON XCS1
    wire(top, "metal3", 0.8, [(vsh_x, tracks["vsh"]), (vsh_x, 51.75)])
    box(top, "metal5", 25.9, 51.0, 29.5, 52.5)
    via(top, vsh_x, 51.75, 3, 5, VIA_PAD)

    box(top, "topmetal1", 55.0, 60.0, 64.55, 62.0)
    top_via(top, 63.7, 61.0, lower=3)
    wire(top, "metal3", 0.8, [(63.7, 61.0), (63.7, 46.5)])
    via(top, 63.7, 46.5, 1, 3, VIA_PAD)

    # COLUMN LINKS
    # Each link joins the upper MIM's bottom plate (a Metal5 tab) to the lower MIM's top plate
    # (a TopMetal1 strap) through one TopVia1, outside both MIMs. The strap overlaps the top
    # plate by 3 um each way, since a corner overlap leaves a neck under the 1.64 um TM1 width.
    x0, x1 = DIVIDER_X, DIVIDER_X + DIVIDER_CAPS["xcs4"][0]
    vsh_y = 90.0
    box(top, "metal5", 62.0, vsh_y - 0.5, 65.15, vsh_y + 0.5)
    top_via(top, 64.65, vsh_y)
    box(top, "topmetal1", 63.8, vsh_y - 0.85, x0 + 1.0, vsh_y + 0.85)

    y = gaps["vs2"]
    top_via(top, left_x, y, lower=3)
    box(top, "metal5", left_x - 0.5, y - 0.5, x0 + 0.5, column["xcs2"][1] - 0.1)
    box(top, "topmetal1", left_x - 0.85, y - DIVIDER_GAP / 2 - 3.0, x0 + 3.0, y + 0.85)

    y = gaps["vpc"]
    top_via(top, right_x, y, lower=3)
    box(top, "metal5", x1 - 0.5, y - 0.5, right_x + 0.5, column["xcs3"][1] - 0.1)
    box(top, "topmetal1", x1 - 3.0, y - DIVIDER_GAP / 2 - 3.0, right_x + 0.85, y + 0.85)

    # VSS TO XCS4
    vss_y = DIVIDER_Y - 2.0
    box(top, "metal5", left_x - 0.4, vss_y - 0.4, x0 + 0.5, DIVIDER_Y - 0.1)
    via(top, left_x, vss_y, 3, 5, VIA_PAD)
    wire(top, "metal3", 0.8, [(left_x, vss_y), (dump_x + 1.7, vss_y)])
    via(top, dump_x + 1.7, vss_y, 1, 3, VIA_PAD)

    # PORTS
    label(top, "metal4", "VGH", 0.0, tracks["vgh"])
    label(top, "metal2", "IOUT", 11.2, 25.75)
    label(top, "metal2", "VDDH", dump_x - 11.2, 25.75)
    label(top, "metal2", "CORE_OUT", 11.2, -2.75)
    label(top, "metal2", "CORE_DUMP", dump_x - 11.2, -2.75)
    # VDD feeds nothing here since the IBG cascode gate moved to VDDF. Its pin stays for the
    # level above, on a short piece of Metal2.
    box(top, "metal2", -20.0, -17.5, -18.0, -16.5)
    label(top, "metal2", "VDD", -19.0, -17.0)
    return top


# GDS
def write(top):
    library = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    target = ROOT / "build" / "layout" / f"{top.name}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{target.relative_to(ROOT)}: {x1 - x0:.2f} um by {y1 - y0:.2f} um")


def main():
    write(draw_unit_array())
    write(draw_protection())


if __name__ == "__main__":
    main()
