# sawreg_cmp: comparator, reference hold and CKR delay, drawn from the kit's SG13_dev PCells
import pya

OUTPUT = globals().get("output", "build/layout/sawreg_cmp.gds")

# Device sizes as in the schematic: w and l in um, then ng fingers, or bends of a resistor
SIZES = {
    "XMC1N": (0.35, 0.13, 1), "XMC1P": (1.4, 0.13, 1),
    "XMT1": (0.45, 0.13, 1),
    "XMB1": (1, 2, 1), "XMAT": (16, 2, 8),
    "XMAV": (16, 1, 8), "XMAR": (16, 1, 8),
    "XMIV": (2, 0.26, 2), "XMIR": (2, 0.26, 2),
    "XMPRV": (1, 0.13, 1), "XMPRR": (1, 0.13, 1),
    "XMT2": (4, 0.13, 1),
    "XMLPV": (3, 0.13, 1), "XMLPR": (3, 0.13, 1),
    "XMLNV": (1.5, 0.26, 1), "XMLNR": (1.5, 0.26, 1),
    "XMRV": (1, 0.26, 1), "XMRR": (1, 0.26, 1),
    "XMOVN": (0.5, 0.13, 1), "XMOVP": (1, 0.13, 1),
    "XMORN": (0.5, 0.13, 1), "XMORP": (1, 0.13, 1),
    "XMUPP": (2, 0.13, 1), "XMUPN": (1, 0.13, 1),
    "XMUNP": (2, 0.13, 1), "XMUNN": (1, 0.13, 1),
    "XMKUN": (0.15, 0.3, 1), "XMKUP": (0.15, 0.3, 1),
    "XMKDN": (0.15, 0.3, 1), "XMKDP": (0.15, 0.3, 1),
    "XMRIN": (0.15, 0.13, 1), "XMRIP": (0.3, 0.13, 1),
    "XMPEP1": (4, 0.13, 1), "XMPEP2": (4, 0.13, 1),
    "XMPEN1": (1.5, 0.13, 1), "XMPEND": (1.5, 0.13, 1), "XMPEN2": (1.5, 0.13, 1),
    "XMKPN": (0.15, 0.3, 1), "XMKPP1": (0.15, 0.13, 1), "XMKPP2": (0.15, 0.3, 1),
    "XMD1N": (0.9, 0.13, 1), "XMD1P": (1.8, 0.13, 1),
    "XMD2N": (0.3, 0.18, 1), "XMD2P": (0.6, 0.18, 1),
    "XMD3N": (0.3, 0.18, 1), "XMD3P": (0.6, 0.18, 1),
    "XMD4N": (0.5, 0.13, 1), "XMD4P": (1, 0.13, 1),
    "XRAV": (1, 30, 0), "XRAR": (1, 30, 0), "XRB1": (0.5, 66, 3),
}
HOLD = 57.7  # side of each cmim square

