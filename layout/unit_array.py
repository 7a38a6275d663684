import math
import os
import sys
from pathlib import Path

import gdstk
import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METALS = [METAL1, METAL2, METAL3, METAL4]
VIAS = [VIA1, VIA2, VIA3]
PIN_DATATYPE = 2
LABEL_DATATYPE = 25
KIT_TEXT = (63, 0)

CUT = 0.19
PAD = {METAL1: 0.34, METAL2: 0.4, METAL3: 0.4, METAL4: 0.4}


def snap(value):
    return round(value / GRID) * GRID


# KIT PCELLS
_pcells = {}


def kit_library():
    if kdb.Library.library_by_name("SG13_dev") is None:
        base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
        sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api/source/python")]
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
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
                hull = shape.polygon.transformed(shapes.trans())
                points = [(p.x * layout.dbu, p.y * layout.dbu) for p in hull.each_point_hull()]
                cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
            shapes.next()
    _pcells[key] = cell
    return cell


def place(top, cell, x, y, rotation=0):
    top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))


# WIRING
def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def wire(cell, layer, width, points):
    """Manhattan wire, each segment extended by half its width at both ends."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        box(cell, layer, min(x0, x1) - half, min(y0, y1) - half,
            max(x0, x1) + half, max(y0, y1) + half)


def via(cell, x, y, lower, upper):
    """Stacked cuts from metal index lower to upper (1 is Metal1), with a pad on every metal."""
    for level in range(lower, upper + 1):
        size = PAD[METALS[level - 1]]
        box(cell, METALS[level - 1], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for level in range(lower, upper):
        box(cell, VIAS[level - 1], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def label(cell, layer, text, x, y, size=0.4):
    box(cell, (layer[0], PIN_DATATYPE), x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_DATATYPE))


def ptap(cell, x, y, width, height):
    """Substrate tie strip from the kit's ptap1, lower left corner at x, y."""
    place(cell, pcell("ptap1", w=f"{snap(width):g}u", l=f"{snap(height):g}u"), x, y)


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
VSS_WIDTH = 2.0
TRACK_Y = 10.9

