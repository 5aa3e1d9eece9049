import os
import pya

# device sizes drawn: w and l in um, fingers
NOV_SIZES = {
    "bin1": (0.5, 0.13, 1), "bip1": (1.0, 0.13, 1), "bin2": (1.0, 0.13, 1), "bip2": (2.0, 0.13, 1),
    "dnpa": (4.0, 0.13, 1), "dnpb": (4.0, 0.13, 1), "dnna": (1.0, 0.13, 1), "dnnb": (1.0, 0.13, 1),
    "tasrc": (9.9, 5.66, 2), "tarst": (1.0, 0.13, 1), "tain1": (1.0, 1.0, 1), "taip1": (1.6, 0.52, 1),
    "takeep": (0.3, 1.0, 1), "tain2": (1.0, 0.26, 1), "taip2": (2.0, 0.26, 1),
    "uppa": (4.0, 0.13, 1), "uppb": (4.0, 0.13, 1), "upna": (2.0, 0.13, 1), "upnb": (2.0, 0.13, 1),
    "uphn1": (1.0, 0.13, 1), "uphn2": (1.0, 0.13, 1), "uphp1": (4.0, 0.13, 1), "uphp2": (4.0, 0.13, 1),
    "upin": (0.5, 0.13, 1), "upip": (2.0, 0.13, 1),
    "udp1": (0.3, 1.5, 1), "udn1": (1.0, 0.13, 1), "udc": (1.0, 1.0, 1), "udn2": (1.0, 0.13, 1),
    "udp2": (2.0, 0.13, 1),
    "tbsrc": (9.2, 8.7, 2), "tbrst": (2.0, 0.13, 1), "tbin1": (1.2, 1.2, 1), "tbip1": (4.8, 0.52, 1),
    "tbkeep": (0.3, 1.0, 1), "tbin2": (2.0, 0.26, 1), "tbin3": (2.0, 0.13, 1), "tbip2": (2.0, 0.26, 1),
    "tbip3": (2.0, 0.13, 1),
}
LS_SIZES = {
    "i1n": (1.0, 0.13, 1), "i1p": (2.0, 0.13, 1), "i2n": (1.0, 0.13, 1), "i2p": (2.0, 0.13, 1),
    "ks": (1.0, 0.45, 1), "kr": (1.0, 0.45, 1), "hs": (0.3, 12.0, 1), "hr": (0.3, 12.0, 1),
    "ms": (4.0, 0.6, 1), "mr": (4.0, 0.6, 1), "lpq": (1.0, 1.5, 1), "lpb": (1.0, 1.5, 1),
    "lnq": (0.3, 0.6, 1), "lnb": (0.3, 0.6, 1), "pre": (1.0, 0.6, 1), "pgs": (0.3, 0.6, 1),
    "an": (1.0, 0.6, 1), "ap": (0.3, 0.5, 1), "bn": (0.5, 0.6, 1), "bp": (1.0, 0.5, 1),
    "on": (1.0, 0.6, 1), "op": (2.0, 0.5, 1),
}

# capacitors: one unit for the whole core, counted per capacitor
UNIT_UM = 2.22
SET_UNITS = 6
RESET_UNITS = 7
TIMER_UNITS = 1

# nets of each device: drain, gate, source (the body is the row's well or the substrate)
NOV_NETS = {
    "bin1": ("cmdb", "CMD", "VSS"), "bip1": ("cmdb", "CMD", "VDD"),
    "bin2": ("cmdi", "cmdb", "VSS"), "bip2": ("cmdi", "cmdb", "VDD"),
    "dnpa": ("dnm", "upon", "VDD"), "dnpb": ("DN", "cmdi", "dnm"),
    "dnna": ("DN", "cmdi", "VSS"), "dnnb": ("DN", "upon", "VSS"),
    "tasrc": ("ta", "PB", "VDD"), "tarst": ("ta", "DN", "VSS"),
    "tain1": ("tab", "ta", "VSS"), "taip1": ("tab", "ta", "VDD"), "takeep": ("ta", "tab", "VDD"),
    "tain2": ("dnoff", "tab", "VSS"), "taip2": ("dnoff", "tab", "VDD"),
    "uppa": ("upq", "cmdi", "VDD"), "uppb": ("upq", "dnoff", "VDD"),
    "upna": ("UPB", "cmdi", "upm"), "upnb": ("upm", "dnoff", "VSS"),
    "uphn1": ("UPB", "upbn", "uph"), "uphn2": ("uph", "upoffd", "VSS"),
    "uphp1": ("UPB", "upbn", "upq"), "uphp2": ("UPB", "upoffd", "upq"),
    "upin": ("upbn", "UPB", "VSS"), "upip": ("upbn", "UPB", "VDD"),
    "udp1": ("updx", "upoff", "VDD"), "udn1": ("updx", "upoff", "VSS"), "udc": ("VSS", "updx", "VSS"),
    "udn2": ("upoffd", "updx", "VSS"), "udp2": ("upoffd", "updx", "VDD"),
    "tbsrc": ("tb", "NB", "VSS"), "tbrst": ("tb", "UPB", "VDD"),
    "tbin1": ("upoff", "tb", "VSS"), "tbip1": ("upoff", "tb", "VDD"), "tbkeep": ("tb", "upoff", "VSS"),
    "tbin2": ("upon", "upoff", "upn"), "tbin3": ("upn", "UPB", "VSS"),
    "tbip2": ("upon", "upoff", "VDD"), "tbip3": ("upon", "UPB", "VDD"),
}
LS_NETS = {
    "i1n": ("inb", "IN", "VSS"), "i1p": ("inb", "IN", "VDD"),
    "i2n": ("ind", "inb", "VSS"), "i2p": ("ind", "inb", "VDD"),
    "ks": ("VB", "inb", "gs"), "kr": ("VB", "IN", "gr"),
    "hs": ("VB", "b", "gs"), "hr": ("VB", "a", "gr"),
    "ms": ("qb", "gs", "VSS"), "mr": ("q", "gr", "VSS"),
    "lpq": ("q", "qb", "VDDH"), "lpb": ("qb", "q", "VDDH"),
    "lnq": ("q", "qb", "VSS"), "lnb": ("qb", "q", "VSS"),
    "pre": ("qb", "SETH", "VSS"), "pgs": ("gs", "SETH", "ind"),
    "an": ("a", "qb", "VSS"), "ap": ("a", "qb", "VDDH"),
    "bn": ("b", "a", "VSS"), "bp": ("b", "a", "VDDH"),
    "on": ("OUT", "b", "VSS"), "op": ("OUT", "b", "VDDH"),
}

