#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

from strip import (END, IMPLANT_HALF, RAIL_HALF, STRIP, TRACK, VIA, Device, box, box_pin, draw_device, implants, rail,
                   square)

# one row: VSS rail at y = 0, nfet tops at N_TOP, a wiring channel, pfet bottoms at P_BOT, VDD rail
# at HEIGHT; the channel holds the gate contacts, and met2 tracks carry HOLD, the clock into each
# stage and each stage's output
N_TOP = 1.6
P_BOT = 3.45
HEIGHT = 5.95
HOLD_Y = 2.0
CLOCK_Y = 2.5
OUTPUT_Y = 3.0
IMPLANT_SPLIT = 2.5
NPC_LOW, NPC_HIGH = 1.815, 3.185

CLOCK_GATE_WIDTH = 3.1
TSPC_WIDTH = 4.95
BUFFER_WIDTH = 2.25


def nfet(width, length, regions, gates, first_column):
    return Device("n", width, length, regions, gates, 1).place(first_column - END, N_TOP - width)


def pfet(width, length, regions, gates, first_column):
    return Device("p", width, length, regions, gates, 1).place(first_column - END, P_BOT)


def devices(cell, *placed):
    for device in placed:
        draw_device(cell, device, (0, HEIGHT), device.y, device.y + device.height)