# drain, gate, source
NETS = {
    "XMC1N": ("clock_n", "CLK", "VSS"), "XMC1P": ("clock_n", "CLK", "VIN"),
    "XMT1": ("tail", "CLK", "VSS"),
    "XMB1": ("bias", "bias", "VSS"), "XMAT": ("amp_tail", "bias", "VSS"),
    "XMAV": ("amp_vref", "VOUT", "amp_tail"), "XMAR": ("amp_vout", "VREF", "amp_tail"),
    "XMIV": ("fn_vout", "amp_vout", "tail"), "XMIR": ("fn_vref", "amp_vref", "tail"),
    "XMPRV": ("fn_vout", "CLK", "VIN"), "XMPRR": ("fn_vref", "CLK", "VIN"),
    "XMT2": ("tail2", "clock_n", "VIN"),
    "XMLPV": ("win_vout", "win_vref", "tail2"), "XMLPR": ("win_vref", "win_vout", "tail2"),
    "XMLNV": ("win_vout", "win_vref", "VSS"), "XMLNR": ("win_vref", "win_vout", "VSS"),
    "XMRV": ("win_vout", "fn_vout", "VSS"), "XMRR": ("win_vref", "fn_vref", "VSS"),
    "XMOVN": ("lose_vout", "win_vout", "VSS"), "XMOVP": ("lose_vout", "win_vout", "VIN"),
    "XMORN": ("lose_vref", "win_vref", "VSS"), "XMORP": ("lose_vref", "win_vref", "VIN"),
    "XMUPP": ("UP", "lose_vref", "VIN"), "XMUPN": ("UP", "win_vout", "VSS"),
    "XMUNP": ("up_n", "lose_vout", "VIN"), "XMUNN": ("up_n", "win_vref", "VSS"),
    "XMKUN": ("UP", "up_n", "VSS"), "XMKUP": ("UP", "up_n", "VIN"),
    "XMKDN": ("up_n", "UP", "VSS"), "XMKDP": ("up_n", "UP", "VIN"),
    "XMRIN": ("reset", "RST_N", "VSS"), "XMRIP": ("reset", "RST_N", "VIN"),
    "XMPEP1": ("pen_series", "reset", "VIN"), "XMPEP2": ("PEN", "lose_vref", "pen_series"),
    "XMPEN1": ("PEN", "win_vout", "VSS"), "XMPEND": ("VSS", "win_vref", "VSS"),
    "XMPEN2": ("PEN", "reset", "VSS"), "XMKPN": ("PEN", "up_n", "VSS"),
    "XMKPP1": ("keep_series", "reset", "VIN"), "XMKPP2": ("PEN", "up_n", "keep_series"),
    "XMD1N": ("delay1", "clock_n", "VSS"), "XMD1P": ("delay1", "clock_n", "VIN"),
    "XMD2N": ("delay2", "delay1", "VSS"), "XMD2P": ("delay2", "delay1", "VIN"),
    "XMD3N": ("delay3", "delay2", "VSS"), "XMD3P": ("delay3", "delay2", "VIN"),
    "XMD4N": ("CKR", "delay3", "VSS"), "XMD4P": ("CKR", "delay3", "VIN"),
}
# rhigh ends, inner and outer
RESISTOR_NETS = {"XRAV": ("amp_vref", "VIN"), "XRAR": ("amp_vout", "VIN"), "XRB1": ("bias", "VIN")}

# Drawn units where they differ from the schematic's fingers. The pairs are split into these
# units for the common centroid, and LVS merges them again. The preamplifier's fingers are 4 um
# wide rather than 2 um, which halves the length of its row and of the tracks along it.
UNITS = {"XMAV": (8, 1, 2), "XMAR": (8, 1, 2), "XMIV": (1, 0.26, 1), "XMIR": (1, 0.26, 1)}
DRAWN = {"XMAT": (16, 2, 4), "XMT1D": SIZES["XMT1"]}
# The dynamic stage's gates are contacted on the far side of the row and drop on Metal4 to the
# preamplifier's channel, so that its outputs never enter the main channel.
FAR_GATES = {"XMIV", "XMIR"}

# Core rows about the pairs' axis, each left entry mirrored by the right one. XMT1D is a shorted
# copy of the tail switch that keeps the wings alike.
CORE_N_LEFT = ["XMRV", "XMLNV", "XMT1D"]
CORE_N_RIGHT = ["XMRR", "XMLNR", "XMT1"]
CORE_P = "XMT2"
CORE_P_LEFT = ["XMLPV", "XMPRV"]
CORE_P_RIGHT = ["XMLPR", "XMPRR"]

# Logic left of the core, from the latch outputs outward
LOGIC_N = ["XMOVN", "XMORN", "XMUPN", "XMUNN", "XMPEN1", "XMPEND", "XMKUN", "XMKDN", "XMKPN",
           "XMPEN2", "XMRIN"]
