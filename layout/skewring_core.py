#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import gdstk

from strip import (BAR, BAR_CLEAR, CONTACT_PITCH, DIFF_SPACE, IMPLANT_HALF, STRIP, TRACK, TRACK_PITCH,
                   VIA, RAIL_HALF, Device, box, box_pin, draw_device, implants, rail, snap, square)

# sizes: device group -> (fingers, finger width um, length um), as in the core's schematic
SIZES = {
    "n_stack": (9, 0.42, 0.15),          # N-ring pull-down, two stacked nfet a finger
    "n_pullup": (2, 2.75, 0.20),         # N-ring pull-up pfet
    "p_stack": (14, 0.42, 0.15),         # P-ring pull-up, two stacked pfet a finger
    "p_pulldown": (2, 2.9, 0.25),        # P-ring pull-down nfet
    "p_nand_pulldown": (4, 2.9, 0.25),   # P-ring NAND, two stacked nfet a finger
    "enable_pullup": (1, 0.42, 0.15),    # both NANDs, gate on the enable
    "tap_pullup": (1, 1.0, 0.20),
    "tap_pulldown": (1, 0.5, 0.15),
}

# stacks of an even finger count are drawn in pairs that share their OUT region
STACKS_PER_STRIP = 2

# cell frame: VSS rail at y = 0, VDD rail at the top, nfet below the gate bar, pfet above
EN_X = 0.20
IN_X = 0.62
DEVICE_X = 0.92
N_BOTTOM = 1.05
TOP_GAP = 1.0

# output wiring: each OUT bar this far inside its device group's edge at the gate bar, and the
# output strip this far inside the cell's edge, where it faces the mirrored neighbour's strip
OUT_BAR_INSET = 0.2
OUT_STRIP_INSET = 0.3