# rows of each cell, left to right; a name stands for the device of that table
LS_BOTTOM = [["i1n", "i2n"], ["ms", "pgs", "ks", "mr", "kr", "pre", "lnq", "lnb", "an", "bn", "on"]]
LS_TOP = [["i1p", "i2p"], ["hs", "hr"], ["lpq", "lpb", "ap", "bp", "op"]]
LS_KINDS = {"i1n": "nmos", "i2n": "nmos", "i1p": "pmos", "i2p": "pmos",
            "lpq": "pmosHV", "lpb": "pmosHV", "ap": "pmosHV", "bp": "pmosHV", "op": "pmosHV"}
# Gate columns beside the source or drain rather than between them, where a timer or a kicked gate node
# would otherwise run beside a node that moves against it.
LS_GATE_SIDES = {key: "left" for key in LS_SIZES} | {"ks": "right", "kr": "right", "hs": "centre", "hr": "centre"}
NOV_GATE_SIDES = {"tarst": "left", "tain1": "left", "taip1": "left", "takeep": "left", "tbrst": "left",
                  "tbin1": "left", "tbip1": "left", "tbkeep": "left"}
NOV_BOTTOM = [["bin1", "bin2", "dnna", "dnnb", "tarst", "tain1", "tain2", "upna", "upnb", "uphn1", "uphn2", "upin",
               "udn1", "udc", "udn2", "tbsrc", "tbkeep", "tbin1", "tbin2", "tbin3"]]
NOV_TOP = [["bip1", "bip2", "dnpa", "dnpb", "tasrc", "taip1", "takeep", "taip2", "uppa", "uppb", "uphp1", "uphp2",
            "upip", "udp1", "udp2", "tbrst", "tbip1", "tbip2", "tbip3"]]

RAILS = ("VSS", "VDD", "VDDH")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = ["v1", "v2", "v3", "v4"]
SPACING = {"m1": 180, "m2": 210, "m3": 210, "m4": 210, "m5": 210, "tm1": 1640}

# routing pitch and widths, nm
WIRE = 200
COLUMN_PITCH = 460
TRACK_PITCH = 460
CUT = 190


def nm(value):
    return int(round(value * 1000 / 5)) * 5