LOGIC_P = ["XMOVP", "XMORP", "XMUNP", "XMUPP", "XMKUP", "XMKDP", "XMPEP2", "XMPEP1", "XMKPP2",
           "XMKPP1", "XMRIP"]

# clock inverter and CKR chain right of the core, each NMOS under its PMOS
CHAIN = [("XMC1N", "XMC1P"), ("XMD1N", "XMD1P"), ("XMD2N", "XMD2P"), ("XMD3N", "XMD3P"),
         ("XMD4N", "XMD4P")]

# Channel between the rows, its tracks listed from the NMOS side. Nets of different groups
# share a track. In the core the dynamic stage's outputs lie side by side between the latch
# nodes, so that each of the four has the same kind of neighbours, and the tail and CLK lie
# further out. The supplies need no track, because every source on a rail runs on
# Metal1 to its tap strip.
TRACKS = ["tail PEN delay1", "lose_vout delay2", "win_vout", "fn_vout UP", "fn_vref RST_N",
          "win_vref", "lose_vref delay3", "up_n CKR", "CLK reset", "tail2 pen_series keep_series",
          "clock_n"]
# The preamplifier's own channel, listed from its row up. VIN lies between the outputs, so
# that they do not load each other.
PREAMP_TRACKS = ["amp_tail", "VOUT", "VREF", "bias", "amp_vout", "VIN", "amp_vref"]
RIGHT_PINS = ["CLK", "CKR"]
LEFT_PINS = ["RST_N"]
OWN_PINS = ["UP", "PEN"]
# nets whose tracks run the same length
ALIKE = [("fn_vout", "fn_vref"), ("win_vout", "win_vref"), ("VOUT", "VREF")]

GAP = 0.2
# first track from the row's terminals, the shortest drop that meets M2.d and M4.d
EDGE = 0.8
PITCH = 0.8
PREAMP_PITCH = 0.9

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0),
    "Metal5": (67, 0), "pSD": (14, 0), "NWell": (31, 0), "TopMetal1": (126, 0),
}
VIA_LAYER = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(x1, y1, x2, y2))


def pcell(kind, **params):
    return layout.create_cell(kind, "SG13_dev", params)


