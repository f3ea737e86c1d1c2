#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import gdstk

from strip import RAIL_HALF, VIA, Device, box, box_pin, draw_device, implants, rail, square

# sizes: device -> (width um, length um), as in the balanced ring's schematic
SIZES = {
    "inverter_pullup": (1.2, 0.18),
    "inverter_pulldown": (0.6, 0.15),
    "nand_pullup": (1.2, 0.18),
    "nand_pulldown": (1.2, 0.15),
    "tap_pullup": (1.0, 0.15),
    "tap_pulldown": (0.5, 0.15),
}

# cell frame: VSS rail at y = 0, nfet up to N_TOP, the input contacts in the gap at MIDDLE, pfet
# from P_BOTTOM, VDD rail at HEIGHT. The li in the gap keeps 0.17 from the straps, which end 0.05
# past their diffusion, and a poly contact keeps 0.235 from p-diffusion (licon.9); the NAND's ring
# input is contacted above its pfet, clear of its EN gate, with its via pad below the VDD rail.
N_BOTTOM = 0.5
N_TOP = N_BOTTOM + max(SIZES[name][0] for name in SIZES if name.endswith("pulldown"))
MIDDLE = N_TOP + 0.31
P_BOTTOM = MIDDLE + 0.33
P_TOP = P_BOTTOM + max(SIZES[name][0] for name in SIZES if name.endswith("pullup"))
NAND_IN_Y = P_TOP + 0.475
HEIGHT = P_TOP + 1.02

# cell widths: neighbouring diffusions 0.27 apart
DEVICE_X = 0.15
INVERTER_WIDTH = 1.05
NAND_WIDTH = 1.5

# a contact pad: licon or mcon with its li, and a met1 square that also holds a via
LI_HALF = 0.085
LI_END = 0.165
PAD_HALF = 0.16


def input_pad(cell, gate_left, y):
    """A poly contact left of a gate column at height y, with its li and npc, far enough left that
    its li keeps 0.17 from the output column right of the gate."""
    x = gate_left - 0.13
    box(cell, "poly", x - 0.135, y - 0.165, gate_left + 0.01, y + 0.165)
    square(cell, "licon", x, y)
    box(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, "li", x - LI_END, y - LI_HALF, x + LI_END, y + LI_HALF)
    return x


def gate_join(cell, nfet, pfet, index):
    """Poly across the gap joining the nfet's and pfet's gate `index`."""
    left = min(nfet.gate_x[index], pfet.gate_x[index])
    right = max(nfet.gate_x[index] + nfet.length, pfet.gate_x[index] + pfet.length)
    box(cell, "poly", left, N_TOP + 0.08, right, P_BOTTOM - 0.08)
    return left


def devices(shapes, pulldown, pullup, x):
    """The nfet against the gap from below and the pfet from above; shapes are each one's
    (regions, gates, strips)."""
    nfet = Device("n", *SIZES[pulldown], *shapes[0]).place(x, N_TOP - SIZES[pulldown][0])
    pfet = Device("p", *SIZES[pullup], *shapes[1]).place(x, P_BOTTOM)
    return nfet, pfet


def draw(cell, nfet, pfet):
    for device in (nfet, pfet):
        draw_device(cell, device, (0, HEIGHT), device.y, device.y + device.height)


def inverter_cell(name, pulldown, pullup, width, x=DEVICE_X):
    """An inverter: its input pad in the gap left of the gate, its drains joined across the gap.
    Returns the cell and its pins: the x of its input pad and of its output columns."""
    cell = gdstk.Cell(name)
    nfet, pfet = devices(((["VSS", "OUT"], ["IN"], 1), (["VDD", "OUT"], ["IN"], 1)), pulldown, pullup, x)
    draw(cell, nfet, pfet)
    gate = gate_join(cell, nfet, pfet, 0)
    pad = input_pad(cell, gate, MIDDLE)
    left, right = min(nfet.columns[1], pfet.columns[1]), max(nfet.columns[1], pfet.columns[1])
    box(cell, "li", left - LI_HALF, N_TOP, right + LI_HALF, P_BOTTOM)
    return cell, {"IN": pad, "OUT": (left + right) / 2, "OUT_P": pfet.columns[1], "OUT_N": nfet.columns[1],
                  "width": width}


