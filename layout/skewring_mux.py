#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

from strip import (BAR, BAR_CLEAR, IMPLANT_HALF, RAIL_HALF, STRIP, TRACK, VIA, Device, box, box_pin,
                   draw_device, implants, rail, square)

INPUTS = "NPBR"

# frame: VSS rail at y = 0, nfet band, poly bar in the middle, pfet band, top bar, VDD rail
N_BOTTOM = 0.6
N_TOP = N_BOTTOM + 1.0
BAR_Y = N_TOP + BAR_CLEAR
MIDDLE = BAR_Y + BAR / 2
P_BOTTOM = BAR_Y + BAR + BAR_CLEAR
P_TOP = P_BOTTOM + 1.0
TOP_BAR_Y = P_TOP + BAR_CLEAR
TOP_MIDDLE = TOP_BAR_Y + BAR / 2
HEIGHT = P_TOP + 1.0
BOTTOM_EDGE = -IMPLANT_HALF
TOP_EDGE = HEIGHT + 0.4

# met1 tracks: an input's landing and the stack's link in the nfet band, mx in the pfet band
IN_Y = N_BOTTOM + 0.25
LINK_Y = N_TOP - 0.25
MX_Y = P_BOTTOM + 0.5

# one input's slice, drawn once and placed four times side by side
SLICE = 3.45
SEL_X = 0.35
INVERTER_X = 0.65
PASS_X = 1.70
STACK_X = 2.70

# output buffer
BUFFER = 3.9
B1_X, B2_X = 0.65, 2.25
B1_GATE, B2_GATE = 0.35, 1.95


def pad(cell, layer, x, y, half_x=0.165, half_y=0.085):
    box(cell, layer, x - half_x, y - half_y, x + half_x, y + half_y)


def poly_contact(cell, x, y, npc=True):
    """licon on a poly bar with its li pad; the nitride cut is the middle band's or its own."""
    square(cell, "licon", x, y)
    pad(cell, "li", x, y)
    if npc:
        pad(cell, "npc", x, y, 0.185, 0.185)


def via_pad(cell, x, y, li=True):
    """via on a met1 pad, with the mcon down to li under it."""
    if li:
        square(cell, "mcon", x, y)
    square(cell, "via", x, y, VIA)
    box(cell, "met1", x - STRIP / 2, y - 0.17, x + STRIP / 2, y + 0.17)


def gate_up(cell, device, index, top):
    gx = device.gate_x[index]
    box(cell, "poly", gx, device.y + device.height, gx + device.length, top)


def gate_down(cell, device, index, bottom):
    gx = device.gate_x[index]
    box(cell, "poly", gx, bottom, gx + device.length, device.y)


def draw(cell, nfets, pfets):
    for devices in (nfets, pfets):
        low, high = min(d.y for d in devices), max(d.y + d.height for d in devices)
        for device in devices:
            draw_device(cell, device, (0, HEIGHT), low, high)