def stacked(group, kind, top, bottom, supply, middle):
    fingers, width, length = SIZES[group]
    per_strip = STACKS_PER_STRIP if fingers % STACKS_PER_STRIP == 0 else 1
    regions = [supply if i % 4 == 0 else middle if i % 2 else "OUT" for i in range(2 * per_strip + 1)]
    gates = [top if i % 4 in (1, 2) else bottom for i in range(2 * per_strip)]
    return Device(kind, width, length, regions, gates, fingers // per_strip)


def single(group, kind, gate, supply, out_first=False):
    fingers, width, length = SIZES[group]
    regions = [supply if i % 2 == 0 else "OUT" for i in range(fingers + 1)]
    if out_first:
        regions = ["OUT", supply]
    return Device(kind, width, length, regions, [gate] * fingers, 1)


def stage_devices(ring, stage):
    """(nfet devices, pfet devices) of a ring's stage: "inv", "nand" or "tap"."""
    if stage == "tap":
        return ([single("tap_pulldown", "n", "IN", "VSS", out_first=True)],
                [single("tap_pullup", "p", "IN", "VDD", out_first=True)])
    nand = stage == "nand"
    enable = ([single("enable_pullup", "p", "EN", "VDD", out_first=True)] if nand else [])
    if ring == "n":
        return ([stacked("n_stack", "n", "IN", "EN" if nand else "IN", "VSS", "X")],
                enable + [single("n_pullup", "p", "IN", "VDD")])
    pulldown = (stacked("p_nand_pulldown", "n", "IN", "EN", "VSS", "Y") if nand
                else single("p_pulldown", "n", "IN", "VSS"))
    return [pulldown], enable + [stacked("p_stack", "p", "IN", "IN", "VDD", "X")]


class Frame:
    """Vertical positions shared by every cell of a ring's row."""

    def __init__(self, ring):
        stages = [stage_devices(ring, stage) for stage in ("inv", "nand", "tap")]
        n_height = max(d.height for n, _ in stages for d in n)
        p_height = max(d.height for _, p in stages for d in p)
        self.n_top = N_BOTTOM + n_height
        self.bar = self.n_top + BAR_CLEAR
        self.middle = self.bar + BAR / 2
        self.p_bottom = self.bar + BAR + BAR_CLEAR
        self.p_top = self.p_bottom + p_height
        self.height = snap(self.p_top + TOP_GAP)
        self.tracks = {"E": self.middle - TRACK_PITCH, "B": self.middle, "F": self.middle + TRACK_PITCH}
        widths = [sum(d.span for d in group) + DIFF_SPACE * (len(group) - 1) for n, p in stages for group in (n, p)]
        self.device_right = DEVICE_X + max(widths)


def pitch():
    return snap(max(Frame(ring).device_right for ring in "np") + 0.5)


def draw_cell(name, ring, stage, frame, width, dummy=False):
    cell = gdstk.Cell(name)
    nfets, pfets = stage_devices(ring, stage)

    # placement: nfet toward the gate bar, pfet too, enable pfet toward its runner
    x = DEVICE_X
    for device in nfets:
        device.place(x, frame.n_top - device.height)
        x += device.span + DIFF_SPACE
    x = DEVICE_X
    for device in pfets:
        aligned_up = "EN" in device.gates
        device.place(x, frame.p_top - device.height if aligned_up else frame.p_bottom)
        x += device.span + DIFF_SPACE
    if dummy:
        for device in nfets:
            device.regions = ["VSS"] * len(device.regions)
        for device in pfets:
            device.regions = ["VDD"] * len(device.regions)

    ranges = {}
    for devices in (nfets, pfets):
        low, high = min(d.y for d in devices), max(d.y + d.height for d in devices)
        ranges[id(devices)] = (low, high)
        for device in devices:
            draw_device(cell, device, (0, frame.height), low, high)

    # rails with their taps; implants and well past both sides, over the same bands of the next cell
    for y in (0, frame.height):
        rail(cell, y, 0, width)
    implants(cell, 0, width, (-IMPLANT_HALF, IMPLANT_HALF, frame.bar + BAR + 0.1, frame.p_top + 0.2,
                              frame.height + IMPLANT_HALF))
    box(cell, "nwell", -0.2, frame.p_bottom - 0.18, width + 0.2, frame.height + 0.4)

    # gate bar in the middle, contacted along its length
    if not dummy:
        in_gates = [gx + d.length for d in nfets + pfets for net, gx in zip(d.gates, d.gate_x) if net == "IN"]
        bar_right = max(in_gates)
        box(cell, "poly", IN_X - 0.165, frame.bar, bar_right, frame.bar + BAR)
        contacts = [IN_X + k * CONTACT_PITCH for k in range(int((bar_right - 0.165 - IN_X) / CONTACT_PITCH) + 1)]
        for cx in contacts:
            square(cell, "licon", cx, frame.middle)
        box(cell, "li", IN_X - 0.165, frame.middle - 0.085, contacts[-1] + 0.165, frame.middle + 0.085)
        box(cell, "npc", 0, frame.middle - 0.185, width, frame.middle + 0.185)
        square(cell, "mcon", IN_X, frame.middle)
        box(cell, "met1", IN_X - STRIP / 2, frame.tracks["E"] - 0.16, IN_X + STRIP / 2, frame.tracks["F"] + 0.16)
        for device in nfets:
            for net, gx in zip(device.gates, device.gate_x):
                if net == "IN":
                    box(cell, "poly", gx, frame.n_top, gx + device.length, frame.bar + 0.01)
        for device in pfets:
            for net, gx in zip(device.gates, device.gate_x):
                if net == "IN":
                    box(cell, "poly", gx, frame.bar + BAR - 0.01, gx + device.length, frame.p_bottom)

    # outer gate bars: the enable below the nfet and above the pfet, or a dummy's gates to their rails
    outer = "EN" if stage == "nand" else "IN" if dummy else None
    if outer:
        en_low = N_BOTTOM - BAR_CLEAR - BAR
        en_high = frame.p_top + BAR_CLEAR
        right = {}
        for device, low in [(d, True) for d in nfets] + [(d, False) for d in pfets]:
            for net, gx in zip(device.gates, device.gate_x):
                if net != outer:
                    continue
                if low:
                    box(cell, "poly", gx, en_low, gx + device.length, device.y)
                else:
                    box(cell, "poly", gx, device.y + device.height, gx + device.length, en_high + BAR)
                right[low] = gx + device.length
        for y, low in ((en_low, True), (en_high, False)):
            box(cell, "poly", EN_X - 0.165, y, right[low], y + BAR)
            square(cell, "licon", EN_X, y + BAR / 2)
            box(cell, "npc", EN_X - 0.185, y + BAR / 2 - 0.185, EN_X + 0.31, y + BAR / 2 + 0.185)
            if dummy:
                level = 0 if low else frame.height
                box(cell, "li", EN_X - 0.085, min(level, y + BAR / 2), EN_X + 0.085, max(level, y + BAR / 2))
                box(cell, "li", EN_X - 0.085, y + BAR / 2 - 0.165, EN_X + 0.085, y + BAR / 2 + 0.165)
            else:
                box(cell, "li", EN_X - 0.175, y + BAR / 2 - 0.085, EN_X + 0.175, y + BAR / 2 + 0.085)
                square(cell, "mcon", EN_X, y + BAR / 2)
        if not dummy:
            box(cell, "met1", EN_X - STRIP / 2, en_low + BAR / 2 - 0.145, EN_X + STRIP / 2, en_high + BAR / 2 + 0.145)

    # metal bars of the inner nets, the output strip joins the two OUT bars next to the gate bar
    out_x = width - OUT_STRIP_INSET
    out_ends = []
    for devices in (nfets, pfets):
        low, high = ranges[id(devices)]
        nets = []
        for device in devices:
            for net in device.regions:
                if net not in ("VSS", "VDD", *nets):
                    nets.append(net)
        nets.sort(key=lambda n: n != "OUT")
        inner_first = devices is nfets
        for k, net in enumerate(nets):
            spacing = (high - low) / (len(nets) + 1)
            inset = OUT_BAR_INSET if net == "OUT" else (k + 1) * spacing
            y = snap(high - inset if inner_first else low + inset)
            columns = [c for d in devices for n, c in zip(d.regions, d.columns) if n == net]
            for column in columns:
                square(cell, "mcon", column, y)
            if net == "OUT":
                box(cell, "met1", columns[0] - 0.145, y - 0.115, out_x + STRIP / 2, y + 0.115)
                out_ends.append(y)
            else:
                reach = max(0.145, 0.2 - (columns[-1] - columns[0]) / 2)
                box(cell, "met1", columns[0] - reach, y - 0.115, columns[-1] + reach, y + 0.115)
    if out_ends:
        box(cell, "met1", out_x - STRIP / 2, min(out_ends) - 0.115, out_x + STRIP / 2, max(out_ends) + 0.115)
    pins = {"IN": IN_X, "OUT": out_x, "EN": EN_X}
    return cell, pins


def main(target):
    library = gdstk.Library("skewring", unit=1e-6, precision=1e-9)
    width = pitch()
    top = gdstk.Cell("skewring_core")
    frames = {ring: Frame(ring) for ring in "np"}
    height = frames["n"].height + frames["p"].height

    # stage order along a row: folded, so that no ring net spans more than two pitches
    def position(stage):
        return 2 * stage if stage <= 10 else 2 * (20 - stage) + 1

    for ring in "np":
        frame = frames[ring]
        cells = {}
        for stage in ("inv", "nand", "tap"):
            cell, pins = draw_cell(f"skewring_{ring}{stage}", ring, stage, frame, width)
            cells[stage] = cell
            library.add(cell)
        dummy, _ = draw_cell(f"skewring_{ring}dummy", ring, "inv", frame, width, dummy=True)
        library.add(dummy)

        # row P is the mirror image of row N about their shared VDD rail
        def place(cell, pos, mirrored):
            if ring == "n":
                origin = ((pos + mirrored) * width, 0)
                rotation, reflect = (math.pi, True) if mirrored else (0, False)
            else:
                origin = ((pos + mirrored) * width, height)
                rotation, reflect = (math.pi, False) if mirrored else (0, True)
            top.add(gdstk.Reference(cell, origin, rotation=rotation, x_reflection=reflect))

        def pin_x(pos, mirrored, pin):
            return pos * width + (width - pins[pin] if mirrored else pins[pin])

        def track_y(track):
            y = frame.tracks[track]
            return y if ring == "n" else height - y

        place(dummy, -2, False)
        place(cells["tap"], -1, False)
        place(dummy, 21, True)
        vias = {}
        for stage in range(21):
            pos = position(stage)
            mirrored = pos % 2 == 1
            place(cells["nand" if stage == 0 else "inv"], pos, mirrored)
            before, after = f"n{(stage - 1) % 21}", f"n{stage}"
            vias.setdefault(before, []).append(pin_x(pos, mirrored, "IN"))
            vias.setdefault(after, []).append(pin_x(pos, mirrored, "OUT"))
        vias["n0"].append(pin_x(-1, False, "IN"))
        edge = -2 * width
        ports = {f"EN_{ring.upper()}": ("E", [pin_x(0, False, "EN")]),
                 f"OUT_{ring.upper()}": ("B", [pin_x(-1, False, "OUT")])}

        # ring nets: n0 to n9 on the forward track, the rest on the return track
        for net, xs in vias.items():
            track = "F" if int(net[1:]) < 10 else "B"
            ports[net] = (track, xs)
        for net, (track, xs) in ports.items():
            y = track_y(track)
            left = edge if net.startswith(("EN", "OUT")) else min(xs) - 0.16
            box(top, "met2", left, y - TRACK / 2, max(xs) + 0.16, y + TRACK / 2)
            for x in xs:
                square(top, "via", x, y, VIA)
            if not net.startswith("n"):
                box_pin(top, "met2", net, edge, y - TRACK / 2, edge + 0.5, y + TRACK / 2)

    # VSS rails joined beyond the right dummy
    strap = 22 * width
    box(top, "met1", strap - 0.01, -RAIL_HALF, strap + 1.36, RAIL_HALF)
    box(top, "met1", strap - 0.01, height - RAIL_HALF, strap + 1.36, height + RAIL_HALF)
    box(top, "met2", strap + 0.2, -RAIL_HALF, strap + 1.16, height + RAIL_HALF)
    for y in (0, height):
        for k in range(3):
            square(top, "via", strap + 0.35 + k * 0.32, y, VIA)
    box_pin(top, "met1", "VSS", -2 * width, -RAIL_HALF, -2 * width + 1.0, RAIL_HALF)
    vdd = frames["n"].height
    box_pin(top, "met1", "VDD", -2 * width, vdd - RAIL_HALF, -2 * width + 1.0, vdd + RAIL_HALF)

    library.add(top)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/skewring_core.gds")