def grid(value):
    """Rounded up to the 10 nm grid on which cells are placed."""
    return -(-int(value) // 10) * 10


# MIM units 0.6 um apart, so neighbours share their Metal5 plate
UNIT_PITCH = nm(UNIT_UM) + 600


class Sheet:
    """One cell being drawn, with the net of every routing shape kept for a short check."""

    def __init__(self, layout, name):
        self.layout, self.cell, self.name = layout, layout.create_cell(name), name
        self.shapes = []
        self.spans = {}

    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        if net is not None:
            self.shapes.append((layer, box, net))
        return box

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layout.layer(LAYERS[layer][0], 25)).insert(pya.Text(text, pya.Trans(x, y)))

    def place(self, child, x, y, instance, ports):
        """Place a cell; its nets take the names in ports, or the instance's name before their own."""
        self.cell.insert(pya.CellInstArray(child.cell.cell_index(), pya.Trans(x, y)))
        self.shapes += [(layer, box.moved(x, y), ports.get(net, f"{instance}/{net}")) for layer, box, net in child.shapes]

    def cut(self, lower, x, y, net, along=None):
        """One via from metal lower to the metal above, with pads that meet every enclosure rule.
        Pads run vertically, but on the metal named by along, which runs horizontally here."""
        index = METALS.index(lower)
        half = CUT // 2
        self.rect(CUTS[index], x - half, y - half, x + half, y + half)
        for metal in (lower, METALS[index + 1]):
            if metal == "m1":
                self.rect(metal, x - half - 50, y - half - 50, x + half + 50, y + half + 50, net)
            elif metal == along:
                self.rect(metal, x - half - 50, y - WIRE // 2, x + half + 50, y + WIRE // 2, net)
            else:
                self.rect(metal, x - WIRE // 2, y - half - 50, x + WIRE // 2, y + half + 50, net)

    def stack(self, lower, upper, x, y, net):
        """Vias from metal lower up to metal upper; the metals between get pads of legal area."""
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last):
            self.cut(METALS[index], x, y, net)
        for index in range(first + 1, last):
            self.rect(METALS[index], x - WIRE // 2, y - 380, x + WIRE // 2, y + 380, net)

    def check(self):
        """Shapes of different nets on one metal that touch or come closer than its spacing."""
        found = []
        by_layer = {}
        for layer, box, net in self.shapes:
            by_layer.setdefault(layer, []).append((box, net))
        for layer, items in by_layer.items():
            items.sort(key=lambda item: item[0].left)
            space = SPACING.get(layer, 210)
            for i, (box, net) in enumerate(items):
                for other, other_net in items[i + 1:]:
                    if other.left >= box.right + space:
                        break
                    if other_net != net and box.enlarged(space - 1, space - 1).overlaps(other):
                        found.append(f"{self.name}: {layer} {net} {box} against {other_net} {other}")
        return found


def pcell(layout, kind, params):
    library = pya.Library.library_by_name("SG13_dev", "sg13g2")
    index = layout.add_pcell_variant(library, library.layout().pcell_id(kind), params)
    return layout.cell(index)


def boxes(cell, layer):
    found = set()
    for shape in cell.begin_shapes_rec(cell.layout().layer(*LAYERS[layer])):
        if not shape.shape().is_text():
            found.add(shape.shape().bbox().transformed(shape.trans()))
    return sorted(found, key=lambda box: (box.left, box.bottom))


class Device:
    """A kit MOS PCell with its pins: each source or drain strip and the gate, on columns of their own."""

    def __init__(self, layout, name, kind, size, nets, gate_side=None):
        self.name, self.kind, self.nets = name, kind, nets
        self.w, self.l, self.fingers = size
        self.master = pcell(layout, kind, {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "ng": str(self.fingers)})
        self.strips = [(box.left, box.right) for box in boxes(self.master, "m1")]
        self.gates = [(box.left, box.right) for box in boxes(self.master, "poly")]
        active = boxes(self.master, "activ")
        self.width = max(box.right for box in active)
        self.height = max(box.top for box in active)
        self.hv = kind.endswith("HV")
        self.p = kind.startswith("p")
        self.x = self.y = 0
        first = self.gates[0]
        gate_side = gate_side or ("centre" if self.l >= 0.44 else "right")
        if gate_side == "centre":
            self.gate_column = (first[0] + first[1]) // 2
        elif gate_side == "right":
            self.gate_column = (self.strips[-1][0] + self.strips[-1][1]) // 2 + 510
        else:
            self.gate_column = (self.strips[0][0] + self.strips[0][1]) // 2 - 510

    @property
    def body(self):
        return ("VDDH" if self.hv else "VDD") if self.p else "VSS"

    def pins(self, dummy=False):
        """(net, x of its column, strip index or None for the gate), in the device's own coordinates."""
        drain, gate, source = (self.body,) * 3 if dummy else self.nets
        found = [(source if index % 2 == 0 else drain, (left + right) // 2, index)
                 for index, (left, right) in enumerate(self.strips)]
        return found + [(gate, self.gate_column, None)]

    def span(self):
        """The x extent of what the device draws on its columns and first metal, in its own coordinates."""
        columns = [x for _, x, _ in self.pins()]
        return min(0, min(columns) - 145), max(self.width, max(columns) + 145)


def place_row(devices, groups, x, gap, group_gap, at=None):
    """Place the groups left to right from x; a device clears its neighbour's active, columns and first metal,
    and starts no further left than its entry in at."""
    at = at or {}
    previous = None
    for number, group in enumerate(groups):
        for name in group:
            device = devices[name]
            if previous is None:
                device.x = x - device.span()[0]
            else:
                space = group_gap[number - 1] if group is not groups[0] and name == group[0] else gap
                columns = [column for _, column, _ in device.pins()]
                before = [column for _, column, _ in previous.pins()]
                device.x = max(previous.x + previous.width + space,
                               previous.x + max(before) + COLUMN_PITCH - min(columns),
                               previous.x + previous.span()[1] + 250 - device.span()[0], at.get(name, 0))
            previous = device
    return previous.x + previous.span()[1]


def gate_head(sheet, device, side, net):
    """Poly bar beyond the active on the channel side, one contact and its first-metal pad; returns the x of the
    contact and the y of a via on the pad."""
    edge = device.y + device.height if side > 0 else device.y
    near, far = edge + side * 160, edge + side * 460
    first, last = device.gates[0], device.gates[-1]
    centre = device.x + (first[0] + first[1]) // 2
    left, right = device.x + first[0], device.x + last[1]
    if right - left < 300:
        left, right = centre - 150, centre + 150
    for gate in device.gates:
        sheet.rect("poly", device.x + gate[0], edge, device.x + gate[1], near)
    sheet.rect("poly", left, near, right, far)
    contact = edge + side * 310
    sheet.rect("cont", centre - 80, contact - 80, centre + 80, contact + 80)
    sheet.rect("m1", centre - 145, edge + side * 180, centre + 145, edge + side * 500, net)
    return centre, edge + side * 325


def draw_device(sheet, device, side, rail, tracks, dummy=False):
    """Instance, gate head and the pins: a rail pin by a first-metal strap, any other by a column to its track.
    side is +1 for a row under its channel (columns on Metal2) and -1 for a row over it (columns on Metal4)."""
    sheet.cell.insert(pya.CellInstArray(device.master.cell_index(), pya.Trans(device.x, device.y)))
    pins = device.pins(dummy)
    if dummy and rail is not None:
        pins = [(rail[0], column, index) for _, column, index in pins]
    gate_net = pins[-1][0]
    centre, middle = gate_head(sheet, device, side, gate_net)
    top, bottom = device.y + device.height, device.y
    edge, far = (top, bottom) if side > 0 else (bottom, top)
    column_metal = "m2" if side > 0 else "m4"
    for index, (left, right) in enumerate(device.strips):
        sheet.shapes.append(("m1", pya.Box(device.x + left, bottom, device.x + right, top), pins[index][0]))
    if dummy:
        # every terminal on one first-metal comb, tied to the rail when the body is that rail's
        reach = max(device.x + device.strips[-1][1], centre + 145)
        sheet.rect("m1", device.x + device.strips[0][0], edge + side * 180, reach, edge + side * 500, gate_net)
        for left, right in device.strips:
            sheet.rect("m1", device.x + left, edge, device.x + right, edge + side * 180, gate_net)
        left, right = device.strips[0]
        if rail is not None:
            sheet.rect("m1", device.x + left, far, device.x + right, rail[1], gate_net)
        if rail is not None and rail[0] != device.body:
            # a body that no rail of this row serves: the comb is held by the rail's second metal instead
            sheet.cut("m1", device.x + (left + right) // 2, rail[1], gate_net)
        return
    for net, column, index in pins:
        x = device.x + column
        if index is None:
            if x != centre:
                sheet.rect("m1", min(x, centre) - 145, edge + side * 180, max(x, centre) + 145, edge + side * 500, net)
            y = middle
        elif rail is not None and net == rail[0]:
            left, right = device.strips[index]
            sheet.rect("m1", device.x + left, far, device.x + right, rail[1], net)
            continue
        else:
            y = edge - side * 145
            sheet.rect("m1", x - 145, edge, x + 145, edge - side * 400, net)
        if side > 0:
            sheet.cut("m1", x, y, net)
        else:
            sheet.stack("m1", "m4", x, y, net)
        track = tracks[net]
        sheet.rect(column_metal, x - WIRE // 2, y - side * 145, x + WIRE // 2, track + side * 145, net)
        sheet.cut("m2" if side > 0 else "m3", x, track, net, along="m3")
        sheet.spans.setdefault(net, []).append(x)


def free_column(sheet, layer, x, bottom, top):
    """The first x from the given one where a column on layer from bottom to top clears every shape."""
    taken = [box for metal, box, _ in sheet.shapes if metal == layer and box.top > bottom - 300 and box.bottom < top + 300]
    while any(box.left - 310 < x < box.right + 310 for box in taken):
        x += 50
    return x


def draw_tracks(sheet, tracks):
    """Third-metal tracks, each from its first to its last column."""
    for net, y in tracks.items():
        xs = sheet.spans.get(net, [])
        if not xs:
            continue
        left, right = min(xs) - 250, max(max(xs) + 250, min(xs) + 550)
        sheet.rect("m3", left, y - WIRE // 2, right, y + WIRE // 2, net)


def tap_strip(sheet, x1, x2, y, net, p_type, inset=0):
    """A substrate or well tie along a row, 0.3 um of Activ under contacts every 0.34 um, under a first-metal
    rail; the Activ stops inset short of each end of the rail."""
    sheet.rect("activ", x1 + inset, y, x2 - inset, y + 300)
    if p_type:
        sheet.rect("psd", x1 + inset - 100, y - 100, x2 - inset + 100, y + 400)
    count = (x2 - x1 - 2 * inset - 140) // 340
    start = nm(((x1 + x2) // 2 - (count * 340 - 180) // 2) / 1000)
    for index in range(count):
        sheet.rect("cont", start + index * 340, y + 70, start + index * 340 + 160, y + 230)
    return sheet.rect("m1", x1, y - 150, x2, y + 450, net)


def unit_cell(layout):
    return pcell(layout, "cmim", {"w": f"{UNIT_UM:g}u", "l": f"{UNIT_UM:g}u"})


def capacitors(sheet, x, y, count, top_net, bottom_net, units=True):
    """count cmim units in a row, the first MIM's lower left corner at (x, y), one TopMetal1 plate over all;
    without units, the plates only, for units that the level above places. Returns the Metal5 plate's box."""
    if units:
        for index in range(count):
            sheet.cell.insert(pya.CellInstArray(unit_cell(sheet.layout).cell_index(),
                                                pya.Trans(x + index * UNIT_PITCH, y)))
    unit = nm(UNIT_UM)
    right = x + (count - 1) * UNIT_PITCH + unit
    sheet.rect("tm1", x, y, right, y + unit, top_net)
    plate = pya.Box(x - 600, y - 600, right + 600, y + unit + 600)
    sheet.shapes.append(("m5", plate, bottom_net))
    return plate


def bottom_plate_tab(sheet, plate, x, y, net):
    """A Metal5 tab from the plate to a Via4 at (x, y), above or below the plate."""
    edge = plate.bottom if y < plate.bottom else plate.top
    sheet.rect("m5", x - 200, y - 145 if y < edge else y + 145, x + 200, edge, net)
    sheet.cut("m4", x, y, net)


def top_plate_tab(sheet, plate, x, y, net, shorted=False):
    """A TopMetal1 tab from the plate to a TopVia1 on a Metal5 island that reaches a Via4 at (x, y), above or
    below the plate. With shorted, the island joins the bottom plate instead."""
    side = -1 if y < plate.bottom else 1
    edge = plate.bottom if side < 0 else plate.top
    landing = edge + side * 1160
    sheet.rect("tm1", x - 820, landing + side * 630, x + 820, edge - side * 600, net)
    sheet.rect("tv1", x - 210, landing - 210, x + 210, landing + 210)
    if shorted:
        sheet.rect("m5", x - 310, landing + side * 310, x + 310, edge, net)
        return
    sheet.rect("m5", x - 310, y + side * 145, x + 310, landing - side * 310, net)
    sheet.cut("m4", x, y, net)


def shifter(layout, name, seth="SETHU", dummy=False):
    """amrix_ls: input inverters and HV latch in two rows about a channel, its coupling capacitors above."""
    sheet = Sheet(layout, name)
    nets = {key: tuple(seth if net == "SETH" else net for net in value) for key, value in LS_NETS.items()}
    devices = {key: Device(layout, key, LS_KINDS.get(key, "nmosHV"), LS_SIZES[key], nets[key], LS_GATE_SIDES.get(key))
               for key in LS_SIZES}
    margin = 750
    top_end = place_row(devices, LS_TOP, margin, 800, [2000, 1400])
    # set devices under the set hold device, reset ones under the reset hold device, the latch under its pmos
    bottom_end = place_row(devices, LS_BOTTOM, margin, 800, [1000],
                           at={"ms": devices["hs"].x, "mr": devices["hr"].x, "pre": devices["lpq"].x - 1500})

    # Each gate node's capacitor tab lands on the pin of its long hold device, over its clamp and set or
    # reset device, so the gate nodes stay short: their wiring loads the kick.
    pins = {key: devices[key].x + (devices[key].strips[0][0] + devices[key].strips[0][1]) // 2 for key in ("hs", "hr")}
    columns = {"gs": pins["hs"], "ind": pins["hs"] + 2500, "gr": pins["hr"], "inb": pins["hr"] + 2500}
    unit = nm(UNIT_UM)
    reset_left = columns["gr"] - 1000
    reset_right = reset_left + RESET_UNITS * unit + (RESET_UNITS - 1) * 600
    set_right = reset_left - 1700
    set_left = set_right - SET_UNITS * unit - (SET_UNITS - 1) * 600
    assert set_left - 400 <= columns["gs"] and columns["ind"] <= set_right + 400, "set tabs off the set plate"
    # the next shifter's VDD well sits 1.8 um beyond this one's VDDH well
    width = grid(max(bottom_end, top_end + 1800, reset_right + 600) + margin)

    # rows and channel
    base = 1300
    bottom_height = max(devices[key].height for group in LS_BOTTOM for key in group)
    top_height = max(devices[key].height for group in LS_TOP for key in group)
    # The gate nodes share the lowest track, with a free one above them. Elsewhere nodes that move together
    # are neighbours, and a quiet line parts the two phases.
    order = [("gs", "gr"), (), "VB", "SETHU", "IN", "ind", "q", "a", "OUT", "SETHD", "inb", "qb", "b"]
    first_track = base + bottom_height + 840
    tracks = {net: first_track + index * TRACK_PITCH for index, nets in enumerate(order)
              for net in (nets if isinstance(nets, tuple) else (nets,))}
    top_base = first_track + (len(order) - 1) * TRACK_PITCH + 1100
    for group in LS_BOTTOM:
        for key in group:
            devices[key].y = base
    for group in LS_TOP:
        for key in group:
            devices[key].y = top_base
    tap = top_base + top_height + 1000

    # wells, implants and thick oxide over each group
    def extent(group, layer):
        found = [box.moved(devices[key].x, devices[key].y) for key in group for box in boxes(devices[key].master, layer)]
        return pya.Box(min(b.left for b in found), min(b.bottom for b in found),
                       max(b.right for b in found), max(b.top for b in found))

    low_voltage_p, long_n, high_voltage_p = LS_TOP
    hv_n = LS_BOTTOM[1]
    for group in (low_voltage_p, high_voltage_p):
        well, implant = extent(group, "nwell"), extent(group, "psd")
        sheet.rect("nwell", well.left, well.bottom, well.right, tap + 600)
        sheet.rect("psd", implant.left, implant.bottom, implant.right, implant.top)
    oxide = extent(high_voltage_p + long_n, "tgo")
    sheet.rect("tgo", oxide.left, oxide.bottom, oxide.right, oxide.top)
    oxide = extent(hv_n, "tgo")
    sheet.rect("tgo", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # rails: substrate tie under the bottom row, well ties over the p groups, second-metal rails along the top
    tap_strip(sheet, 0, width, base - 1100, "VSS", True)
    for group, net in ((low_voltage_p, "VDD"), (high_voltage_p, "VDDH")):
        well = extent(group, "nwell")
        tap_strip(sheet, well.left, well.right, tap, net, False, inset=400)
    vddh_rail = (tap - 150, tap + 450)
    vdd_rail = (tap + 900, tap + 1500)
    sheet.rect("m2", 0, vddh_rail[0], width, vddh_rail[1], "VDDH")
    sheet.rect("m2", 0, vdd_rail[0], width, vdd_rail[1], "VDD")
    well = extent(high_voltage_p, "nwell")
    for x in range(well.left + 700, well.right - 500, 1000):
        sheet.cut("m1", x, tap + 150, "VDDH")
    well = extent(low_voltage_p, "nwell")
    sheet.rect("m1", well.left, tap, well.right, vdd_rail[1], "VDD")
    for x in range(well.left + 700, well.right - 500, 1000):
        sheet.cut("m1", x, (vdd_rail[0] + vdd_rail[1]) // 2, "VDD")

    # devices
    for group in LS_BOTTOM:
        for key in group:
            draw_device(sheet, devices[key], +1, ("VSS", base - 650), tracks, dummy)
    for group, rail in ((low_voltage_p, ("VDD", tap - 150)), (high_voltage_p, ("VDDH", tap - 150)),
                        (long_n, ("VDDH", tap + 150) if dummy else None)):
        for key in group:
            draw_device(sheet, devices[key], -1, rail, tracks, dummy)

    # coupling capacitors
    caps_y = vdd_rail[1] + 2400
    plates = ("VDD",) * 4 if dummy else ("gs", "ind", "gr", "inb")
    set_plate = capacitors(sheet, set_left, caps_y, SET_UNITS, *plates[:2], units=dummy)
    reset_plate = capacitors(sheet, reset_left, caps_y, RESET_UNITS, *plates[2:], units=dummy)
    sheet.units = {"set": (set_left, caps_y), "reset": (reset_left, caps_y)}
    tab_y = vdd_rail[1] + 300
    if dummy:
        # both plates shorted and held on VDD, where a floating plate would leave ngspice a node without a path
        rail = (vdd_rail[0] + vdd_rail[1]) // 2
        for plate, net in ((set_plate, "gs"), (reset_plate, "gr")):
            top_plate_tab(sheet, plate, columns[net], tab_y, "VDD", shorted=True)
            sheet.rect("m5", columns[net] + 600, rail - 145, columns[net] + 1000, plate.bottom, "VDD")
            sheet.stack("m2", "m5", columns[net] + 800, rail, "VDD")
    else:
        top_plate_tab(sheet, set_plate, columns["gs"], tab_y, "gs")
        top_plate_tab(sheet, reset_plate, columns["gr"], tab_y, "gr")
        bottom_plate_tab(sheet, set_plate, columns["ind"], tab_y, "ind")
        bottom_plate_tab(sheet, reset_plate, columns["inb"], tab_y, "inb")
        for net, x in columns.items():
            sheet.rect("m4", x - WIRE // 2, tracks[net] - 145, x + WIRE // 2, tab_y + 145, net)
            sheet.cut("m3", x, tracks[net], net, along="m3")
            sheet.spans.setdefault(net, []).append(x)

    # input from below on fourth metal, the row-long nets from edge to edge
    sheet.link = free_column(sheet, "m4", margin, 0, tracks["IN"] + 400)
    if not dummy:
        sheet.rect("m4", sheet.link - WIRE // 2, 0, sheet.link + WIRE // 2, tracks["IN"] + 145, "IN")
        sheet.cut("m3", sheet.link, tracks["IN"], "IN", along="m3")
        sheet.spans.setdefault("IN", []).append(sheet.link)
    for net in ("VB", "SETHU", "SETHD"):
        sheet.spans.setdefault(net, []).extend([250, width - 250])
    draw_tracks(sheet, tracks)
    sheet.width, sheet.height, sheet.tracks = width, reset_plate.top + 600, tracks
    sheet.rails = {"VSS": base - 650, "VDDH": vddh_rail, "VDD": vdd_rail}
    return sheet


def non_overlap(layout, name):
    """amrix_nov: NMOS row over its substrate tie, PMOS row under its well tie, the timer capacitor below."""
    sheet = Sheet(layout, name)
    kinds = {key: ("pmos" if key in NOV_TOP[0] else "nmos") for key in NOV_SIZES}
    devices = {key: Device(layout, key, kinds[key], NOV_SIZES[key], NOV_NETS[key], NOV_GATE_SIDES.get(key))
               for key in NOV_SIZES}
    margin = 750
    bottom_end = place_row(devices, NOV_BOTTOM, margin, 500, [])
    top_end = place_row(devices, NOV_TOP, margin, 500, [])
    width = grid(max(bottom_end, top_end) + margin)

    # timer capacitor at the bottom, then the rows and channel
    unit = nm(UNIT_UM)
    caps_y = 2000
    base = caps_y + unit + 600 + 2500
    bottom_height = max(device.height for key, device in devices.items() if kinds[key] == "nmos")
    top_height = max(device.height for key, device in devices.items() if kinds[key] == "pmos")
    # each timer ramp at an edge of the channel, a free track away from anything else
    order = ["tb", None, "NB", "upoff", "CMD", "cmdb", "cmdi", "dnm", "upm", "uph", "upq", "upbn", "updx", "upoffd",
             "upn", "dnoff", "upon", "tab", "DN", "UPB", "PB", None, "ta"]
    first_track = base + bottom_height + 840
    tracks = {net: first_track + index * TRACK_PITCH for index, net in enumerate(order) if net}
    top_base = tracks[order[-1]] + 1100
    for key, device in devices.items():
        device.y = base if kinds[key] == "nmos" else top_base
    tap = top_base + top_height + 600

    # well and implant over the PMOS row
    found = [box.moved(device.x, device.y) for key, device in devices.items() if kinds[key] == "pmos"
             for box in boxes(device.master, "nwell")]
    sheet.rect("nwell", 0, min(b.bottom for b in found), width, tap + 600)
    found = [box.moved(device.x, device.y) for key, device in devices.items() if kinds[key] == "pmos"
             for box in boxes(device.master, "psd")]
    sheet.rect("psd", min(b.left for b in found), top_base - 550, max(b.right for b in found), max(b.top for b in found))

    # rails
    tap_strip(sheet, 0, width, base - 1100, "VSS", True)
    tap_strip(sheet, 0, width, tap, "VDD", False, inset=800)

    for key, device in devices.items():
        if kinds[key] == "nmos":
            draw_device(sheet, device, +1, ("VSS", base - 650), tracks)
        else:
            draw_device(sheet, device, -1, ("VDD", tap - 150), tracks)

    # timer capacitor: bottom plate to the substrate rail, top plate up a fourth-metal column to tb
    cap_left = devices["tbsrc"].x
    plate = capacitors(sheet, cap_left, caps_y, TIMER_UNITS, "tb", "VSS")
    tab_y = plate.top + 1560
    tab = free_column(sheet, "m4", cap_left + 1000, tab_y, tracks["tb"])
    top_plate_tab(sheet, plate, tab, tab_y, "tb")
    sheet.rect("m4", tab - WIRE // 2, tab_y - 145, tab + WIRE // 2, tracks["tb"] + 145, "tb")
    sheet.cut("m3", tab, tracks["tb"], "tb", along="m3")
    sheet.spans["tb"].append(tab)
    rail = base - 950
    for x in (tab + 1500, tab + 3000):
        sheet.rect("m5", x - 200, plate.top, x + 200, rail + 145, "VSS")
        sheet.stack("m1", "m5", x, rail, "VSS")

    # outputs up to the top edge on fourth metal, ports along the channel
    sheet.exits = {}
    x = margin
    for net in ("DN", "UPB"):
        x = free_column(sheet, "m4", x, tracks[net], tap + 1000)
        sheet.rect("m4", x - WIRE // 2, tracks[net] - 145, x + WIRE // 2, tap + 1000, net)
        sheet.cut("m3", x, tracks[net], net, along="m3")
        sheet.spans[net].append(x)
        sheet.exits[net] = x
        x += COLUMN_PITCH
    for net in ("NB", "PB"):
        sheet.spans[net] += [250, width - 250]
    draw_tracks(sheet, tracks)
    sheet.width, sheet.height, sheet.tracks = width, tap + 1000, tracks
    sheet.rails = {"VSS": (base - 1250, base - 650), "VDD": (tap - 150, tap + 450)}
    return sheet


def core(layout):
    """amrix_core: the shifter row with a dummy at each end, the two non-overlap cells at its centre below it."""
    top = Sheet(layout, "amrix_core")
    up, down = shifter(layout, "amrix_ls_up", "SETHU"), shifter(layout, "amrix_ls_down", "SETHD")
    dummy = shifter(layout, "amrix_ls_dummy", dummy=True)
    nov = non_overlap(layout, "amrix_nov")
    pitch = up.width

    # rows: the non-overlap cells at the bottom, two link tracks, then the shifters
    links = {"UPB": nov.height + 600, "DN": nov.height + 600 + TRACK_PITCH}
    row_y = links["DN"] + 1000
    shared = {net: net for net in ("VB", "SETHU", "SETHD", "NB", "PB") + RAILS}
    row = [(dummy, "xdummyl", {}), (up, "xlsup", {"IN": "UPBP", "OUT": "HUPBP"}),
           (down, "xlsdp", {"IN": "DNP", "OUT": "HDNP"}), (up, "xlsun", {"IN": "UPBN", "OUT": "HUPBN"}),
           (down, "xlsdn", {"IN": "DNN", "OUT": "HDNN"}), (dummy, "xdummyr", {})]
    for index, (cell, instance, ports) in enumerate(row):
        top.place(cell, index * pitch, row_y, instance, shared | ports)
    width = len(row) * pitch
    legs = {"P": grid(pitch + (2 * pitch - nov.width) // 2)}
    legs["N"] = legs["P"] + 2 * pitch
    for leg, x in legs.items():
        top.place(nov, x, 0, "xnov" + leg.lower(), shared | {"CMD": "CMD" + leg, "DN": "DN" + leg, "UPB": "UPB" + leg})

    # The core places the coupling capacitor units of the four working shifters, counted along the row, so
    # every unit of every array lies on one grid.
    working = [(index, cell) for index, (cell, _, ports) in enumerate(row) if ports]
    for array, count in (("set", SET_UNITS), ("reset", RESET_UNITS)):
        for number in range(len(working) * count):
            index, cell = working[number // count]
            x, y = cell.units[array]
            x += index * pitch + number % count * UNIT_PITCH
            top.cell.insert(pya.CellInstArray(unit_cell(layout).cell_index(), pya.Trans(x, row_y + y)))

    # each leg: UPB to its pull-up shifter, DN to its pull-down shifter, drawn alike
    for leg, x in legs.items():
        first = (1 if leg == "P" else 3) * pitch
        for net, target in (("UPB", first + up.link), ("DN", first + pitch + down.link)):
            name = net + leg
            source = x + nov.exits[net]
            y = links[net]
            top.rect("m4", source - WIRE // 2, nov.height, source + WIRE // 2, y + 145, name)
            top.cut("m3", source, y, name, along="m3")
            top.rect("m3", min(source, target) - 250, y - WIRE // 2, max(source, target) + 250, y + WIRE // 2, name)
            top.cut("m3", target, y, name, along="m3")
            top.rect("m4", target - WIRE // 2, y - 145, target + WIRE // 2, row_y, name)

    # the non-overlap cells' shared nets and rails across the gap between them
    left, right = legs["P"] + nov.width, legs["N"]
    for net in ("NB", "PB"):
        y = nov.tracks[net]
        top.rect("m3", left - 300, y - WIRE // 2, right + 300, y + WIRE // 2, net)
    straps = pitch - 3500
    for net in ("VSS", "VDD"):
        bottom, upper = nov.rails[net]
        top.rect("m1", straps - 1000, bottom, legs["N"] + nov.width, upper, net)

    # supplies joined under the left dummy shifter
    x = straps + 1500
    vss, vdd = nov.rails["VSS"], nov.rails["VDD"]
    shifter_vss = row_y + up.rails["VSS"] - 300
    top.rect("m2", x - 300, (vss[0] + vss[1]) // 2, x + 300, shifter_vss, "VSS")
    top.cut("m1", x, (vss[0] + vss[1]) // 2, "VSS")
    top.cut("m1", x, shifter_vss, "VSS")
    x -= 1500
    vdd_y = (vdd[0] + vdd[1]) // 2
    shifter_vdd = row_y + sum(up.rails["VDD"]) // 2
    top.stack("m1", "m4", x, vdd_y, "VDD")
    top.stack("m2", "m4", x, shifter_vdd, "VDD")
    top.rect("m4", x - 300, vdd_y, x + 300, shifter_vdd, "VDD")

    # ports, each labelled once on its metal
    top.label("m3", legs["P"] + min(nov.spans["CMD"]), nov.tracks["CMD"], "CMDP")
    top.label("m3", legs["N"] + min(nov.spans["CMD"]), nov.tracks["CMD"], "CMDN")
    top.label("m3", legs["P"] + 300, nov.tracks["NB"], "NB")
    top.label("m3", legs["P"] + 300, nov.tracks["PB"], "PB")
    for net in ("VB", "SETHU", "SETHD"):
        top.label("m3", 300, row_y + up.tracks[net], net)
    for index, name in ((1, "HUPBP"), (2, "HDNP"), (3, "HUPBN"), (4, "HDNN")):
        top.label("m3", index * pitch + min(up.spans["OUT"]), row_y + up.tracks["OUT"], name)
    top.label("m1", 300, row_y + up.rails["VSS"] - 300, "VSS")
    top.label("m2", 300, row_y + sum(up.rails["VDDH"]) // 2, "VDDH")
    top.label("m2", 300, row_y + sum(up.rails["VDD"]) // 2, "VDD")
    return top


if __name__ == "__main__":
    target = globals().get("output", "build/layout/amrix_core.gds")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    drawn = core(layout)
    problems = drawn.check()
    for problem in problems:
        print(problem)
    if problems:
        raise RuntimeError(f"{len(problems)} shapes of different nets too close")
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
    box = drawn.cell.dbbox()
    print(f"{target}: {box.width():.2f} x {box.height():.2f} um")