def slice_cell():
    """Select inverter, transmission gate and this input's device of the idle pull-down stack.
    The stack's link enters from the left edge and leaves at the right edge, so abutted slices
    chain it; every slice has the same wires."""
    cell = gdstk.Cell("skewring_mux_slice")
    select_n = Device("n", 0.42, 0.15, ["VSS", "selb"], ["SEL"], 1).place(INVERTER_X, N_TOP - 0.42)
    select_p = Device("p", 0.42, 0.15, ["VDD", "selb"], ["SEL"], 1).place(INVERTER_X, P_BOTTOM)
    pass_n = Device("n", 1.0, 0.15, ["IN", "mx"], ["SEL"], 1).place(PASS_X, N_BOTTOM)
    # pfet gate centred over the nfet gate: each column is 0.025 um off its twin
    pass_p = Device("p", 1.0, 0.20, ["IN", "mx"], ["selb"], 1).place(PASS_X - 0.025, P_BOTTOM)
    stack = Device("n", 0.42, 0.15, ["previous", "next"], ["selb"], 1).place(STACK_X, N_TOP - 0.42)
    draw(cell, [select_n, pass_n, stack], [select_p, pass_p])

    # SEL: the middle bar joins the inverter's gates and the nfet gate
    box(cell, "poly", SEL_X - 0.165, BAR_Y, pass_n.gate_x[0] + 0.15, BAR_Y + BAR)
    gate_up(cell, select_n, 0, BAR_Y + 0.01)
    gate_down(cell, select_p, 0, BAR_Y + BAR - 0.01)
    gate_up(cell, pass_n, 0, BAR_Y + 0.01)
    poly_contact(cell, SEL_X, MIDDLE, npc=False)
    via_pad(cell, SEL_X, MIDDLE)

    # selb: the inverter's output column up to the top bar of the pfet gate, and along the middle
    # to the stack device's gate
    selb_x = select_n.columns[1]
    box(cell, "li", selb_x - 0.085, N_BOTTOM - 0.05, selb_x + 0.085, TOP_MIDDLE)
    box(cell, "poly", selb_x - 0.165, TOP_BAR_Y, pass_p.gate_x[0] + 0.20, TOP_BAR_Y + BAR)
    gate_up(cell, pass_p, 0, TOP_BAR_Y + 0.01)
    poly_contact(cell, selb_x, TOP_MIDDLE)
    stack_gate = stack.gate_x[0] + 0.075
    gate_up(cell, stack, 0, BAR_Y + 0.01)
    pad(cell, "poly", stack_gate, MIDDLE, 0.165, BAR / 2)
    poly_contact(cell, stack_gate, MIDDLE, npc=False)
    for x in (selb_x, stack_gate):
        square(cell, "mcon", x, MIDDLE)
    box(cell, "met1", selb_x - 0.145, MIDDLE - 0.13, stack_gate + 0.145, MIDDLE + 0.13)
    box(cell, "npc", 0, MIDDLE - 0.185, SLICE, MIDDLE + 0.185)

    # IN and mx: li columns from the nfet to the pfet across the middle
    for k in range(2):
        left = min(pass_n.columns[k], pass_p.columns[k]) - 0.085
        right = max(pass_n.columns[k], pass_p.columns[k]) + 0.085
        box(cell, "li", left, N_TOP, right, P_BOTTOM)
    in_x = pass_n.columns[0]
    via_pad(cell, in_x, IN_Y)
    box(cell, "met2", in_x - STRIP / 2, BOTTOM_EDGE, in_x + STRIP / 2, IN_Y + 0.16)
    square(cell, "mcon", pass_p.columns[1], MX_Y)

    # the stack's link: from the left edge to the device's first region, from its second to the right
    for x in stack.columns:
        square(cell, "mcon", x, LINK_Y)
    box(cell, "met1", 0, LINK_Y - 0.145, stack.columns[0] + 0.115, LINK_Y + 0.145)
    box(cell, "met1", stack.columns[1] - 0.115, LINK_Y - 0.145, SLICE, LINK_Y + 0.145)
    return cell, {"IN": in_x, "SEL": SEL_X}