# columns of the block
RING = 0.78
VSS_TRUNK_X = 1.1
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
    box(top, GATPOLY, x + 0.34, y + GATE_Y - 0.23, x + 10.34, y + ACTIV_Y - 0.1)
    for k in range(19):
        cx = x + 0.68 + 0.5 * k
        box(top, CONT, cx - 0.08, y + GATE_Y - 0.08, cx + 0.08, y + GATE_Y + 0.08)
    box(top, METAL1, x + 0.5, y + GATE_Y - 0.18, x + 10.2, y + GATE_Y + 0.18)
    if gate == "VSS":
        box(top, METAL1, x + 0.07, y + GATE_Y - 0.18, x + 0.5, y + GATE_Y + 0.18)
        box(top, METAL1, x + 0.07, y + GATE_Y, x + 0.23, y + ACTIV_Y + 0.5)
    else:
        for cx in (2.0, 5.34, 8.7):
            via(top, x + cx, y + GATE_Y, 1, 2)

    # source and drain: onto the row's VSS bus, or up to the net's channel track
    for strip_x, net in ((SOURCE_X, source), (DRAIN_X, drain)):
        sx = x + strip_x
        if net == "VSS":
            box(top, METAL1, sx - 0.17, y + VSS_Y - 0.65, sx + 0.17, y + VSS_Y + 0.65)
            for dy in (-0.45, 0.0, 0.45):
                box(top, VIA1, sx - CUT / 2, y + VSS_Y + dy - CUT / 2, sx + CUT / 2, y + VSS_Y + dy + CUT / 2)
        else:
            ty = y + TRACK_Y + TRACK_PITCH * tracks[net]
            box(top, METAL1, sx - 0.08, y + ACTIV_Y + UNIT_HEIGHT - 0.1, sx + 0.08, ty)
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
        ptap(top, RING, y + TAP_Y, array_right - RING, 0.78)
        box(top, METAL1, 0.3, y + TAP_Y + 0.09, RING + 0.5, y + TAP_Y + 0.69)

        # One VSS return per row, 2 um of Metal2. Even the whole 255 uA would be only
        # 0.13 mA per um of width, so the bus is plenty and the sources see no IR step.
        box(top, METAL2, VSS_TRUNK_X - 1.0, y + VSS_Y - VSS_WIDTH / 2, array_right, y + VSS_Y + VSS_WIDTH / 2)

        active = [column for column in range(COLUMNS) if grid[(row, column)][2] == "VBN"]
        if active:
            wire(top, METAL2, 0.4, [(VBN_TRUNK_X, y + GATE_Y), (column_x[max(active)] + 8.9, y + GATE_Y)])
            via(top, VBN_TRUNK_X, y + GATE_Y, 2, 3)

        for k, net in enumerate(row_nets.get(row, [])):
            ty = y + TRACK_Y + TRACK_PITCH * k
            taps = [column_x[column] + strip
                    for (r, column), terminals in grid.items() if r == row
                    for strip, terminal in zip((SOURCE_X, DRAIN_X), terminals[:2]) if terminal == net]
            end = trunk_x[net] if net in trunk_x else max(taps)
            wire(top, METAL2, TRACK_WIDTH, [(min(taps), ty), (end, ty)])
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
    box(top, GATPOLY, x - 0.9, cy + 0.34, x - 0.18, cy + span - 0.34)
    box(top, CONT, x - 0.7, cy + 0.42, x - 0.54, cy + 0.58)
    box(top, METAL1, x - 1.6, cy + 0.32, x - 0.46, cy + 0.68)
    via(top, x - 1.3, cy + 0.5, 1, 2)

    # cascode source strips to the a-net stack, drain strip to the switches
    bar = x + width + 0.45
    box(top, METAL1, x + width - 0.3, cy + 0.07, bar + 0.17, cy + 0.23)
    if fingers == 2:
        box(top, METAL1, x + width - 0.3, cy + span - 0.23, bar + 0.17, cy + span - 0.07)
        box(top, METAL1, bar - 0.17, cy + 0.07, bar + 0.17, cy + span - 0.07)
    via(top, bar, cy + 0.15, 1, 4)
    wire(top, METAL4, 0.4, [(a_x, cy + 0.15), (bar, cy + 0.15)])
    via(top, a_x, cy + 0.15, 3, 4)
    via(top, x + width - 0.4, y + B_Y, 1, 2)

    # switch pair, SWO on the left, SWD on the right, sources joined on the b node
    w = cell["switch"]
    device = pcell("nmos", w=f"{w:g}u", l="0.13u", ng=1)
    sy = y + SWITCH_Y
    for dx, gate_y, contact_y in ((0.0, y + SWO_Y, y + SWO_Y + 0.2), (2.0, y + SWD_Y, y + SWD_Y + 0.2)):
        sx = switch_x + dx
        place(top, device, sx, sy)
        box(top, GATPOLY, sx + 0.255, contact_y - 0.15, sx + 0.555, sy - 0.18)
        box(top, GATPOLY, sx + 0.34, sy - 0.2, sx + 0.47, sy)
        box(top, CONT, sx + 0.325, contact_y - 0.08, sx + 0.485, contact_y + 0.08)
        box(top, METAL1, sx + 0.235, gate_y - 0.17, sx + 0.575, contact_y + 0.13)
        via(top, sx + 0.405, gate_y, 1, 2)
    via(top, switch_x + 0.66, y + B_Y, 1, 2)
    via(top, switch_x + 2.15, y + B_Y, 1, 2)
    wire(top, METAL2, 0.4, [(x + width - 0.4, y + B_Y), (switch_x + 2.15, y + B_Y)])

    # switch drains up to the core lines
    box(top, METAL1, switch_x + 0.07, sy + w - 0.1, switch_x + 0.23, y + CORE_OUT_Y)
    via(top, switch_x + 0.15, y + CORE_OUT_Y, 1, 2)
    box(top, METAL1, switch_x + 2.58, sy + w - 0.1, switch_x + 2.74, y + CORE_DUMP_Y)
    via(top, switch_x + 2.66, y + CORE_DUMP_Y, 1, 2)
    return cy + 0.15, cy + 0.5


