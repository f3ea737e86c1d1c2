#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

from strip import RAIL_HALF, TRACK, VIA, box, box_pin, snap, square

LEAVES = ("core", "bring", "mux", "prescaler")

# rail ring: VSS outside, VDD inside, horizontal bars on met3 and vertical bars on met4
BAR = 1.2
BAR_GAP = 0.8
VDD_IN = BAR + BAR_GAP
RING = VDD_IN + BAR

# wires: met3 horizontal, met2 vertical and at the pins, 0.8 um apart
WIRE = 0.4
PITCH = 0.8
VIA2 = 0.2

# left channel: the tap wires' tracks, then the vias of the enables, then the leaves
X_P = RING + 1.2
X_N = X_P + PITCH
X_B = X_N + PITCH
X_ENABLE = X_B + PITCH
LEAF_LEFT = X_ENABLE + 0.8

# leaf origins (each leaf's VSS rail starts at its x 0) in the row under the core
BRING_X = LEAF_LEFT + 0.2
MUX_X = BRING_X + 24.15 + 2.2
PRESCALER_X = MUX_X + 19.3 + 2.7
CORE_X = LEAF_LEFT + 9.04


def leaf(library, name):
    """Every cell of a drawn leaf's GDS into the macro's library; the leaf's top cell."""
    source = gdstk.read_gds(f"build/gds/skewring_{name}.gds")
    names = {cell.name for cell in library.cells}
    for cell in source.cells:
        if cell.name in names:
            raise SystemExit(f"error: cell {cell.name} of skewring_{name} is already in the macro")
        library.add(cell)
    return next(cell for cell in source.cells if cell.name == f"skewring_{name}")


