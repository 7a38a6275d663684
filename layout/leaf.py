import math

import gdstk

import core
from core import box, closed_ring, label, pcell, place, tap, top_via, via, wire, write


# CASCODE BIAS
# The VDDF capacitor fills a 3 by 3 grid of MIMs but for the top right place, which holds the
# rppd string and the VBN and tap capacitors. The unit row, the replica cascode and the ports
# run along the top of the grid, and the rhigh filter resistor stands left of it.
FILTER_MIM = 70.71          # side of each of the eight xcf MIMs
MIM_GAP = 3.0
MIM_PITCH = FILTER_MIM + MIM_GAP
GRID_SIDE = 3 * FILTER_MIM + 2 * MIM_GAP
GRID_X = 13.0
GRID_Y = 2.6
EDGE = 1.0                  # width of the substrate rings

STRIP_PITCH = 2.2           # resistor strips, 1 um wide
HEAD = 0.28                 # from a strip's end to the centre of its contact head
TRUNK_WIDTH = 0.6

# unit row: replica (r), IBG (g) and dummy (d) units, left to right
ROW_PLAN = "drgrggrgrd"


def resistor_column(cell, device, lengths, x, top):
    """Strips of one resistor PCell side by side, unbent, all with their upper end at top.

    The first and last strips are dummies, tied at both ends to a substrate ring around the
    column. Returns the (upper, lower) head centres of each strip.
    """
    heads = []
    for n, length in enumerate(lengths):
        strip_x = x + STRIP_PITCH * n
        place(cell, pcell(device, w="1u", l=f"{length:g}u", b=0), strip_x, top - length)
        heads.append(((strip_x + 0.5, top + HEAD), (strip_x + 0.5, top - length - HEAD)))

    right = x + STRIP_PITCH * (len(lengths) - 1) + 1.0
    bottom = top - max(lengths)
    closed_ring(cell, x - 2.0, bottom - 2.6, right + 2.0, top + 2.6, EDGE)
    for ends, ring_x in ((heads[0], x - 1.5), (heads[-1], right + 1.5)):
        for head_x, y in ends:
            box(cell, "metal1", min(head_x - 0.48, ring_x), y - 0.15, max(head_x + 0.48, ring_x), y + 0.15)
    return heads