def via(cell, lower, x, y):
    # lower metal 0.2 x 0.29 under the cut and upper metal the same, as the via_stack PCell draws
    upper = {"Metal1": "Metal2", "Metal2": "Metal3", "Metal3": "Metal4"}[lower]
    box(cell, VIA_LAYER[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, lower, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(cell, upper, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def riser(x, y, track, upward, cuts=("Via2", "Via3")):
    """A via stack at a terminal with its Metal2 and Metal3 pads, and a Metal4 line to a track."""
    for name in cuts:
        box(top, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    low, high = (y - 0.145, y + 0.6) if upward else (y - 0.6, y + 0.145)
    for name in ("Metal2", "Metal3"):
        box(top, name, x - 0.1, low, x + 0.1, high)
    box(top, "Metal4", x - 0.1, min(y, track) - 0.145, x + 0.1, max(y, track) + 0.145)
    box(top, "Via3", x - 0.095, track - 0.095, x + 0.095, track + 0.095)


def pin(cell, name, text, x1, y1, x2, y2):
    number, _ = LAYERS[name]
    cell.shapes(layout.layer(number, 2)).insert(pya.DBox(x1, y1, x2, y2))
    cell.shapes(layout.layer(number, 25)).insert(pya.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))


def shapes_of(cell, name):
    index = layout.find_layer(*LAYERS[name])
    found = {}
    for shape in cell.each_shape(index):
        found[shape.dbbox().left, shape.dbbox().bottom] = shape.dbbox()
    return sorted(found.values(), key=lambda b: b.left)


def drawn(name):
    return DRAWN.get(name, SIZES.get(name))


def nets_of(name):
    return NETS.get(name, ("VSS", "VSS", "VSS"))


def transistor(name, kind, w, l, ng, drain, gate, source, rail, far=False):
    """One device with its gates joined below the Activ (above it if far), contacted beside it,
    and a Via1 on each diffusion column off the rail. Returns the cell, its x extent, its Via1s
    (x, y, net), its far gate (x, y, net) if any and its rail columns (x, y at the far edge, half
    width) in its own frame, where the channel lies below."""
    cell = layout.create_cell(name)
    device = pcell(kind, w=f"{w:.4g}u", l=f"{l:.4g}u", ng=ng)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    columns = shapes_of(device, "Metal1")
    fingers = shapes_of(device, "GatPoly")

    # gate bar and its contact
    pad = columns[-1].center().x + 0.65
    terminals, ties, far_gate = [], [], []
    if far:
        edge = w / ng
        box(cell, "GatPoly", fingers[0].left, edge + 0.17, pad + 0.15, edge + 0.48)
        for finger in fingers:
            box(cell, "GatPoly", finger.left, finger.top - 0.01, finger.right, edge + 0.2)
        box(cell, "Cont", pad - 0.08, edge + 0.25, pad + 0.08, edge + 0.41)
        box(cell, "Metal1", pad - 0.15, edge + 0.17, pad + 0.15, edge + 0.49)
        box(cell, "Via1", pad - 0.095, edge + 0.235, pad + 0.095, edge + 0.425)
        box(cell, "Metal2", pad - 0.1, edge + 0.185, pad + 0.1, edge + 0.475)
        far_gate.append((pad, edge + 0.33, gate))
    else:
        box(cell, "GatPoly", fingers[0].left, -0.48, pad + 0.15, -0.17)
        for finger in fingers:
            box(cell, "GatPoly", finger.left, -0.2, finger.right, finger.bottom + 0.01)
        box(cell, "Cont", pad - 0.08, -0.41, pad + 0.08, -0.25)
        box(cell, "Metal1", pad - 0.15, -0.49, pad + 0.15, -0.17)
        if gate == rail:
            # a dummy: its gate is strapped on Metal1 to the last column, on the rail too
            last = columns[-1]
            box(cell, "Metal1", last.left, -0.49, pad + 0.15, -0.17)
            box(cell, "Metal1", last.left, -0.49, last.right, last.bottom + 0.2)
        else:
            box(cell, "Via1", pad - 0.095, -0.425, pad + 0.095, -0.235)
            box(cell, "Metal2", pad - 0.1, -0.475, pad + 0.1, -0.185)
            terminals.append((pad, -0.33, gate))

    for k, column in enumerate(columns):
        x = column.center().x
        net = source if k % 2 == 0 else drain
        if net == rail:
            ties.append((x, column.top - 0.1, column.width() / 2))
            continue
        box(cell, "Metal1", x - 0.105, -0.16, x + 0.105, 0.295)
        box(cell, "Via1", x - 0.095, 0.055, x + 0.095, 0.245)
        box(cell, "Metal2", x - 0.1, 0.005, x + 0.1, 0.295)
        terminals.append((x, 0.15, net))
    height = max(w / ng, 0.3)
    return cell, (0.0, pad + 0.15), terminals, far_gate, ties, height


WIDTHS = {}


def transistor_width(kind, size):
    # footprint of a device before it is placed, from a scratch copy of its PCell
    if (kind, size) not in WIDTHS:
        w, l, ng = size
        scratch = pcell(kind, w=f"{w:.4g}u", l=f"{l:.4g}u", ng=ng)
        WIDTHS[kind, size] = shapes_of(scratch, "Metal1")[-1].center().x + 0.8
    return WIDTHS[kind, size]


class Row:
    """Devices of one kind side by side along the channel, which flip puts above them. Columns
    on the rail run away from the channel to the row's tap strip."""

    def __init__(self, kind, base, flip, rail):
        self.kind, self.base, self.flip, self.rail = kind, base, flip, rail
        self.terminals, self.far, self.ties = [], [], []
        self.height, self.extent = 0.0, [1e9, -1e9]

    def place(self, name, size, nets, x, mirror, far=False):
        cell, (left, right), terminals, far_gate, ties, height = transistor(
            name, self.kind, *size, *nets, self.rail, far)
        # x is the device's left edge in the row
        dx = x + right if mirror else x - left
        sx, sy = (-1 if mirror else 1), (-1 if self.flip else 1)
        code = {(1, 1): pya.DTrans.R0, (-1, 1): pya.DTrans.M90,
                (1, -1): pya.DTrans.M0, (-1, -1): pya.DTrans.R180}[sx, sy]
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(code, dx, self.base)))
        for tx, ty, net in terminals:
            self.terminals.append((dx + sx * tx, self.base + sy * ty, net))
        for tx, ty, net in far_gate:
            self.far.append((dx + sx * tx, self.base + sy * ty, net))
        for tx, ty, half in ties:
            self.ties.append((dx + sx * tx, self.base + sy * ty, half))
        self.height = max(self.height, height)
        self.extent = [min(self.extent[0], x), max(self.extent[1], x + right - left)]
        return right - left

    def width(self, name):
        return transistor_width(self.kind, drawn(name))

    def wings(self, axis, half, left_names, right_names):
        cursor = self.leftward(left_names, axis - half - GAP)
        right = axis + half + GAP
        for name in right_names:
            right += self.place(name, drawn(name), nets_of(name), right, True) + GAP
        return cursor, right

    def leftward(self, names, cursor):
        for name in names:
            width = self.width(name)
            self.place(name, drawn(name), nets_of(name), cursor - width, False)
            cursor -= width + GAP
        return cursor

    def tie(self, y):
        for x, edge, half in self.ties:
            box(top, "Metal1", x - half, min(edge, y), x + half, max(edge, y))


def common_centroid(row, first, second, axis=None):
    """Both devices unit by unit, ABBA, with a shorted one-finger dummy at each end and every
    gate the same way round, centred on axis (or from x = 0). Returns the axis and the half
    width."""
    w, l, ng = SIZES[first]
    unit = UNITS[first]
    count = round(w / unit[0])
    dummy = (unit[0] / unit[2], l, 1)
    names = [f"{first}D"] + [name for k in range(count)
                             for name in ((first, second) if k % 2 == 0 else (second, first))]
    names.append(f"{second}D")
    sizes = [dummy] + [unit] * (2 * count) + [dummy]
    widths = [transistor_width(row.kind, size) for size in sizes]
    lefts = [sum(widths[:k]) + k * GAP for k in range(len(names))]
    # the Activ of each device is centred (width - 0.65) / 2 from its left edge
    centre = sum(x + (width - 0.65) / 2 for x, width in zip(lefts, widths)) / len(names)
    start = 0.0 if axis is None else axis - centre
    for index, (name, size, x) in enumerate(zip(names, sizes, lefts)):
        nets = NETS.get(name, ("VSS", "VSS", "VSS"))
        row.place(f"{name}_{index}", size, nets, start + x, False, name in FAR_GATES)
    end = lefts[-1] + widths[-1]
    return start + centre, max(centre, end - centre)


top = layout.create_cell("sawreg_cmp")

# NMOS row, hanging below the channel: the dynamic stage's pair, the latch, the logic and
# the chain
nmos = Row("nmos", 0.0, True, "VSS")
axis, half = common_centroid(nmos, "XMIV", "XMIR")
left_n, right_n = nmos.wings(axis, half, CORE_N_LEFT, CORE_N_RIGHT)

# PMOS row above the channel
levels = [line.split() for line in TRACKS]
tracks = [net for level in levels for net in level]
# 0.2 um more on the PMOS side, where an NMOS drop to the last track would come within M2.b of
# the PMOS gate contact above it
base_p = 2 * EDGE + (len(levels) - 1) * PITCH + 0.2
pmos = Row("pmos", base_p, False, "VIN")
width = pmos.width(CORE_P)
centre_left = axis - (width - 0.65) / 2
pmos.place(CORE_P, drawn(CORE_P), NETS[CORE_P], centre_left, False)
half = max(axis - centre_left, centre_left + width - axis)
left_p, right_p = pmos.wings(axis, half, CORE_P_LEFT, CORE_P_RIGHT)

# logic left of the core and the clock chain right of it
cursor = min(left_n, left_p)
nmos.leftward(LOGIC_N, cursor)
pmos.leftward(LOGIC_P, cursor)
cursor = max(right_n, right_p)
for name_n, name_p in CHAIN:
    width = max(nmos.place(name_n, SIZES[name_n], NETS[name_n], cursor, True),
                pmos.place(name_p, SIZES[name_p], NETS[name_p], cursor, True))
    cursor += width + GAP

# preamplifier row under the NMOS row, on the same axis, with its own channel between them
strip_upper = -nmos.height - 1.2
base_a = strip_upper - 0.9 - 1.1 - (len(PREAMP_TRACKS) - 1) * PREAMP_PITCH
preamp_y = {net: base_a + 1.1 + k * PREAMP_PITCH for k, net in enumerate(PREAMP_TRACKS)}
preamp = Row("nmos", base_a, True, "VSS")
_, half = common_centroid(preamp, "XMAV", "XMAR", axis)
preamp.wings(axis, half, ["XMAT", "XMB1"], [])
strip_preamp = base_a - preamp.height - 1.2

# Load resistors either side of the axis, their preamplifier ends inward, and the folded bias
# resistor under the outer end of XRAV. Each end rises on Metal4 to its track.
band = strip_preamp - 1.2
risers, extent = [], [axis, axis]
for name, rotation, side in (("XRAV", pya.DTrans.R270, -1), ("XRAR", pya.DTrans.R90, 1),
                             ("XRB1", pya.DTrans.R270, -1)):
    w, l, bends = SIZES[name]
    body = pcell("rhigh", w=f"{w:g}u", l=f"{l:g}u", b=bends)
    dy = band if name != "XRB1" else band - 1.4 - 1.8
    if rotation == pya.DTrans.R90:
        dy -= w
    trans = pya.DTrans(rotation, axis + side * (1.5 + l) if side > 0 else axis - 1.5 - l, dy)
    if name == "XRB1":
        # 2 um in from the outer end of XRAV, so that the risers of the two stay apart
        trans = pya.DTrans(rotation, 0, dy)
        trans = pya.DTrans(rotation, extent[0] + 2.0 - body.dbbox().transformed(trans).left, dy)
    top.insert(pya.DCellInstArray(body.cell_index(), trans))
    box_all = body.dbbox().transformed(trans)
    extent = [min(extent[0], box_all.left), max(extent[1], box_all.right)]
    ends = [b.transformed(trans).center() for b in shapes_of(body, "Metal1")]
    ends.sort(key=lambda point: (abs(point.x - axis), -point.y))
    inner, outer = RESISTOR_NETS[name]
    first, second = ends
    if abs(first.x - second.x) < 1.0:
        # both ends of the folded resistor face the same way: the lower one steps outward
        lower = min(ends, key=lambda point: point.y)
        upper = max(ends, key=lambda point: point.y)
        step = lower.x + side * 1.2
        extent = [min(extent[0], step - 0.3), max(extent[1], step + 0.3)]
        box(top, "Metal1", min(lower.x, step) - 0.145, lower.y - 0.13,
            max(lower.x, step) + 0.145, lower.y + 0.13)
        risers += [(upper.x, upper.y, inner), (step, lower.y, outer)]
    else:
        risers += [(first.x, first.y, inner), (second.x, second.y, outer)]

tap_lower = band - 1.4 - 1.8 - 2.94 - 1.8 - 0.6

left = min(nmos.extent[0], pmos.extent[0], preamp.extent[0], extent[0])
right = max(nmos.extent[1], pmos.extent[1], preamp.extent[1], extent[1])
x_supply, x_vin, x_vout, x_vref, x_pins = left - 1.0, left - 1.5, left - 2.0, left - 2.8, left - 4.0
x_end = right + 1.0

# channel: Metal2 up from the NMOS row and Metal4 down from the PMOS row onto Metal3 tracks,
# so that the two rows' drops never meet
track_y = {net: EDGE + k * PITCH for k, level in enumerate(levels) for net in level}
for x, y, net in nmos.terminals:
    ty = track_y[net]
    box(top, "Metal2", x - 0.1, min(y, ty) - 0.145, x + 0.1, max(y, ty) + 0.145)
    box(top, "Via2", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
for x, y, net in pmos.terminals:
    riser(x, y, track_y[net], True)
spans = {net: [x for x, _, n in nmos.terminals + pmos.terminals if n == net] for net in tracks}

# preamplifier channel: Metal2 up from its row, and the resistors' Metal4 risers
for x, y, net in preamp.terminals:
    ty = preamp_y[net]
    box(top, "Metal2", x - 0.1, min(y, ty) - 0.145, x + 0.1, max(y, ty) + 0.145)
    box(top, "Via2", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
preamp_spans = {net: [x for x, _, n in preamp.terminals if n == net] for net in PREAMP_TRACKS}
for x, y, net in risers:
    riser(x, y, preamp_y[net], True, ("Via1", "Via2", "Via3"))
    preamp_spans[net].append(x)

# the dynamic stage's gates, down on Metal4 across the tap strip
for x, y, net in nmos.far:
    riser(x, y, preamp_y[net], False)
    preamp_spans[net].append(x)

# pins at the track ends
pins = {}
for net in RIGHT_PINS + LEFT_PINS:
    end = x_end if net in RIGHT_PINS else x_pins
    spans[net].append(end)
    pins[net] = end
for net in OWN_PINS:
    pins[net] = min(spans[net])
preamp_spans["VIN"].append(x_vin)
preamp_spans["VOUT"].append(x_vout)
preamp_spans["VREF"].append(x_vref)

# VOUT and VREF tracks run the same length, and so do those of the latch nodes and of the
# dynamic stage's outputs
for table in (spans, preamp_spans):
    for pair in ALIKE:
        if all(net in table for net in pair):
            ends = [x for net in pair for x in (min(table[net]), max(table[net]))]
            for net in pair:
                table[net] += [min(ends), max(ends)]

# Nets that share a track must leave Metal3 space between them, each running 0.3 um past its
# last drop.
for level in levels:
    ends = sorted((min(spans[net]), max(spans[net]), net) for net in level)
    for (_, end, first), (start, _, second) in zip(ends, ends[1:]):
        if start - end < 0.6 + 0.21:
            raise ValueError(f"{first} and {second} overlap on their shared track")

for ys, xs_of in ((track_y, spans), (preamp_y, preamp_spans)):
    for net, xs in xs_of.items():
        y = ys[net]
        box(top, "Metal3", min(xs) - 0.3, y - 0.1, max(xs) + 0.3, y + 0.1)
for net, end in pins.items():
    y = track_y[net]
    pin(top, "Metal3", net, end - 0.3, y - 0.1, end + 0.3, y + 0.1)

# taps: ptap strips under each NMOS row and over the capacitors, and a plain one in the NWell
# over the PMOS row (the ntap1 PCell's nBuLay meets NBL.b against the wide NWell)
tap_n = base_p + pmos.height + 0.8
tap_left, tap_right = x_pins, x_end
hold_centres = [axis - 1.5 - HOLD / 2 - 0.6, axis + 1.5 + 0.6 + HOLD / 2]
for y, x1, x2 in ((strip_upper, tap_left, tap_right), (strip_preamp, tap_left, tap_right),
                  (tap_lower, min(tap_left, hold_centres[0] - 2.0),
                   max(tap_right, hold_centres[1] + 2.0))):
    length = round(x2 - x1 - 0.2, 2)
    strip = pcell("ptap1", w=f"{length:.4g}u", l="0.6u")
    top.insert(pya.DCellInstArray(strip.cell_index(), pya.DTrans(x1 + 0.1, y)))
    box(top, "Metal1", x1 + 0.18, y + 0.08, x2 - 0.18, y + 0.52)
nmos.tie(strip_upper + 0.3)
preamp.tie(strip_preamp + 0.3)
pmos.tie(tap_n + 0.5)

box(top, "Activ", tap_left + 0.1, tap_n, tap_right - 0.1, tap_n + 1.0)
x = tap_left + 0.25
while x + 0.16 < tap_right - 0.25:
    box(top, "Cont", x, tap_n + 0.42, x + 0.16, tap_n + 0.58)
    x += 0.36
box(top, "Metal1", tap_left + 0.18, tap_n + 0.3, tap_right - 0.18, tap_n + 0.7)
box(top, "NWell", tap_left - 0.2, base_p - 0.7, tap_right + 0.2, tap_n + 1.4)
box(top, "pSD", left - 0.3, base_p - 0.5, right + 0.3, base_p + pmos.height + 0.35)

# supply drops at the left end: the three ptap strips joined, and VIN from the preamplifier's
# track up to the NWell tap
box(top, "Metal2", x_supply - 0.1, tap_lower + 0.15, x_supply + 0.1, strip_upper + 0.45)
for y in (tap_lower + 0.3, strip_preamp + 0.3, strip_upper + 0.3):
    via(top, "Metal1", x_supply, y)
y_vin = preamp_y["VIN"]
box(top, "Via2", x_vin - 0.095, y_vin - 0.095, x_vin + 0.095, y_vin + 0.095)
box(top, "Metal2", x_vin - 0.1, y_vin - 0.145, x_vin + 0.1, tap_n + 0.65)
via(top, "Metal1", x_vin, tap_n + 0.5)
pin(top, "Metal1", "VSS", tap_left + 0.2, tap_lower + 0.1, tap_left + 1.0, tap_lower + 0.5)
pin(top, "Metal1", "VIN", tap_left + 0.2, tap_n + 0.3, tap_left + 1.0, tap_n + 0.7)

# VOUT and VREF leave the channel alike beside the preamplifier, VREF on to the hold capacitor
y_drop = tap_lower + 2.5
for net, x in (("VOUT", x_vout), ("VREF", x_vref)):
    y = preamp_y[net]
    box(top, "Metal2", x - 0.1, y_drop - 0.2, x + 0.1, y + 0.145)
    box(top, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    pin(top, "Metal2", net, x - 0.1, y_drop - 0.2, x + 0.1, y_drop + 0.2)
stack = pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
top.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(x_vref, y_drop)))

# hold capacitor, two cmim squares under the rows, centred on the pair's axis
hold = pcell("cmim", w=f"{HOLD:g}u", l=f"{HOLD:g}u")
cap_top = tap_lower - 2.0
cap_y = cap_top - HOLD - 0.6
cap_x = [x - HOLD / 2 for x in hold_centres]
for x in cap_x:
    # bottom plate to the lower VSS strip
    top.insert(pya.DCellInstArray(hold.cell_index(), pya.DTrans(x, cap_y)))
    box(top, "Metal5", x + HOLD / 2 - 1.0, cap_top - 0.1, x + HOLD / 2 + 1.0, tap_lower + 0.3)
    base = pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=4, vn_rows=1)
    top.insert(pya.DCellInstArray(base.cell_index(), pya.DTrans(x + HOLD / 2, tap_lower + 0.3)))
box(top, "TopMetal1", x_vref - 1.0, cap_y + HOLD - 3.0, x_vref + 1.0, y_drop + 1.0)
box(top, "TopMetal1", cap_x[0] + HOLD - 3.0, cap_y + HOLD / 2 - 2.0, cap_x[1] + 3.0, cap_y + HOLD / 2 + 2.0)

layout.write(OUTPUT)