def via2(cell, x, y):
    """met2 to met3 at one point, with pads on both."""
    square(cell, "via2", x, y, VIA2)
    box(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    square(cell, "met3", x, y, 0.5)


def vertical(cell, x, y0, y1, width=TRACK):
    box(cell, "met2", x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def horizontal(cell, layer, y, x0, x1, width=WIRE):
    box(cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def rail_stack(cell, x0, x1, y):
    """A met1 rail up to a met4 bar: via, met2, via2, met3 and via3 over x0 to x1 at y."""
    for layer in ("met2", "met3"):
        box(cell, layer, x0, y - RAIL_HALF, x1, y + RAIL_HALF)
    for k in range(int((x1 - x0 - 0.3) / 0.32) + 1):
        square(cell, "via", x0 + 0.15 + VIA / 2 + k * 0.32, y, VIA)
    for k in range(int((x1 - x0 - 0.4) / 0.4) + 1):
        square(cell, "via2", x0 + 0.2 + VIA2 / 2 + k * 0.4, y, VIA2)
        square(cell, "via3", x0 + 0.2 + VIA2 / 2 + k * 0.4, y, VIA2)


def via3_array(cell, x0, y0, x1, y1):
    """via3 on a 0.4 um grid, centred in a bar's corner with 0.15 um of metal round it."""
    columns, rows = (int((size - 0.5) / 0.4) + 1 for size in (x1 - x0, y1 - y0))
    first_x, first_y = x0 + (x1 - x0 - (columns - 1) * 0.4) / 2, y0 + (y1 - y0 - (rows - 1) * 0.4) / 2
    for i in range(columns):
        for j in range(rows):
            square(cell, "via3", first_x + i * 0.4, first_y + j * 0.4, VIA2)


def pin(cell, net, y):
    """A signal pin on met3 at the left edge."""
    box_pin(cell, "met3", net, 0, y - WIRE / 2, 0.6, y + WIRE / 2)


def main(target):
    library = gdstk.Library("skewring")
    cells = {name: leaf(library, name) for name in LEAVES}
    top = library.new_cell("skewring")

    # the bottom channel: the P tap's bus right under the row, the N tap's bus deep enough that
    # both tap wires are as long (core pins 10.26 um apart, mux inputs 3.45 um apart); DIV apart
    # from HOLD, which it would otherwise couple into over the whole width
    core_out_n, core_out_p = 7.465, 17.725
    in_x = {name: MUX_X + x for name, x in zip("NPBR", (2.645, 6.095, 9.545, 12.995))}
    bus_n = RING + 1.2
    gap = (X_N - X_P) + ((core_out_p - core_out_n) + (in_x["P"] - in_x["N"])) / 2
    bus_p = snap(bus_n + gap)
    bus_b, bus_hold, bus_div = bus_p - PITCH, bus_p - 2 * PITCH, bus_n + 2 * PITCH
    row = bus_p + 1.2
    select_y = {"B": row + 10.4, "P": row + 11.2, "N": row + 12.0}
    core_y = row + 13.2
    width = snap(CORE_X + 98.6 + 1.5 + RING)
    height = snap(core_y + 25.65 + 1.0 + RING)

    for name, x, y in (("core", CORE_X, core_y), ("bring", BRING_X, row), ("mux", MUX_X, row),
                       ("prescaler", PRESCALER_X, row)):
        top.add(gdstk.Reference(cells[name], (snap(x), snap(y))))

    # taps to the mux: N and P from the core's left pins down the left channel, B from the ring below
    for name, start_y, track, bus in (("N", core_y + core_out_n, X_N, bus_n),
                                      ("P", core_y + core_out_p, X_P, bus_p),
                                      ("B", row + 7.67, X_B, bus_b)):
        horizontal(top, "met2", start_y, track - TRACK / 2, LEAF_LEFT + 0.6, TRACK)
        vertical(top, track, start_y + TRACK / 2, bus)
        via2(top, track, bus)
        horizontal(top, "met3", bus, track, in_x[name])
        via2(top, in_x[name], bus)
        vertical(top, in_x[name], bus, row)
    # the fourth input waits for the reference ring: tied to the mux's VSS rail under its pin
    square(top, "via", in_x["R"], row - 0.1, VIA)

    # enables from the left edge, their vias clear of the tap wire beside each
    for net, y, shift in (("EN_N", core_y + 7.065, -0.05), ("EN_P", core_y + 18.125, 0.05),
                          ("EN_B", row + 2.01, 0)):
        horizontal(top, "met2", y, X_ENABLE, LEAF_LEFT + 0.6, TRACK)
        via2(top, X_ENABLE, y + shift)
        horizontal(top, "met3", y + shift, 0, X_ENABLE)
        pin(top, net, y + shift)

    # selects over the row from the left edge down to the mux's top; the fourth to the VSS ring
    select_x = {name: MUX_X + x for name, x in zip("NPBR", (1.15, 4.60, 8.05, 11.50))}
    for name, y in select_y.items():
        horizontal(top, "met3", y, 0, select_x[name])
        via2(top, select_x[name], y)
        vertical(top, select_x[name], y, row + 4.75)
        pin(top, f"SEL_{name}", y)
    y = select_y["B"]
    via2(top, select_x["R"], y)
    vertical(top, select_x["R"], y, row + 4.75)
    horizontal(top, "met3", y, select_x["R"], width - BAR / 2 + 0.25)
    square(top, "via3", width - BAR / 2, y, VIA2)

    # mux output to the prescaler's clock, stepping over HOLD, which comes up the gap from its bus
    mux_out = MUX_X + 19.1
    clock_step, hold_x = mux_out + 0.95, mux_out + 1.85
    horizontal(top, "met2", row + 2.075, mux_out, clock_step + TRACK / 2, TRACK)
    vertical(top, clock_step, row + 2.075, row + 2.5)
    horizontal(top, "met2", row + 2.5, clock_step - TRACK / 2, PRESCALER_X + 0.4, TRACK)
    horizontal(top, "met3", bus_hold, 0, hold_x)
    via2(top, hold_x, bus_hold)
    vertical(top, hold_x, bus_hold, row + 2.0 + TRACK / 2)
    horizontal(top, "met2", row + 2.0, hold_x - TRACK / 2, PRESCALER_X + 0.4, TRACK)
    pin(top, "HOLD", bus_hold)

    # DIV from the prescaler's right edge down to its bus and out at the left edge
    div_x = PRESCALER_X + 17.5 + 0.95
    horizontal(top, "met2", row + 2.5, PRESCALER_X + 17.1, div_x + TRACK / 2, TRACK)
    vertical(top, div_x, row + 2.5, bus_div)
    via2(top, div_x, bus_div)
    horizontal(top, "met3", bus_div, 0, div_x)
    pin(top, "DIV", bus_div)

    # rail ring with its corners joined by via3
    for x0, net in ((0, "VSS"), (VDD_IN, "VDD")):
        x1 = x0 + BAR
        for y in (x0, height - x1):
            box(top, "met3", x0, y, width - x0, y + BAR)
        for x in (x0, width - x1):
            box(top, "met4", x, x0, x + BAR, height - x0)
            for y in (x0, height - x1):
                via3_array(top, x, y, x + BAR, y + BAR)
        box_pin(top, "met4", net, x0, height / 2 - 2, x1, height / 2 + 2)

    # straps: each leaf rail out to its bar on the sides it can reach
    def strap(y, x0, x1, net, left=True, right=True):
        bar = 0 if net == "VSS" else VDD_IN
        box(top, "met1", bar + 0.1 if left else x0, y - RAIL_HALF, width - bar - 0.1 if right else x1,
            y + RAIL_HALF)
        if left:
            rail_stack(top, bar + 0.1, bar + BAR - 0.1, y)
        if right:
            rail_stack(top, width - bar - BAR + 0.1, width - bar - 0.1, y)

    for y, net in ((0, "VSS"), (11.69, "VDD"), (25.32, "VSS")):
        strap(core_y + y, CORE_X - 8.84, CORE_X + 98.6, net)
    strap(row, BRING_X, PRESCALER_X + 17.5, "VSS")
    strap(row + 9.12, BRING_X, BRING_X + 23.95, "VSS", right=False)
    strap(row + 4.56, BRING_X, MUX_X, "VDD", right=False)
    strap(row + 5.95, PRESCALER_X, PRESCALER_X + 17.5, "VDD", left=False)
    # the mux's VDD stepped up to the prescaler's in the gap between them
    step = mux_out + 0.45
    box(top, "met1", mux_out - 0.1, row + 4.55 - RAIL_HALF, step + RAIL_HALF, row + 4.55 + RAIL_HALF)
    box(top, "met1", step - RAIL_HALF, row + 4.55 - RAIL_HALF, step + RAIL_HALF, row + 5.95 + RAIL_HALF)
    box(top, "met1", step - RAIL_HALF, row + 5.95 - RAIL_HALF, PRESCALER_X + 0.1, row + 5.95 + RAIL_HALF)

    Path(target).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/skewring.gds")