def draw_cascode_bias():
    top = gdstk.Cell("cascode_bias")
    slot_x = GRID_X + 2 * MIM_PITCH
    slot_y = GRID_Y + 2 * MIM_PITCH
    grid_top = GRID_Y + GRID_SIDE
    row_y = grid_top + 2.0
    right = GRID_X + GRID_SIDE + 3.0
    strip_y = row_y + 13.4
    height = strip_y + STANDBY_HEIGHT

    # VDDF CAPACITOR
    # Eight equal MIMs, since the kit allows at most 5625 um2 in one (MIM.g). Their bottom
    # plates share one Metal5 sheet on VSS, and TopMetal1 straps join the top plates.
    filter_mim = pcell("cmim", w=f"{FILTER_MIM:g}u", l=f"{FILTER_MIM:g}u")
    places = [(c, r) for r in range(3) for c in range(3) if (c, r) != (2, 2)]
    for c, r in places:
        place(top, filter_mim, GRID_X + c * MIM_PITCH, GRID_Y + r * MIM_PITCH)
    for c, r in places:
        x, y = GRID_X + c * MIM_PITCH, GRID_Y + r * MIM_PITCH
        middle_x, middle_y = x + FILTER_MIM / 2, y + FILTER_MIM / 2
        if (c + 1, r) in places:
            box(top, "topmetal1", x + FILTER_MIM - 3.0, middle_y - 5.0, x + MIM_PITCH + 3.0, middle_y + 5.0)
        if (c, r + 1) in places:
            box(top, "topmetal1", middle_x - 5.0, y + FILTER_MIM - 3.0, middle_x + 5.0, y + MIM_PITCH + 3.0)
    box(top, "metal5", GRID_X - 0.6, GRID_Y - 0.6, GRID_X + GRID_SIDE + 0.6, slot_y - MIM_GAP / 2)
    box(top, "metal5", GRID_X - 0.6, GRID_Y - 0.6, slot_x - MIM_GAP / 2, grid_top + 0.6)

    # SUBSTRATE RING
    # Around the whole block, with the sheet taken down to it along the bottom and right edges.
    # With the row's own tap below the units, every nmos lies within 10 um of a tie, half the
    # kit's latch-up distance (LU.b).
    closed_ring(top, 0, 0, right, height, EDGE)
    for x in range(int(GRID_X) + 6, int(GRID_X + GRID_SIDE) - 5, 24):
        via(top, x, EDGE / 2, 1, 5, 0.8)
        box(top, "metal5", x - 0.4, 0.1, x + 0.4, GRID_Y - 0.5)
    for y in range(int(GRID_Y) + 6, int(slot_y) - 5, 24):
        via(top, right - EDGE / 2, y, 1, 5, 0.8)
        box(top, "metal5", GRID_X + GRID_SIDE + 0.5, y - 0.4, right - 0.1, y + 0.4)

    # VDDF FILTER RESISTOR
    # The rhigh strip between two dummies of its own length, so that both its edges see the
    # same neighbours and etch.
    filter_top = grid_top - 4.0
    _, filter_strip, _ = resistor_column(top, "rhigh", [28, 28, 28], 4.0, filter_top)
    for y in (filter_top - 28 - 2.1, filter_top + 2.1):
        box(top, "metal1", EDGE / 2, y - 0.3, 2.5, y + 0.3)
    vdd_x, vdd_y = filter_strip[0]
    via(top, vdd_x, vdd_y, 1, 2)
    wire(top, "metal2", 0.4, [(vdd_x, vdd_y), (vdd_x, grid_top + 0.3)])
    vddf_x, vddf_y = filter_strip[1]
    stack_y = vddf_y - 5.0
    via(top, vddf_x, vddf_y, 1, 2)
    wire(top, "metal2", 0.4, [(vddf_x, vddf_y), (vddf_x, stack_y)])
    top_via(top, vddf_x, stack_y, lower=2)
    box(top, "topmetal1", vddf_x - 0.85, stack_y - 1.0, GRID_X + 3.0, stack_y + 1.0)

    # UNIT ROW
    # Replica and IBG units share one row of the array's unit, in the array's orientation and
    # pitch, interleaved so that both centroids fall on the row's centre. A dummy at each end
    # gives every active unit the neighbours it has in the array. The replica then tracks the
    # array's units, and IBG tracks the replica.
    cascode_x = slot_x + 9.2
    row_x = cascode_x - 2.5 - (core.PITCH_X * (len(ROW_PLAN) - 1) + core.UNIT_WIDTH)
    row_right = row_x + core.PITCH_X * (len(ROW_PLAN) - 1) + core.UNIT_WIDTH
    tracks = {"x": 0, "IBG": 1}
    drains = {"x": [], "IBG": []}
    for n, kind in enumerate(ROW_PLAN):
        x = row_x + core.PITCH_X * n
        if kind == "d":
            core.draw_unit(top, x, row_y, "VSS", "VSS", "VSS", tracks)
        else:
            net = "x" if kind == "r" else "IBG"
            core.draw_unit(top, x, row_y, "VSS", net, "VBN", tracks)
            drains[net].append(x + core.DRAIN_X)

    # Row tap and VSS bus, both joined to the ring's left side. The tap stops short of the
    # ring, since the contacts of two abutted ptap1 cells at this width lie 0.16 um apart (Cnt.b).
    tap(top, EDGE + 0.4, row_y + core.TAP_Y, cascode_x + 9.5, row_y + core.TAP_Y + 0.78)
    box(top, "metal1", 0.3, row_y + core.TAP_Y + 0.09, EDGE + 0.9, row_y + core.TAP_Y + 0.69)
    box(top, "metal2", 0.2, row_y + core.VSS_BOTTOM, row_right + 0.2, row_y + core.VSS_TOP)
    for k in range(4):
        via(top, EDGE / 2, row_y + 2.5 + 2.0 * k, 1, 2)

    # REPLICA CASCODE
    # Right of the row's last dummy, turned like the array's cascodes with its gates along x,
    # so that its threshold tracks theirs. Gate IREF on the left, the two source strips to a bar
    # on the right for x, and the middle strip, its drain, down to the VBN line.
    cy = row_y + 3.5
    place(top, pcell("nmos", w="16u", l="1u", ng=2), cascode_x + 8.0, cy, rotation=math.pi / 2)
    box(top, "gatpoly", cascode_x - 0.9, cy + 0.34, cascode_x - 0.18, cy + 2.72)
    box(top, "cont", cascode_x - 0.7, cy + 0.42, cascode_x - 0.54, cy + 0.58)
    box(top, "metal1", cascode_x - 1.6, cy + 0.32, cascode_x - 0.46, cy + 0.68)
    iref_x = cascode_x - 1.3
    via(top, iref_x, cy + 0.5, 1, 3)

    bar = cascode_x + 8.45
    box(top, "metal1", cascode_x + 7.7, cy + 0.07, bar + 0.17, cy + 0.23)
    box(top, "metal1", cascode_x + 7.7, cy + 2.83, bar + 0.17, cy + 2.99)
    box(top, "metal1", bar - 0.17, cy + 0.07, bar + 0.17, cy + 2.99)
    via(top, bar, cy + 2.8, 1, 2)
    via(top, cascode_x + 7.6, cy + 1.53, 1, 2)

    # ROW WIRING
    gate_y = row_y + core.GATE_Y
    vbn_x, vbc_x = slot_x + 20.0, slot_x + 22.0
    wire(top, "metal2", 0.4, [(row_x + 1.0, gate_y), (vbn_x, gate_y)])
    via(top, vbn_x, gate_y, 2, 3)
    wire(top, "metal2", 0.4, [(cascode_x + 7.6, cy + 1.53), (cascode_x + 7.6, gate_y)])
    x_track = row_y + core.TRACK_Y
    wire(top, "metal2", core.TRACK_WIDTH, [(min(drains["x"]), x_track), (bar, x_track)])
    wire(top, "metal2", 0.4, [(bar, cy + 2.8), (bar, x_track)])
    ibg_track = x_track + core.TRACK_PITCH
    wire(top, "metal2", core.TRACK_WIDTH, [(min(drains["IBG"]), ibg_track), (max(drains["IBG"]), ibg_track)])

    # RPPD STRING
    # xrv, xrt and xrb side by side between two dummies of xrv's length, all in one orientation
    # with their tap ends in line at the top, so the IR drops that set VBC and the replica gate
    # see the same sheet resistance and end effects.
    string_top = slot_y + FILTER_MIM - 3.0
    _, xrv, xrt, xrb, _ = resistor_column(top, "rppd", [48, 48, 5, 2, 48], slot_x + 3.0, string_top)
    box(top, "metal1", xrv[0][0] - 0.48, string_top + 0.13, xrb[0][0] + 0.48, string_top + 0.43)

    # The string's ring goes to the VSS sheet through a stack on its left side.
    sheet_y = slot_y + 40.0
    via(top, slot_x + 1.5, sheet_y, 1, 5, 0.8)
    box(top, "metal5", slot_x - MIM_GAP / 2 - 0.1, sheet_y - 0.4, slot_x + 1.9, sheet_y + 0.4)

    # BIAS CAPACITORS
    # VBN's MIM beside xrv's lower end and the tap's MIM beside the string's upper end, so that
    # each holds its node through a short wire. Their bottom plates join the sheet below,
    # and TopMetal1 from a stack on their left reaches each top plate 3 um over its edge.
    vbn_mim_x, vbn_mim_y = slot_x + FILTER_MIM - 41.5, slot_y + 1.0
    tap_mim_x, tap_mim_y = slot_x + FILTER_MIM - 21.5, slot_y + FILTER_MIM - 21.5
    place(top, pcell("cmim", w="40u", l="40u"), vbn_mim_x, vbn_mim_y)
    place(top, pcell("cmim", w="20u", l="20u"), tap_mim_x, tap_mim_y)
    box(top, "metal5", vbn_mim_x - 0.6, slot_y - MIM_GAP / 2 - 0.1, vbn_mim_x + 40.6, vbn_mim_y)
    box(top, "metal5", tap_mim_x - 0.6, vbn_mim_y + 40.0, tap_mim_x + 20.6, tap_mim_y)

    # VBN
    # From xrv's lower end to its MIM, and up a Metal3 trunk to the unit gates and the port.
    vbn_y = xrv[1][1]
    via(top, xrv[1][0], vbn_y, 1, 2)
    wire(top, "metal2", 0.4, [(xrv[1][0], vbn_y), (vbn_mim_x - 2.5, vbn_y)])
    top_via(top, vbn_mim_x - 2.5, vbn_y, lower=2)
    box(top, "topmetal1", vbn_mim_x - 3.35, vbn_y - 1.0, vbn_mim_x + 3.0, vbn_y + 1.0)
    via(top, vbn_x, vbn_y, 2, 3)
    wire(top, "metal3", TRUNK_WIDTH, [(vbn_x, vbn_y), (vbn_x, strip_y)])

    # TAP
    tap_y = xrb[0][1]
    via(top, xrb[0][0], tap_y, 1, 2)
    wire(top, "metal2", 0.4, [(xrb[0][0], tap_y), (tap_mim_x - 2.5, tap_y)])
    top_via(top, tap_mim_x - 2.5, tap_y, lower=2)
    box(top, "topmetal1", tap_mim_x - 3.35, tap_y - 1.0, tap_mim_x + 3.0, tap_y + 1.0)

    # VBC
    vbc_y = xrb[1][1]
    via(top, xrb[1][0], vbc_y, 1, 2)
    wire(top, "metal2", 0.4, [(xrb[1][0], vbc_y), (vbc_x, vbc_y)])
    via(top, vbc_x, vbc_y, 2, 3)
    wire(top, "metal3", TRUNK_WIDTH, [(vbc_x, vbc_y), (vbc_x, strip_y)])

    # IREF
    # xrt's lower end lies straight below the cascode gate.
    via(top, xrt[1][0], xrt[1][1], 1, 3)
    wire(top, "metal3", TRUNK_WIDTH, [(iref_x, xrt[1][1]), (iref_x, strip_y)])

    # STANDBY STRIP
    # The three trunks cross the strip on Metal4, over its tracks.
    trunks = {"IREF": iref_x, "VBN": vbn_x, "VBC": vbc_x}
    for x in trunks.values():
        via(top, x, strip_y, 3, 4)
    draw_standby(top, strip_y, right, height, trunks)

    # PORTS
    port_y = height - 0.6
    label(top, "metal4", "IREF", iref_x, port_y)
    label(top, "metal4", "VBN", vbn_x, port_y)
    label(top, "metal4", "VBC", vbc_x, port_y - 5.0)
    label(top, "metal2", "IBG", (min(drains["IBG"]) + max(drains["IBG"])) / 2, ibg_track)
    label(top, "metal2", "VDD", vdd_x, grid_top)
    label(top, "metal2", "VDDF", vddf_x, stack_y + 1.5)
    label(top, "metal2", "VSS", row_x / 2, row_y + core.VSS_Y)
    return top