def draw_block():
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
    out_x = switch_x + 5.5
    right = switch_x + 7.0
    edge = right + RING + 0.6

    slices = sorted(cells.items(), key=lambda item: item[1]["index"])
    vbc_ys = []
    for name, cell in slices:
        y = ARRAY_Y + SLICE_PITCH * cell["index"]
        stub_y, gate_y = draw_slice(top, cell, slice_x, y, switch_x, trunk_x[cell["a"]])
        trunk_ys[cell["a"]].append(stub_y)
        wire(top, METAL2, 0.4, [(vbc_x, gate_y), (slice_x - 1.3, gate_y)])
        via(top, vbc_x, gate_y, 2, 3)
        vbc_ys.append(gate_y)
        index = cell["index"]
        for line_y, port in ((y + SWO_Y, f"SWO{index}"), (y + SWD_Y, f"SWD{index}")):
            gate_x = switch_x + (0.405 if port.startswith("SWO") else 2.405)
            wire(top, METAL2, 0.4, [(gate_x, line_y), (edge - 0.2, line_y)])
            label(top, METAL2, port, edge - 0.3, line_y)
        wire(top, METAL2, 0.4, [(switch_x + 0.15, y + CORE_OUT_Y), (out_x, y + CORE_OUT_Y)])
        via(top, out_x, y + CORE_OUT_Y, 2, 3)
        wire(top, METAL2, 0.4, [(switch_x + 2.66, y + CORE_DUMP_Y), (dump_x, y + CORE_DUMP_Y)])
        via(top, dump_x, y + CORE_DUMP_Y, 2, 3)
    slices_top = ARRAY_Y + SLICE_PITCH * len(slices)
    height = max(array_top, slices_top) + 0.5

    # TRUNKS
    for net, ys in trunk_ys.items():
        wire(top, METAL3, 0.4, [(trunk_x[net], min(ys)), (trunk_x[net], max(ys))])
    wire(top, METAL3, 1.0, [(vbc_x, min(vbc_ys)), (vbc_x, height - 1.0)])
    first = ARRAY_Y + CORE_OUT_Y
    wire(top, METAL3, 1.0, [(out_x, first), (out_x, height - 1.0)])
    wire(top, METAL3, 1.0, [(dump_x, first + 0.8), (dump_x, height - 1.0)])
    wire(top, METAL3, 1.0, [(VBN_TRUNK_X, ARRAY_Y + GATE_Y), (VBN_TRUNK_X, height - 1.0)])
    box(top, METAL2, VSS_TRUNK_X - 1.0, 0.2, VSS_TRUNK_X + 1.0, height + RING - 0.2)

    # SUBSTRATE RING
    # ptap ring around the block and a tap column between cascodes and switches,
    # all on VSS. Every nmos lies within 10 um of a tap.
    ptap(top, 0, 0, edge - 0.6, RING)
    ptap(top, 0, height, edge - 0.6, RING)
    for side_x in (0, right, slice_x + 9.3):
        ptap(top, side_x, RING, RING, height - RING)
        box(top, METAL1, side_x + 0.14, 0.3, side_x + 0.64, RING + 0.5)
        box(top, METAL1, side_x + 0.14, height - 0.5, side_x + 0.64, height + 0.48)
    for k in range(int((height - 2.0) / 2.0)):
        via(top, 0.39, 2.0 + 2.0 * k, 1, 2)

    # PORTS
    label(top, METAL2, "VSS", VSS_TRUNK_X, height - 2.0)
    label(top, METAL3, "VBN", VBN_TRUNK_X, height - 1.5)
    label(top, METAL3, "VBC", vbc_x, height - 1.5)
    label(top, METAL3, "CORE_OUT", out_x, height - 1.5)
    label(top, METAL3, "CORE_DUMP", dump_x, height - 1.5)
    return top


def main():
    top = draw_block()
    library = gdstk.Library("unit_array", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    target = ROOT / "build" / "layout" / "unit_array.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{target.relative_to(ROOT)}: {x1 - x0:.2f} um by {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
