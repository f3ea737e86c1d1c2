import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# rules of the kit (um)
GRID = 0.005
CONTACT = 0.17
CONTACT_PITCH = 0.34
CONTACT_GATE = 0.055
DIFF_END = 0.06
GAP = CONTACT + 2 * CONTACT_GATE
END = DIFF_END + CONTACT / 2
ENDCAP = 0.13
POLY_SPACE = 0.21
DIFF_SPACE = 0.27
BAR = 0.27
BAR_CLEAR = ENDCAP + POLY_SPACE
VIA = 0.15
STRIP = 0.26
TRACK = 0.26
TRACK_PITCH = 0.40
TAP_HALF = 0.205
RAIL_HALF = 0.24
IMPLANT_HALF = 0.33
IMPLANT_END = 0.2


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYERS[layer]))


def square(cell, layer, x, y, size=CONTACT):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def box_pin(cell, layer, net, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *PIN[layer]))
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=LABEL[layer][0],
                         texttype=LABEL[layer][1]))


class Device:
    """Diffusion strips stacked under common poly columns, with the nets of the contacted regions
    from left to right and of the gates between them."""

    def __init__(self, kind, width, length, regions, gates, strips):
        self.kind, self.width, self.length = kind, width, length
        self.regions, self.gates, self.strips = regions, gates, strips
        self.span = 2 * END + len(gates) * (length + GAP)
        self.height = strips * width + (strips - 1) * DIFF_SPACE

    def place(self, x, y):
        self.x, self.y = x, y
        self.columns = [x + END + i * (self.length + GAP) for i in range(len(self.regions))]
        self.gate_x = [c + GAP / 2 for c in self.columns[:-1]]
        return self


def draw_device(cell, device, rails, low, high):
    """Diffusion, contacts, gates and li straps of a placed device. Supply regions strap to their
    rail (rails = (VSS y, VDD y)), the other regions span low to high for their metal bars."""
    kind = device.kind
    y0 = device.y
    for s in range(device.strips):
        bottom = y0 + s * (device.width + DIFF_SPACE)
        box(cell, "diff", device.x, bottom, device.x + device.span, bottom + device.width)
        count = max(1, int((device.width - 2 * DIFF_END - CONTACT) / CONTACT_PITCH + 1e-9) + 1)
        first = bottom + device.width / 2 - (count - 1) * CONTACT_PITCH / 2
        for column in device.columns:
            for k in range(count):
                square(cell, "licon", column, first + k * CONTACT_PITCH)
    top = y0 + device.height
    for gx in device.gate_x:
        box(cell, "poly", gx, y0 - ENDCAP, gx + device.length, top + ENDCAP)

    for net, column in zip(device.regions, device.columns):
        if net in ("VSS", "VDD"):
            bottom, upper = (rails[0], top + 0.05) if kind == "n" else (y0 - 0.05, rails[1])
        else:
            bottom, upper = low - 0.05, high + 0.05
        box(cell, "li", column - 0.085, bottom, column + 0.085, upper)


def implants(cell, x0, x1, edges):
    """Implant bands over a row, psdm and nsdm in turn upward between the edges given, IMPLANT_END
    past both ends, beyond the 0.125 um that must enclose the rails' taps."""
    for k, (low, high) in enumerate(zip(edges, edges[1:])):
        box(cell, ("psdm", "nsdm")[k % 2], x0 - IMPLANT_END, low, x1 + IMPLANT_END, high)


def rail(cell, y, x0, x1):
    """A supply rail on met1 over a contacted tap strip from x0 to x1."""
    width = x1 - x0
    box(cell, "tap", x0, y - TAP_HALF, x1, y + TAP_HALF)
    box(cell, "li", x0, y - TAP_HALF, x1, y + TAP_HALF)
    box(cell, "met1", x0, y - RAIL_HALF, x1, y + RAIL_HALF)
    for k in range(int((width - 0.2 - CONTACT) / CONTACT_PITCH) + 1):
        square(cell, "licon", x0 + 0.185 + k * CONTACT_PITCH, y)
    for k in range(int((width - 0.2 - CONTACT) / 0.36) + 1):
        square(cell, "mcon", x0 + 0.185 + k * 0.36, y)