# STANDBY STRIP
# One row of the standby switch stacks above the unit row. Each terminal climbs on Metal2 to a
# Metal3 track of its net, and the trunks cross on Metal4.
STANDBY_HEIGHT = 26.0
STANDBY_TAP_Y = 1.2         # substrate row, from the strip's base
STANDBY_ACTIV_Y = 5.0       # device row
STANDBY_TRACK_Y = 17.0      # first track
STANDBY_GAP = 1.6           # between devices

# Tracks from the bottom. A VSS shield runs between the bias nets and the top of the strip.
STANDBY_TRACKS = ["standby_vbn", "VBN", "standby_vbc", "VBC", "STBY", "shield", "VSS"]

# name, device, parameters, nets (drain, gate, source)
STANDBY_DEVICES = [
    ("xsn", "nmos", dict(w="2u", l="1u", ng=1), ("VBN", "STBY", "standby_vbn")),
    ("xsn2", "nmos", dict(w="2u", l="1u", ng=1), ("standby_vbn", "STBY", "VSS")),
    ("xsc", "nmos", dict(w="0.15u", l="1u", ng=1), ("VBC", "STBY", "standby_vbc")),
    ("xsc2", "nmos", dict(w="0.15u", l="1u", ng=1), ("standby_vbc", "STBY", "VSS")),
]