def nand_cell(name):
    """The enable NAND: nfet VSS | EN | X | IN | OUT in series, pfet VDD | EN | OUT | IN | VDD.
    EN is contacted in the gap like an inverter's input; IN above the pfet, where the ring's last
    stage comes down; the pfet's output column joins the nfet's across the gap under the IN gate."""
    cell = gdstk.Cell(name)
    nfet, pfet = devices(((["VSS", "X", "OUT"], ["EN", "IN"], 1), (["VDD", "OUT", "VDD"], ["EN", "IN"], 1)),
                         "nand_pulldown", "nand_pullup", DEVICE_X)
    draw(cell, nfet, pfet)
    enable = input_pad(cell, gate_join(cell, nfet, pfet, 0), MIDDLE)
    gate_join(cell, nfet, pfet, 1)

    # IN: the pfet gate carried up to a contact over the output column
    column = pfet.columns[1]
    gate_right = pfet.gate_x[1] + pfet.length
    box(cell, "poly", pfet.gate_x[1], P_TOP, gate_right, NAND_IN_Y + 0.135)
    box(cell, "poly", column - 0.165, NAND_IN_Y - 0.135, gate_right, NAND_IN_Y + 0.135)
    square(cell, "licon", column, NAND_IN_Y)
    box(cell, "npc", column - 0.185, NAND_IN_Y - 0.185, column + 0.185, NAND_IN_Y + 0.185)
    box(cell, "li", column - LI_HALF, NAND_IN_Y - LI_END, column + LI_HALF, NAND_IN_Y + LI_END)
    square(cell, "mcon", column, NAND_IN_Y)

    # OUT: down from the pfet's middle column, across the IN gate, up from the nfet's last column
    out = nfet.columns[2]
    box(cell, "li", column - LI_HALF, MIDDLE - LI_HALF, column + LI_HALF, P_BOTTOM)
    box(cell, "li", column - LI_HALF, MIDDLE - LI_HALF, out + LI_HALF, MIDDLE + LI_HALF)
    box(cell, "li", out - LI_HALF, N_TOP, out + LI_HALF, MIDDLE + LI_HALF)
    return cell, {"EN": enable, "IN": column, "OUT": out, "width": NAND_WIDTH}


def metal_pad(cell, x, y, mcon=True, via=True):
    """A met1 square with, where asked, an mcon down to li and a via up to met2."""
    if mcon:
        square(cell, "mcon", x, y)
    box(cell, "met1", x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)
    if via:
        square(cell, "via", x, y, VIA)