def gate_contact(cell, x, y):
    """Poly pad, licon and li pad of a gate contact centred at (x, y)."""
    box(cell, "poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    square(cell, "licon", x, y)
    box(cell, "li", x - 0.085, y - 0.18, x + 0.085, y + 0.18)


def to_metal(cell, x, y, via=False):
    """An mcon from li with its met1 pad, and a via up to met2 where asked."""
    square(cell, "mcon", x, y)
    box(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    if via:
        square(cell, "via", x, y, VIA)


def column(cell, x, y0, y1, width=0.15):
    box(cell, "poly", x, y0, x + width, y1)


def vertical(cell, layer, x, y0, y1, width):
    box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def horizontal(cell, layer, x0, x1, y, width):
    box(cell, layer, x0, y - width / 2, x1, y + width / 2)


def clock_gate():
    """ckb = not CLK, ck1 = nor(ckb, HOLD)."""
    cell = gdstk.Cell("skewring_prescaler_clock")
    devices(cell,
            nfet(0.5, 0.15, ["VSS", "ckb"], ["CLK"], 0.5),
            pfet(1.0, 0.15, ["VDD", "ckb"], ["CLK"], 0.5),
            nfet(0.6, 0.15, ["VSS", "ck1", "VSS"], ["ckb", "HOLD"], 1.49),
            pfet(2.0, 0.15, ["VDD", "cg_s", "ck1"], ["ckb", "HOLD"], 1.49))
    for x in (0.64, 1.63, 2.06):
        column(cell, x, N_TOP, P_BOT)

    # CLK from the left edge on met2, into a contact left of its gate
    gate_contact(cell, 0.52, CLOCK_Y)
    to_metal(cell, 0.52, CLOCK_Y, via=True)
    horizontal(cell, "met2", 0, 0.68, CLOCK_Y, TRACK)

    # ckb: one li strip from drain to drain, then to the nor's gate
    vertical(cell, "li", 0.93, N_TOP, P_BOT, 0.17)
    gate_contact(cell, 1.705, OUTPUT_Y)
    horizontal(cell, "li", 0.845, 1.79, OUTPUT_Y, 0.17)

    # HOLD: its contact joins the met2 track beyond the output wire
    gate_contact(cell, 2.135, HOLD_Y)
    horizontal(cell, "li", 2.05, 2.885, HOLD_Y, 0.17)
    to_metal(cell, 2.8, HOLD_Y, via=True)

    # ck1: nfet drain over a met1 bar and up to the pfet drain, out to the right on met2
    square(cell, "mcon", 1.92, 1.3)
    horizontal(cell, "met1", 1.775, 2.48, 1.3, 0.23)
    vertical(cell, "met1", 2.35, 1.185, 3.895, STRIP)
    square(cell, "mcon", 2.35, 3.75)
    square(cell, "via", 2.35, CLOCK_Y, VIA)
    horizontal(cell, "met2", 2.19, CLOCK_GATE_WIDTH, CLOCK_Y, TRACK)
    return cell


def tspc():
    """One divide-by-2: clock CK on met2 from the left, output O on met2 to the right."""
    cell = gdstk.Cell("skewring_prescaler_tspc")
    devices(cell,
            nfet(0.42, 0.15, ["VSS", "O"], ["HOLD"], 0.5),
            nfet(1.0, 0.15, ["O", "s3", "VSS", "s2", "y"], ["CK", "y", "CK", "x"], 1.49),
            nfet(0.6, 0.15, ["x", "VSS"], ["O"], 3.77),
            pfet(1.5, 0.20, ["O", "VDD"], ["y"], 1.92),
            pfet(1.0, 0.15, ["y", "VDD", "s1", "x"], ["CK", "O", "CK"], 3.34))

    # HOLD gate to the met2 track
    column(cell, 0.64, N_TOP, HOLD_Y)
    gate_contact(cell, 0.715, HOLD_Y)
    to_metal(cell, 0.715, HOLD_Y, via=True)

    # CK: the two nfet gates joined in li above the nfets, the two pfet gates by a poly bar above
    # the pfets, one met1 strip between them with the clock's via
    for x in (1.63, 2.49):
        column(cell, x, N_TOP, HOLD_Y)
        gate_contact(cell, x + 0.075, HOLD_Y)
    horizontal(cell, "li", 1.62, 2.65, HOLD_Y, 0.17)
    square(cell, "mcon", 2.4, HOLD_Y)
    bar_low = P_BOT + 1.0 + 0.34
    for x in (3.48, 4.34):
        column(cell, x, P_BOT + 1.0, bar_low + 0.27)
    box(cell, "poly", 2.865, bar_low, 4.49, bar_low + 0.27)
    bar_y = bar_low + 0.135
    gate_contact(cell, 3.0, bar_y)
    box(cell, "npc", 2.815, bar_y - 0.185, 3.185, bar_y + 0.185)
    square(cell, "mcon", 3.0, bar_y)
    vertical(cell, "met1", 2.4, HOLD_Y - 0.145, bar_y + 0.115, STRIP)
    horizontal(cell, "met1", 2.27, 3.145, bar_y, 0.23)
    square(cell, "via", 2.4, CLOCK_Y, VIA)
    horizontal(cell, "met2", 0, 2.56, CLOCK_Y, TRACK)

    # y: the n5/p4 gate column, contacted once, and both drains in li
    y_row = 2.99
    column(cell, 2.06, N_TOP, y_row)
    column(cell, 2.06, y_row, P_BOT, width=0.20)
    gate_contact(cell, 2.135, y_row)
    horizontal(cell, "li", 2.05, 3.425, y_row, 0.17)
    vertical(cell, "li", 3.21, N_TOP, y_row + 0.085, 0.17)
    vertical(cell, "li", 3.34, y_row - 0.085, P_BOT, 0.17)

    # x: the n2 gate, its contact left of the column, and both drains on met1
    x_row = 2.54
    column(cell, 2.92, N_TOP, x_row + 0.165)
    gate_contact(cell, 2.83, x_row)
    horizontal(cell, "met1", 2.685, 4.775, x_row, 0.23)
    vertical(cell, "li", 3.77, N_TOP, x_row + 0.105, 0.17)
    vertical(cell, "li", 4.63, x_row - 0.085, P_BOT, 0.17)
    for x in (2.83, 3.77, 4.63):
        square(cell, "mcon", x, x_row)

    # O: the nfet drains over a met1 bar, up to the p4 drain; the n1/p1 gate column; out on met2
    for x in (0.93, 1.49):
        square(cell, "mcon", x, 1.39)
    horizontal(cell, "met1", 0.785, 2.05, 1.39, 0.23)
    vertical(cell, "met1", 1.92, 1.275, 3.895, STRIP)
    square(cell, "mcon", 1.92, 3.75)
    square(cell, "via", 1.92, OUTPUT_Y, VIA)
    column(cell, 3.91, N_TOP, P_BOT)
    gate_contact(cell, 3.985, OUTPUT_Y)
    to_metal(cell, 3.985, OUTPUT_Y, via=True)
    horizontal(cell, "met2", 1.76, TSPC_WIDTH, OUTPUT_Y, TRACK)
    return cell


def buffer():
    """Two inverters: input on met2 from the left, output on met2 to the right."""
    cell = gdstk.Cell("skewring_prescaler_buffer")
    devices(cell,
            nfet(0.42, 0.15, ["VSS", "a"], ["in"], 0.5),
            pfet(0.84, 0.15, ["VDD", "a"], ["in"], 0.5),
            nfet(0.6, 0.15, ["VSS", "out"], ["a"], 1.49),
            pfet(1.0, 0.20, ["VDD", "out"], ["a"], 1.49))
    for x in (0.64, 1.63):
        column(cell, x, N_TOP, P_BOT)

    gate_contact(cell, 0.52, OUTPUT_Y)
    to_metal(cell, 0.52, OUTPUT_Y, via=True)
    horizontal(cell, "met2", 0, 0.68, OUTPUT_Y, TRACK)

    vertical(cell, "li", 0.93, N_TOP, P_BOT, 0.17)
    gate_contact(cell, 1.51, CLOCK_Y)
    horizontal(cell, "li", 0.845, 1.595, CLOCK_Y, 0.17)

    box(cell, "li", 1.835, N_TOP - 0.05, 2.055, P_BOT + 0.05)
    to_metal(cell, 1.945, CLOCK_Y, via=True)
    horizontal(cell, "met2", 1.785, BUFFER_WIDTH, CLOCK_Y, TRACK)
    return cell


def main(target):
    library = gdstk.Library("skewring", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("skewring_prescaler")
    cells = {"clock": clock_gate(), "tspc": tspc(), "buffer": buffer()}
    for cell in cells.values():
        library.add(cell)

    # clock gate, first divide-by-2, buffer to the second, second divide-by-2, output buffer
    x = 0
    for name, width in (("clock", CLOCK_GATE_WIDTH), ("tspc", TSPC_WIDTH), ("buffer", BUFFER_WIDTH),
                        ("tspc", TSPC_WIDTH), ("buffer", BUFFER_WIDTH)):
        top.add(gdstk.Reference(cells[name], (x, 0)))
        x += width
    width = x

    # rails and the channel's npc band over the whole row, implants and well past both ends
    rail(top, 0, 0, width)
    rail(top, HEIGHT, 0, width)
    implants(top, 0, width, (-IMPLANT_HALF, IMPLANT_HALF, IMPLANT_SPLIT, HEIGHT - IMPLANT_HALF, HEIGHT + IMPLANT_HALF))
    box(top, "nwell", -0.2, P_BOT - 0.18, width + 0.2, HEIGHT + 0.4)
    box(top, "npc", 0, NPC_LOW, width, NPC_HIGH)

    # HOLD along the row from the left edge to the last stage that takes it
    last_hold = CLOCK_GATE_WIDTH + TSPC_WIDTH + BUFFER_WIDTH + 0.715
    horizontal(top, "met2", 0, last_hold + 0.16, HOLD_Y, TRACK)

    box_pin(top, "met2", "CLK", 0, CLOCK_Y - TRACK / 2, 0.5, CLOCK_Y + TRACK / 2)
    box_pin(top, "met2", "HOLD", 0, HOLD_Y - TRACK / 2, 0.5, HOLD_Y + TRACK / 2)
    box_pin(top, "met2", "OUT", width - 0.4, CLOCK_Y - TRACK / 2, width, CLOCK_Y + TRACK / 2)
    box_pin(top, "met1", "VSS", 0, -RAIL_HALF, 1.0, RAIL_HALF)
    box_pin(top, "met1", "VDD", 0, HEIGHT - RAIL_HALF, 1.0, HEIGHT + RAIL_HALF)

    library.add(top)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/skewring_prescaler.gds")