def pcell_boxes(cell, layer):
    """Distinct bounding boxes of one layer's shapes in a PCell, left to right."""
    number, datatype = core.LAYER[layer]
    found = {tuple(map(tuple, p.bounding_box())) for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)}
    return sorted(found)


def stub_via(cell, x, y):
    """Metal1 to Metal2 at (x, y), with pads narrow enough for strips 0.51 um apart."""
    box(cell, "metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def draw_standby(top, base, right, height, trunks):
    activ_y = base + STANDBY_ACTIV_Y
    track_y = {net: base + STANDBY_TRACK_Y + core.TRACK_PITCH * k for k, net in enumerate(STANDBY_TRACKS)}
    points = {}

    def climb(net, x, y):
        """A Metal2 stub from a Metal1 pad at (x, y) up to the net's track."""
        ty = track_y[net]
        stub_via(top, x, y)
        box(top, "metal2", x - 0.145, y, x + 0.145, ty + 0.15)
        box(top, "via2", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
        points.setdefault(net, []).append(x)

    # DEVICES
    x = 16.5
    for name, device, params, nets in STANDBY_DEVICES:
        made = core.pcell(device, **params)
        place(top, made, x, activ_y)
        strips = [((b[0][0] + b[1][0]) / 2, b[1][1]) for b in pcell_boxes(made, "metal1")]
        gates = pcell_boxes(made, "gatpoly")
        drain, gate, source = nets
        for k, (strip_x, strip_top) in enumerate(strips):
            sx, sy = x + strip_x, activ_y + strip_top
            box(top, "metal1", sx - 0.08, sy - 0.1, sx + 0.08, sy + 0.5)
            climb(source if k % 2 == 0 else drain, sx, sy + 0.5)

        # gate: every finger down to a poly bar with one contact left of the first finger
        bar_bottom, bar_top = activ_y - 0.6, activ_y - 0.3
        first = x + gates[0][0][0]
        for (g0, g1) in gates:
            box(top, "gatpoly", x + g0[0], bar_top - 0.01, x + g1[0], activ_y + g0[1] + 0.01)
        contact_x = first - 0.25
        box(top, "gatpoly", contact_x - 0.15, bar_bottom, x + gates[-1][1][0], bar_top)
        box(top, "cont", contact_x - 0.08, bar_bottom + 0.07, contact_x + 0.08, bar_bottom + 0.23)
        gate_x = x - 0.8
        box(top, "metal1", gate_x - 0.145, bar_bottom, contact_x + 0.15, bar_top)
        climb(gate, gate_x, bar_bottom + 0.15)
        x += made.bounding_box()[1][0] + STANDBY_GAP

    # SUBSTRATE ROW
    tap(top, EDGE + 0.4, base + STANDBY_TAP_Y, right - EDGE - 0.4, base + STANDBY_TAP_Y + 0.78)
    for side in (0.3, right - EDGE - 0.9):
        box(top, "metal1", side, base + STANDBY_TAP_Y + 0.09, side + EDGE + 0.6, base + STANDBY_TAP_Y + 0.69)

    # TRACKS
    ring_x = EDGE / 2
    via(top, ring_x, track_y["VSS"], 1, 3)
    points["VSS"].append(ring_x)
    stby_x = 12.0
    points["STBY"].append(stby_x)
    via(top, stby_x, track_y["STBY"], 3, 4)
    wire(top, "metal4", 0.4, [(stby_x, track_y["STBY"]), (stby_x, height - 0.2)])
    for net, x in trunks.items():
        if net in track_y:
            points[net].append(x)
            via(top, x, track_y[net], 3, 4)
        wire(top, "metal4", TRUNK_WIDTH, [(x, base), (x, height - 0.2)])
    shield_y = track_y.pop("shield")
    for side in (ring_x, right - ring_x):
        via(top, side, shield_y, 1, 3)
    wire(top, "metal3", core.TRACK_WIDTH, [(ring_x, shield_y), (right - ring_x, shield_y)])
    for net, ty in track_y.items():
        wire(top, "metal3", core.TRACK_WIDTH, [(min(points[net]), ty), (max(points[net]), ty)])
    label(top, "metal4", "STBY", stby_x, height - 0.6)


# SWITCH DRIVER
# Two NAND halves, mirrored about a horizontal axis, with the input inverter to their right.
# The cell is one slice pitch tall and its axis lies midway between a slice's SWO and SWD
# lines, so a driver placed at the base of a slice meets both lines level, SWO below SWD.
DRIVER_AXIS = (core.SWO_Y + core.SWD_Y) / 2
DRIVER_EXIT = (core.SWD_Y - core.SWO_Y) / 2
DRIVER_HALF = core.SLICE_PITCH / 2

# heights from the axis, on the SWO side
DRIVER_PMOS_Y = -0.81
DRIVER_GATE_Y = -1.13
DRIVER_NMOS_Y = -2.43
DRIVER_RAIL_Y = -3.5
DRIVER_WELL_Y = -1.12

# columns
DRIVER_CLIMBS = (0.55, 1.2)   # SWO up, SWD down
DRIVER_NAND_X = 1.7
DRIVER_STRAP_X = 3.36
DRIVER_INVERTER_X = 3.7
DRIVER_WIDTH = 5.0


def driver_nand():
    """One NAND half below its axis, the other output's gate on the left column and the input on the right.

    Each pair shares one diffusion. The NMOS that the other output drives sits at the output end
    of the stack, so the input's edges share no charge onto the output.
    """
    nand = gdstk.Cell("switch_driver_nand")
    x = DRIVER_NAND_X
    pmos = pcell("pmos", w="0.3u", l="0.13u", ng=1)
    nmos = pcell("nmos", w="1u", l="0.13u", ng=1)
    for dx in (0.0, 0.51):
        place(nand, pmos, x + dx, DRIVER_PMOS_Y)
        place(nand, nmos, x + dx, DRIVER_NMOS_Y)

    # GATE CONTACTS
    for column in (x + 0.405, x + 0.915):
        box(nand, "gatpoly", column - 0.15, DRIVER_GATE_Y - 0.15, column + 0.15, DRIVER_GATE_Y + 0.15)
        box(nand, "cont", column - 0.08, DRIVER_GATE_Y - 0.08, column + 0.08, DRIVER_GATE_Y + 0.08)

    # GATE LINES
    # The cross line runs out to both climbs, so the twins keep equal lines although the other
    # output lands on each at a different point.
    cross_end = DRIVER_CLIMBS[0] - 0.17
    box(nand, "metal1", cross_end, DRIVER_GATE_Y - 0.1, x + 0.535, DRIVER_GATE_Y + 0.1)
    box(nand, "metal1", x + 0.785, DRIVER_GATE_Y - 0.1, DRIVER_INVERTER_X + 0.74, DRIVER_GATE_Y + 0.1)

    # SUPPLIES
    for strip in (x + 0.07, x + 1.09):
        box(nand, "metal1", strip, DRIVER_PMOS_Y + 0.3, strip + 0.16, 0.0)
    box(nand, "metal1", x + 1.09, DRIVER_RAIL_Y, x + 1.25, DRIVER_NMOS_Y)

    # OUTPUT
    # Both drains come up on Metal2 to the exit line, which runs out to the left edge.
    via(nand, x + 0.66, DRIVER_PMOS_Y + 0.15, 1, 2)
    via(nand, x + 0.15, DRIVER_NMOS_Y + 0.5, 1, 2)
    box(nand, "metal2", x - 0.05, DRIVER_NMOS_Y + 0.3, x + 0.35, DRIVER_PMOS_Y - 0.05)
    box(nand, "metal2", x - 0.05, DRIVER_PMOS_Y - 0.05, x + 0.86, -DRIVER_EXIT + 0.2)
    box(nand, "metal2", 0.0, -DRIVER_EXIT - 0.2, x, -DRIVER_EXIT + 0.2)
    return nand


def draw_switch_driver():
    top = gdstk.Cell("switch_driver")
    axis = DRIVER_AXIS
    right = DRIVER_WIDTH

    # NAND TWINS
    # The SWO and SWD gates are one cell placed twice, mirrored about the axis, so both
    # outputs see the same devices, wiring and well edges, and the crossing is the same on
    # the rising and the falling edge.
    nand = driver_nand()
    place(top, nand, 0, axis)
    top.add(gdstk.Reference(nand, (0, core.snap(axis)), x_reflection=True))

    # CROSS WIRES
    # Each output climbs to the other half's cross line on Metal3, over the other exit line.
    # The two climbs cross the axis apart but have the same length, pads and vias.
    swo_x, swd_x = DRIVER_CLIMBS
    for x, start, end in ((swo_x, -DRIVER_EXIT, -DRIVER_GATE_Y), (swd_x, DRIVER_EXIT, DRIVER_GATE_Y)):
        via(top, x, axis + start, 2, 3)
        wire(top, "metal3", 0.3, [(x, axis + start), (x, axis + end)])
        via(top, x, axis + end, 1, 3)

    # INPUT INVERTER
    # It stands right of the twins, so that both halves stay one cell. Its gate sits on the upper
    # half's input line (D) and its drains on the lower half's (DN), which reach it level.
    xi = DRIVER_INVERTER_X
    place(top, pcell("pmos", w="1u", l="0.13u", ng=1), xi, axis - 0.5)
    place(top, pcell("nmos", w="0.5u", l="0.13u", ng=1), xi, axis - 1.93)
    box(top, "gatpoly", xi + 0.34, axis - 1.25, xi + 0.47, axis - 0.68)
    box(top, "gatpoly", xi + 0.34, axis + 0.68, xi + 0.47, axis - DRIVER_GATE_Y)
    box(top, "gatpoly", xi + 0.255, axis - DRIVER_GATE_Y - 0.15, xi + 0.555, axis - DRIVER_GATE_Y + 0.15)
    box(top, "cont", xi + 0.325, axis - DRIVER_GATE_Y - 0.08, xi + 0.485, axis - DRIVER_GATE_Y + 0.08)
    box(top, "metal1", xi + 0.58, axis - 1.93, xi + 0.74, axis + 0.5)
    box(top, "metal1", xi + 0.07, axis + DRIVER_RAIL_Y, xi + 0.23, axis - 1.93)
    box(top, "metal1", xi + 0.74, axis - DRIVER_GATE_Y - 0.1, right, axis - DRIVER_GATE_Y + 0.1)

    # VDDF
    # One well for all six PMOS, tied along the axis. The rail also takes the inverter's source.
    box(top, "nwell", DRIVER_NAND_X - 0.6, axis + DRIVER_WELL_Y, xi + 1.12, axis - DRIVER_WELL_Y)
    tap(top, DRIVER_NAND_X - 0.3, axis - 0.18, xi - 0.25, axis + 0.18, well=True)
    box(top, "metal1", xi - 0.25, axis - 0.18, xi + 0.23, axis + 0.18)

    # VSS
    # Substrate ties along the top and bottom edges and a Metal2 strap from edge to edge, all
    # of which merge with the next driver's in a column.
    for edge in (-DRIVER_HALF, DRIVER_HALF - 0.6):
        tap(top, 0, axis + edge, right, axis + edge + 0.6)
        box(top, "metal1", 0, axis + edge + 0.1, right, axis + edge + 0.5)
    box(top, "metal2", DRIVER_STRAP_X - 0.2, axis - DRIVER_HALF, DRIVER_STRAP_X + 0.2, axis + DRIVER_HALF)
    for y in (DRIVER_RAIL_Y, -DRIVER_RAIL_Y):
        via(top, DRIVER_STRAP_X, axis + y, 1, 2)

    # PORTS
    label(top, "metal2", "SWO", 0.2, axis - DRIVER_EXIT)
    label(top, "metal2", "SWD", 0.2, axis + DRIVER_EXIT)
    label(top, "metal1", "D", right - 0.15, axis - DRIVER_GATE_Y, size=0.2)
    label(top, "metal1", "VDDF", DRIVER_NAND_X - 0.1, axis, size=0.3)
    label(top, "metal1", "VSS", 0.6, axis + DRIVER_RAIL_Y, size=0.4)
    return top



def main():
    write(draw_cascode_bias())
    write(draw_switch_driver())


if __name__ == "__main__":
    main()