def main(target):
    library = gdstk.Library("skewring", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("skewring_bring")
    nand, nand_pins = nand_cell("skewring_bnand")
    inverter, inverter_pins = inverter_cell("skewring_binv", "inverter_pulldown", "inverter_pullup", INVERTER_WIDTH)
    # the tap has the NAND's width, so that both rows end together; its devices at its far side
    tap, tap_pins = inverter_cell("skewring_btap", "tap_pulldown", "tap_pullup", NAND_WIDTH,
                                  x=NAND_WIDTH - INVERTER_WIDTH + DEVICE_X)
    for cell in (nand, inverter, tap):
        library.add(cell)

    # bottom row: the NAND and stages 1 to 20 left to right; top row, turned about the shared VDD
    # rail: stages 21 to 40 right to left, then the tap
    def left_edge(slot):
        return 0.0 if slot == 0 else NAND_WIDTH + (slot - 1) * INVERTER_WIDTH

    stages = {stage: (stage if stage <= 20 else 41 - stage, stage <= 20,
                      *((nand, nand_pins) if stage == 0 else (inverter, inverter_pins))) for stage in range(41)}
    stages["tap"] = (0, False, tap, tap_pins)

    for slot, bottom, cell, pins in stages.values():
        x = left_edge(slot)
        if bottom:
            top.add(gdstk.Reference(cell, (x, 0)))
        else:
            top.add(gdstk.Reference(cell, (x + pins["width"], 2 * HEIGHT), rotation=math.pi))

    def at(stage, pin, y):
        """Top-cell coordinates of a stage's pin x at cell height y."""
        slot, bottom, _, pins = stages[stage]
        x = left_edge(slot)
        return (x + pins[pin], y) if bottom else (x + pins["width"] - pins[pin], 2 * HEIGHT - y)

    # each stage's output column to the next stage's input pad, on li across the gap
    for stage in range(40):
        if stage == 20:
            continue
        (x0, y), (x1, _) = at(stage, "OUT", MIDDLE), at(stage + 1, "IN", MIDDLE)
        box(top, "li", min(x0, x1) - LI_HALF, y - LI_HALF, max(x0, x1) + LI_HALF, y + LI_HALF)

    # n20 turns up to the top row on met2 at the right end
    (x0, y0), (x1, y1) = at(20, "OUT", MIDDLE), at(21, "IN", MIDDLE)
    metal_pad(top, x0, y0)
    metal_pad(top, x0, y1)
    box(top, "met2", x0 - 0.13, y0 - PAD_HALF, x0 + 0.13, y1 + PAD_HALF)

    # n39 to the tap's pad on met1 over stage 40
    (x0, y), (x1, _) = at(39, "OUT", MIDDLE), at("tap", "IN", MIDDLE)
    for x in (x0, x1):
        metal_pad(top, x, y, via=False)
    box(top, "met1", x1, y - 0.115, x0, y + 0.115)

    # n40 from stage 40's pfet drain, across the VDD rail on met2, to the NAND's IN contact
    (x0, y0) = at(40, "OUT_P", P_TOP - 0.1)
    (x1, y1) = at(0, "IN", NAND_IN_Y)
    metal_pad(top, x0, y0, via=False)
    metal_pad(top, x1, y0, mcon=False)
    box(top, "met1", x1, y0 - 0.115, x0, y0 + 0.115)
    metal_pad(top, x1, y1, mcon=False)
    box(top, "met2", x1 - 0.13, y1 - PAD_HALF, x1 + 0.13, y0 + PAD_HALF)

    # ports EN and OUT on met2 to the left edge
    for net, (x, y) in (("EN", at(0, "EN", MIDDLE)), ("OUT", at("tap", "OUT_N", N_TOP - SIZES["tap_pulldown"][0] / 2))):
        metal_pad(top, x, y)
        box(top, "met2", 0, y - 0.13, x + PAD_HALF, y + 0.13)
        box_pin(top, "met2", net, 0, y - 0.13, 0.4, y + 0.13)

    # rails, implants and well over both rows; the two VSS rails joined on met2 beyond the right end
    row_end = left_edge(21)
    strap = row_end + 0.45
    end = strap + 1.0
    for y in (0, HEIGHT, 2 * HEIGHT):
        rail(top, y, 0, end)
    lower = (-0.4, 0.35, MIDDLE, HEIGHT - 0.33)
    implants(top, 0, end, lower + tuple(2 * HEIGHT - y for y in reversed(lower)))
    box(top, "nwell", -0.2, P_BOTTOM - 0.18, end + 0.2, 2 * HEIGHT - P_BOTTOM + 0.18)
    box(top, "met2", strap - 0.15, -RAIL_HALF, strap + 0.8, 2 * HEIGHT + RAIL_HALF)
    for y in (0, 2 * HEIGHT):
        for k in range(3):
            square(top, "via", strap + k * 0.32, y, VIA)
    box_pin(top, "met1", "VSS", 0, -RAIL_HALF, 1.0, RAIL_HALF)
    box_pin(top, "met1", "VDD", 0, HEIGHT - RAIL_HALF, 1.0, HEIGHT + RAIL_HALF)

    library.add(top)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/skewring_bring.gds")
