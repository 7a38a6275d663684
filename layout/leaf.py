import gdstk

import core
from core import box, label, pcell, place, tap, via, wire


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
    core.write(draw_switch_driver())


if __name__ == "__main__":
    main()