def buffer_cell():
    """Two inverters: mx to mxb, mxb to OUT; the wide pfets in two fingers."""
    cell = gdstk.Cell("skewring_mux_buffer")
    b1_n = Device("n", 0.75, 0.15, ["VSS", "mxb"], ["mx"], 1).place(B1_X, N_TOP - 0.75)
    b1_p = Device("p", 0.75, 0.15, ["VDD", "mxb", "VDD"], ["mx", "mx"], 1).place(B1_X, P_BOTTOM)
    # the nfet's output column over the pfet's
    b2_n = Device("n", 1.0, 0.15, ["VSS", "OUT"], ["mxb"], 1).place(B2_X + 0.05, N_BOTTOM)
    b2_p = Device("p", 1.0, 0.20, ["VDD", "OUT", "VDD"], ["mxb", "mxb"], 1).place(B2_X, P_BOTTOM)
    draw(cell, [b1_n, b2_n], [b1_p, b2_p])

    for gate_x, n, p in ((B1_GATE, b1_n, b1_p), (B2_GATE, b2_n, b2_p)):
        box(cell, "poly", gate_x - 0.165, BAR_Y, p.gate_x[1] + p.length, BAR_Y + BAR)
        gate_up(cell, n, 0, BAR_Y + 0.01)
        for index in range(2):
            gate_down(cell, p, index, BAR_Y + BAR - 0.01)
        poly_contact(cell, gate_x, MIDDLE, npc=False)
        box(cell, "li", n.columns[1] - 0.085, N_TOP, n.columns[1] + 0.085, P_BOTTOM)
    box(cell, "npc", 0, MIDDLE - 0.185, BUFFER, MIDDLE + 0.185)

    # mx from its track down to the first gate; mxb along the middle to the second gate
    square(cell, "mcon", B1_GATE, MIDDLE)
    box(cell, "met1", B1_GATE - STRIP / 2, MIDDLE - 0.145, B1_GATE + STRIP / 2, MX_Y + 0.145)
    box(cell, "li", b1_n.columns[1] - 0.085, MIDDLE - 0.085, B2_GATE, MIDDLE + 0.085)

    # OUT along the middle to a met2 pin at the right edge
    out_x = b2_n.columns[1]
    square(cell, "mcon", out_x, MIDDLE)
    edge_via = BUFFER - 0.2
    via_pad(cell, edge_via, MIDDLE, li=False)
    pad(cell, "met2", edge_via, MIDDLE, STRIP / 2, 0.17)
    box(cell, "met1", out_x - 0.145, MIDDLE - 0.13, edge_via, MIDDLE + 0.13)
    box(cell, "met2", edge_via - 0.13, MIDDLE - TRACK / 2, BUFFER + 0.2, MIDDLE + TRACK / 2)
    return cell


def main(target):
    library = gdstk.Library("skewring", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("skewring_mux")
    piece, pins = slice_cell()
    buffer = buffer_cell()
    library.add(piece, buffer, top)

    # chain start left of slice N (mx), chain end right of slice R (VSS), then the buffer
    start = 0.8
    buffer_x = start + 4 * SLICE + 0.6
    right = buffer_x + BUFFER
    for k, name in enumerate(INPUTS):
        x = start + k * SLICE
        top.add(gdstk.Reference(piece, (x, 0)))
        in_x, sel_x = x + pins["IN"], x + pins["SEL"]
        box_pin(top, "met2", f"IN_{name}", in_x - STRIP / 2, BOTTOM_EDGE, in_x + STRIP / 2, BOTTOM_EDGE + 0.4)
        box(top, "met2", sel_x - STRIP / 2, MIDDLE - 0.16, sel_x + STRIP / 2, TOP_EDGE)
        box_pin(top, "met2", f"SEL_{name}", sel_x - STRIP / 2, TOP_EDGE - 0.4, sel_x + STRIP / 2, TOP_EDGE)
    top.add(gdstk.Reference(buffer, (buffer_x, 0)))

    # mx: one met1 track over every slice to the buffer, down to the stack's first link at the left
    box(top, "met1", start - 0.53, MX_Y - 0.145, buffer_x + B1_GATE + STRIP / 2, MX_Y + 0.145)
    box(top, "met1", start - 0.53, LINK_Y - 0.145, start, LINK_Y + 0.145)
    box(top, "met1", start - 0.53, LINK_Y - 0.145, start - 0.27, MX_Y + 0.145)
    # the stack's last link to the VSS rail
    end = start + 4 * SLICE
    box(top, "met1", end - 0.01, 0, end + 0.26, LINK_Y + 0.145)

    # rails with their taps over the full width, implants and the well past both ends
    for y in (0, HEIGHT):
        rail(top, y, 0, right)
    implants(top, 0, right, (-IMPLANT_HALF, IMPLANT_HALF, BAR_Y + BAR + 0.1, P_TOP + 0.2, HEIGHT + IMPLANT_HALF))
    box(top, "nwell", -0.2, P_BOTTOM - 0.18, right + 0.2, TOP_EDGE)

    box_pin(top, "met2", "OUT", buffer_x + BUFFER - 0.2, MIDDLE - TRACK / 2, right + 0.2, MIDDLE + TRACK / 2)
    box_pin(top, "met1", "VSS", 0, -RAIL_HALF, 1.0, RAIL_HALF)
    box_pin(top, "met1", "VDD", 0, HEIGHT - RAIL_HALF, 1.0, HEIGHT + RAIL_HALF)

    Path(target).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/skewring_mux.gds")
