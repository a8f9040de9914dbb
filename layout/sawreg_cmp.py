# sawreg_cmp: preamplifier, StrongARM and SR latch, reference hold and CKR delay, drawn from the kit's SG13_dev PCells
import math

import pya

OUTPUT = globals().get("output", "build/layout/sawreg_cmp.gds")

# Device sizes as in the schematic: w and l in um, then ng fingers, or bends of a resistor
SIZES = {
    "XMB1": (1, 2, 1), "XMB2": (1, 2, 1), "XMB3": (0.5, 1, 1),
    "XMAT": (20, 2, 4), "XMAV": (16, 1, 4), "XMAR": (16, 1, 4),
    "XMBV": (3.3, 1, 1), "XMBR": (3.3, 1, 1),
    "XMEQV": (0.5, 0.13, 1), "XMEQR": (0.5, 0.13, 1),
    "XMST": (8, 0.13, 2), "XMSV": (5, 0.13, 2), "XMSR": (5, 0.13, 2),
    "XMNV": (2, 0.13, 1), "XMNR": (2, 0.13, 1),
    "XMPV": (1.5, 0.13, 1), "XMPR": (1.5, 0.13, 1),
    "XMCV": (1, 0.13, 1), "XMCR": (1, 0.13, 1), "XMCNV": (2, 0.13, 1), "XMCNR": (2, 0.13, 1),
    "XMIVN": (0.5, 0.13, 1), "XMIVP": (2, 0.13, 1),
    "XMIRN": (0.5, 0.13, 1), "XMIRP": (2, 0.13, 1),
    "XMUN1": (2, 0.13, 1), "XMUN2": (0.7, 0.13, 1), "XMUP1": (8, 0.13, 2), "XMUP2": (8, 0.13, 2),
    "XMDN1": (2, 0.13, 1), "XMDN2": (1, 0.13, 1), "XMDP1": (3, 0.13, 1), "XMDP2": (3, 0.13, 1),
    "XMEN1": (0.5, 0.13, 1), "XMEN2": (0.5, 0.13, 1), "XMEP1": (1, 0.13, 1), "XMEP2": (1, 0.13, 1),
    "XMRIN": (0.15, 0.13, 1), "XMRIP": (0.3, 0.13, 1),
    "XMPN1": (1, 0.13, 1), "XMPN2": (1, 0.13, 1), "XMPP1": (4, 0.13, 2), "XMPP2": (4, 0.13, 2),
    "XMC1N": (0.35, 0.13, 1), "XMC1P": (0.7, 0.13, 1),
    "XMD1N": (0.3, 0.13, 1), "XMD1P": (0.6, 0.13, 1),
    "XMD2N": (0.3, 0.18, 1), "XMD2P": (0.6, 0.18, 1),
    "XMD3N": (0.3, 0.18, 1), "XMD3P": (0.6, 0.18, 1),
    "XMD4N": (0.15, 0.13, 1), "XMD4P": (0.3, 0.13, 1),
    "XMD5N": (0.15, 0.13, 1), "XMD5P": (0.3, 0.13, 1),
    "XMD6N": (0.5, 0.13, 1), "XMD6P": (1, 0.13, 1),
    "XRB1": (0.5, 60, 3), "XRAV": (1, 24, 0), "XRAR": (1, 24, 0),
}
HOLD = 57.7  # side of each cmim square

# drain, gate, source
NETS = {
    "XMB1": ("bias", "bias", "VSS"), "XMB2": ("pbias", "bias", "VSS"),
    "XMB3": ("pbias", "pbias", "VIN"),
    "XMAT": ("amp_tail", "bias", "VSS"),
    "XMAV": ("amp_vref", "VOUT", "amp_tail"), "XMAR": ("amp_vout", "VREF", "amp_tail"),
    "XMBV": ("amp_vref", "pbias", "VIN"), "XMBR": ("amp_vout", "pbias", "VIN"),
    "XMEQV": ("amp_vout", "equalize_n", "amp_vref"), "XMEQR": ("amp_vref", "equalize_n", "amp_vout"),
    "XMST": ("sa_tail", "CLK", "VSS"),
    "XMSV": ("node_vout", "amp_vout", "sa_tail"), "XMSR": ("node_vref", "amp_vref", "sa_tail"),
    "XMNV": ("sa_vout", "sa_vref", "node_vout"), "XMNR": ("sa_vref", "sa_vout", "node_vref"),
    "XMPV": ("sa_vout", "sa_vref", "VIN"), "XMPR": ("sa_vref", "sa_vout", "VIN"),
    "XMCV": ("sa_vout", "CLK", "VIN"), "XMCR": ("sa_vref", "CLK", "VIN"),
    "XMCNV": ("node_vout", "CLK", "VIN"), "XMCNR": ("node_vref", "CLK", "VIN"),
    "XMIVN": ("high_vout", "sa_vout", "VSS"), "XMIVP": ("high_vout", "sa_vout", "VIN"),
    "XMIRN": ("high_vref", "sa_vref", "VSS"), "XMIRP": ("high_vref", "sa_vref", "VIN"),
    "XMUN1": ("UP", "high_vout", "VSS"), "XMUN2": ("UP", "up_n", "VSS"),
    "XMUP1": ("up_series", "high_vout", "VIN"), "XMUP2": ("UP", "up_n", "up_series"),
    "XMDN1": ("up_n", "high_vref", "VSS"), "XMDN2": ("up_n", "UP", "VSS"),
    "XMDP1": ("dn_series", "high_vref", "VIN"), "XMDP2": ("up_n", "UP", "dn_series"),
    "XMEN1": ("equalize_n", "high_vout", "VSS"), "XMEN2": ("equalize_n", "high_vref", "VSS"),
    "XMEP1": ("eq_series", "high_vout", "VIN"), "XMEP2": ("equalize_n", "high_vref", "eq_series"),
    "XMRIN": ("reset", "RST_N", "VSS"), "XMRIP": ("reset", "RST_N", "VIN"),
    "XMPN1": ("PEN", "up_n", "VSS"), "XMPN2": ("PEN", "reset", "VSS"),
    "XMPP1": ("pen_series", "reset", "VIN"), "XMPP2": ("PEN", "up_n", "pen_series"),
    "XMC1N": ("clock_n", "CLK", "VSS"), "XMC1P": ("clock_n", "CLK", "VIN"),
    "XMD1N": ("delay1", "clock_n", "VSS"), "XMD1P": ("delay1", "clock_n", "VIN"),
    "XMD2N": ("delay2", "delay1", "VSS"), "XMD2P": ("delay2", "delay1", "VIN"),
    "XMD3N": ("delay3", "delay2", "VSS"), "XMD3P": ("delay3", "delay2", "VIN"),
    "XMD4N": ("delay4", "delay3", "VSS"), "XMD4P": ("delay4", "delay3", "VIN"),
    "XMD5N": ("delay5", "delay4", "VSS"), "XMD5P": ("delay5", "delay4", "VIN"),
    "XMD6N": ("CKR", "delay5", "VSS"), "XMD6P": ("CKR", "delay5", "VIN"),
}
RESISTOR_NETS = {"XRAV": ("amp_vref", "VIN"), "XRAR": ("amp_vout", "VIN"), "XRB1": ("bias", "VIN")}

# Widest finger in the latch rows. Wider devices are folded, and LVS merges the fingers.
FINGER_N, FINGER_P = 2.5, 4.0

# The latch is drawn in columns, each an NMOS device under a PMOS one with their diffusion
# columns aligned, so that a shared gate is a poly strip and a shared drain a Metal1 strip
# across the gap between the rows. The columns stand mirrored about the axis, vout side left,
# listed from the axis out, with XMST alone on the axis.
CENTRE_N = "XMST"
CLUSTER = ([("XMEN1", "XMEP1"), ("XMSV", "XMCNV"), ("XMNV", "XMPV"), (None, "XMCV"),
            ("XMIVN", "XMIVP"), ("XMUN2", "XMUP2"), ("XMUN1", "XMUP1")],
           [("XMEN2", "XMEP2"), ("XMSR", "XMCNR"), ("XMNR", "XMPR"), (None, "XMCR"),
            ("XMIRN", "XMIRP"), ("XMDN2", "XMDP2"), ("XMDN1", "XMDP1")])
# The StrongARM's inputs are contacted on the far side of the row and drop on Metal4 to the
# preamplifier's channel, so that the preamplifier's outputs never enter the latch's tracks.
FAR_GATES = {"XMSV", "XMSR"}
# PEN gate and reset inverter right of the cluster, clock inverter and CKR chain left of it,
# both from the cluster outward
LOGIC = [("XMPN1", "XMPP2"), ("XMPN2", "XMPP1"), ("XMRIN", "XMRIP")]
CHAIN = [("XMC1N", "XMC1P")] + [(f"XMD{k}N", f"XMD{k}P") for k in range(1, 7)]

# Tracks over the NMOS row, from its terminals down, and over the PMOS row, from its terminals
# up. A net joined across the gap needs a track on one side only. The chain (left), the
# cluster and the logic (right) share tracks. The latch nodes change track at the axis, so
# that each has the same drops and neighbours, with no track of the cluster between them.
# The inverter outputs lie on the NMOS side, away from their inputs.
TRACKS_N = ["high_vout high_vref RST_N", "sa_tail PEN", "node_vout equalize_n node_vref reset",
            "up_n"]
TRACKS_P = ["CKR clock_n sa_vout< sa_vref>", "delay4 delay1", "delay5 delay2 sa_vref< sa_vout>",
            "delay3 up_series eq_series dn_series pen_series", "UP", "CLK"]
# Preamplifier channel from its row up, the outputs changing track at the axis as well
PREAMP_TRACKS = ["amp_vout< amp_vref>", "VIN< VIN>", "amp_vref< amp_vout>", "pbias", "amp_tail",
                 "VOUT", "VREF", "bias", "equalize_n"]
SPLIT = {"sa_vout", "sa_vref", "amp_vout", "amp_vref", "VIN"}
LEFT_PINS, RIGHT_PINS, OWN_PINS = ["CLK", "CKR"], ["RST_N"], ["UP", "PEN"]
# tracks that change at the axis, the first net of each pair on a Metal3 jog and the second on
# a Metal4 bridge over it, tracks drawn as mirror images, and tracks of one length
CROSSING = [("sa_vout", "sa_vref"), ("amp_vout", "amp_vref")]
MIRRORED = [("node_vout", "node_vref"), ("high_vout", "high_vref"), ("up_series", "dn_series"),
            ("sa_vout<", "sa_vref>"), ("sa_vref<", "sa_vout>"),
            ("amp_vout<", "amp_vref>"), ("amp_vref<", "amp_vout>")]
ALIKE = [("VOUT", "VREF")]

# preamplifier row from the pair outward: an NWell island of equalizer and bleed each side,
# the tail in two halves, then the bias devices
ISLANDS = (["XMEQV", "XMBR", "XMB3"], ["XMEQR", "XMBV"])
BIAS_N = ["XMB2", "XMB1"]

GAP = 0.2
REGION = 0.6
# NMOS to PMOS Activ across the latch's gap, room for both rows' gate contacts
GAP_NP = 1.25
# first track from a latch row's terminals, and from the preamplifier's, the shortest drops
# that meet M2.d
FIRST, EDGE = 0.65, 0.8
PITCH = 0.5
# The far gates lie at least this deep under the NMOS row's terminals, below its last track.
FAR_EDGE = FIRST + (len(TRACKS_N) - 1) * PITCH + 0.125

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0),
    "Metal5": (67, 0), "pSD": (14, 0), "NWell": (31, 0), "TopMetal1": (126, 0),
}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(x1, y1, x2, y2))


def cut(name, x, y):
    box(top, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pcell(kind, **params):
    return layout.create_cell(kind, "SG13_dev", params)


def via(cell, lower, x, y):
    # lower metal 0.2 x 0.29 under the cut and upper metal the same, as the via_stack PCell draws
    upper = {"Metal1": "Metal2", "Metal2": "Metal3", "Metal3": "Metal4"}[lower]
    box(cell, {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}[lower],
        x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, lower, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(cell, upper, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def drop(x, y, track):
    """Metal2 from a row's terminal to its track, running 0.145 um past the via."""
    cut("Via1", x, y)
    box(top, "Metal2", x - 0.1, min(y, track) - 0.145, x + 0.1, max(y, track) + 0.145)
    cut("Via2", x, track)


METAL4 = []


def line4(net, x1, y1, x2, y2):
    # every Metal4 shape is kept, so that two nets' lines that meet stop the script
    METAL4.append((net, pya.DBox(x1, y1, x2, y2)))
    box(top, "Metal4", x1, y1, x2, y2)


def riser(x, y, track, upward, net):
    """A via stack at a terminal with its Metal2 and Metal3 pads, and a Metal4 line to a track."""
    for name in ("Via1", "Via2", "Via3"):
        cut(name, x, y)
    low, high = (y - 0.145, y + 0.6) if upward else (y - 0.6, y + 0.145)
    for name in ("Metal2", "Metal3"):
        box(top, name, x - 0.1, low, x + 0.1, high)
    line4(net, x - 0.1, min(y, track) - 0.145, x + 0.1, max(y, track) + 0.145)
    cut("Via3", x, track)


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


def folded(size, widest):
    w, l, ng = size
    return w, l, max(ng, math.ceil(w / widest - 1e-6))


def transistor(name, kind, w, l, ng, drain, gate, source, rail, far=False, contact=True):
    """One device with its gates joined below the Activ (above it if far), contacted beside it,
    and a Metal1 landing on each diffusion column off the rail, where the routing puts its Via1.
    Returns the cell, its width, its terminals (x, y, net, gate or not), its far gate (x, y, net) if any, its rail columns (x, y at the far
    edge, half width) and its first finger in its own frame, where the channel lies below."""
    cell = layout.create_cell(name)
    device = pcell(kind, w=f"{w:.4g}u", l=f"{l:.4g}u", ng=ng)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    columns = shapes_of(device, "Metal1")
    fingers = shapes_of(device, "GatPoly")

    # gate bar and its contact
    pad = columns[-1].center().x + 0.65
    terminals, ties, far_gate = [], [], []
    if far:
        edge = max(w / ng, FAR_EDGE)
        box(cell, "GatPoly", fingers[0].left, edge + 0.17, pad + 0.15, edge + 0.48)
        for finger in fingers:
            box(cell, "GatPoly", finger.left, finger.top - 0.01, finger.right, edge + 0.2)
        box(cell, "Cont", pad - 0.08, edge + 0.25, pad + 0.08, edge + 0.41)
        box(cell, "Metal1", pad - 0.15, edge + 0.17, pad + 0.15, edge + 0.49)
        box(cell, "Via1", pad - 0.095, edge + 0.235, pad + 0.095, edge + 0.425)
        box(cell, "Metal2", pad - 0.1, edge + 0.185, pad + 0.1, edge + 0.475)
        far_gate.append((pad, edge + 0.33, gate))
    elif not contact:
        box(cell, "GatPoly", fingers[0].left, -0.48, fingers[-1].right, -0.17)
        for finger in fingers:
            box(cell, "GatPoly", finger.left, -0.2, finger.right, finger.bottom + 0.01)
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
            terminals.append((pad, -0.33, gate, True))

    for k, column in enumerate(columns):
        x = column.center().x
        net = source if k % 2 == 0 else drain
        if net == rail:
            ties.append((x, column.top - 0.1, column.width() / 2))
            continue
        box(cell, "Metal1", x - 0.105, -0.16, x + 0.105, 0.295)
        terminals.append((x, 0.15, net, False))
    height = max(w / ng, 0.3)
    return cell, pad + 0.15, terminals, far_gate, ties, height, (fingers[0].left, fingers[0].right)


WIDTHS = {}


def transistor_width(kind, size):
    # footprint of a device before it is placed, from a scratch copy of its PCell
    if (kind, size) not in WIDTHS:
        w, l, ng = size
        scratch = pcell(kind, w=f"{w:.4g}u", l=f"{l:.4g}u", ng=ng)
        WIDTHS[kind, size] = shapes_of(scratch, "Metal1")[-1].center().x + 0.8
    return WIDTHS[kind, size]


class Row:
    """Devices of one kind side by side along a channel, which flip puts above them. Columns
    on the rail run away from the channel to the row's tap strip."""

    def __init__(self, kind, base, flip, rail, widest):
        self.kind, self.base, self.flip, self.rail, self.widest = kind, base, flip, rail, widest
        self.terminals, self.far, self.ties = [], [], []
        self.height, self.extent = 0.0, [1e9, -1e9]

    def place(self, name, size, nets, x, mirror, far=False, contact=True):
        """Places a device with its left edge at x and returns its terminals, each [x, y, net,
        gate or not, joined across the gap], and its first finger."""
        cell, width, terminals, far_gate, ties, height, finger = transistor(
            name, self.kind, *size, *nets, self.rail, far, contact)
        dx = x + width if mirror else x
        sx, sy = (-1 if mirror else 1), (-1 if self.flip else 1)
        code = {(1, 1): pya.DTrans.R0, (-1, 1): pya.DTrans.M90,
                (1, -1): pya.DTrans.M0, (-1, -1): pya.DTrans.R180}[sx, sy]
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(code, dx, self.base)))
        placed = [[dx + sx * tx, self.base + sy * ty, net, gate, False]
                  for tx, ty, net, gate in terminals]
        self.terminals += placed
        for tx, ty, net in far_gate:
            self.far.append((dx + sx * tx, self.base + sy * ty, net))
        for tx, ty, half in ties:
            self.ties.append((dx + sx * tx, self.base + sy * ty, half))
        self.height = max(self.height, height)
        self.extent = [min(self.extent[0], x), max(self.extent[1], x + width)]
        return placed, sorted((dx + sx * finger[0], dx + sx * finger[1]))

    def size(self, name):
        return folded(SIZES[name], self.widest)

    def width(self, name):
        return transistor_width(self.kind, self.size(name))

    def put(self, name, x, mirror=False):
        return self.place(name, self.size(name), NETS[name], x, mirror, name in FAR_GATES,
                          name != CENTRE_N)

    def leftward(self, names, cursor):
        for name in names:
            cursor -= self.width(name)
            self.put(name, cursor)
            cursor -= GAP
        return cursor

    def tie(self, y):
        for x, edge, half in self.ties:
            box(top, "Metal1", x - half, min(edge, y), x + half, max(edge, y))


def column_width(pair):
    return max(row.width(name) for row, name in ((nmos, pair[0]), (pmos, pair[1])) if name)


def column(pair, x, mirror):
    """An NMOS device under a PMOS one from left edge x, both against the same side so that their
    diffusion columns line up. A gate net they share is joined by a poly strip across the gap,
    and a diffusion net they share in one column by a Metal1 strip. Returns the width."""
    rows = [(nmos, pair[0]), (pmos, pair[1])]
    width = column_width(pair)
    placed = [row.put(name, x + width - row.width(name) if mirror else x, mirror) if name else None
              for row, name in rows]
    if None in placed:
        return width
    (lower, finger), (upper, _) = placed
    for bottom in lower:
        for top_terminal in upper:
            if bottom[2] != top_terminal[2] or bottom[3] != top_terminal[3]:
                continue
            if bottom[3]:
                box(top, "GatPoly", finger[0], 0.17, finger[1], GAP_NP - 0.17)
            elif abs(bottom[0] - top_terminal[0]) < 0.01:
                box(top, "Metal1", bottom[0] - 0.105, 0.16, bottom[0] + 0.105, GAP_NP - 0.16)
            else:
                continue
            bottom[4] = top_terminal[4] = True
    return width


def common_centroid(row, first, second, axis):
    """Both devices in two units each, ABBA, with a shorted one-finger dummy at each end and
    every gate the same way round, centred on axis. Returns the group's x extent."""
    w, l, ng = SIZES[first]
    unit = (w / 2, l, ng // 2) if ng % 2 == 0 else (w / 2, l, ng)
    dummy = (unit[0] / unit[2], l, 1)
    names = [f"{first}D", first, second, second, first, f"{second}D"]
    sizes = [dummy] + [unit] * 4 + [dummy]
    widths = [transistor_width(row.kind, size) for size in sizes]
    lefts = [sum(widths[:k]) + k * GAP for k in range(len(names))]
    # the Activ of each device is centred (width - 0.65) / 2 from its left edge
    centre = sum(x + (width - 0.65) / 2 for x, width in zip(lefts, widths)) / len(names)
    start = axis - centre
    for index, (name, size, x) in enumerate(zip(names, sizes, lefts)):
        row.place(f"{name}_{index}", size, NETS.get(name, ("VSS",) * 3), start + x, False)
    return start, start + lefts[-1] + widths[-1]


def island(row, names, cursor, outward):
    """PMOS devices in an NWell of their own, from cursor away from the axis, with a plain tie
    at the outer end that drops to VIN like a terminal. Returns the cursor beyond the NWell."""
    edges = []
    for name in names:
        width = row.width(name)
        x = cursor - width if outward < 0 else cursor
        row.put(name, x, outward > 0)
        # the Activ lies on the far side of the gate contact
        edges += [x, x + width - 0.65] if outward < 0 else [x + 0.65, x + width]
        cursor += outward * (width + GAP)
    tie = cursor - 0.4 if outward < 0 else cursor + 0.1
    height = row.height
    y = row.base
    box(top, "Activ", tie, y - height, tie + 0.3, y)
    contact = y - 0.07
    while contact - 0.16 > y - height + 0.07:
        box(top, "Cont", tie + 0.07, contact - 0.16, tie + 0.23, contact)
        contact -= 0.36
    box(top, "Metal1", tie + 0.02, y - height + 0.02, tie + 0.28, y)
    row.terminals.append([tie + 0.15, y - 0.15, "VIN", False, False])
    edges += [tie, tie + 0.3]
    well = (min(edges) - 0.31, max(edges) + 0.31)
    box(top, "NWell", well[0], y - height - 0.31, well[1], y + 0.31)
    return well[0] - GAP if outward < 0 else well[1] + GAP


def crossing(ys, spans, first, second):
    """first jogs on Metal3 at the axis from the lower of its two tracks to the upper one, and
    second goes over it on a Metal4 bridge the other way."""
    low, high = sorted((ys[first + "<"], ys[first + ">"]))
    box(top, "Metal3", axis - 0.1, low - 0.1, axis + 0.1, high + 0.1)
    spans[first + "<"].append(axis)
    spans[first + ">"].append(axis)
    left, right = axis - 0.9, axis + 0.9
    spans[second + "<"].append(left)
    spans[second + ">"].append(right)
    y_left, y_right = ys[second + "<"], ys[second + ">"]
    cut("Via3", left, y_left)
    cut("Via3", right, y_right)
    line4(second, left - 0.145, y_left - 0.1, right + 0.1, y_left + 0.1)
    line4(second, right - 0.1, min(y_left, y_right) - 0.145, right + 0.1,
          max(y_left, y_right) + 0.145)
    for net, y in ys.items():
        xs = spans.get(net)
        if low < y < high and xs and min(xs) - 0.3 < axis + 0.31 and max(xs) + 0.3 > axis - 0.31:
            raise ValueError(f"{net} runs through the jog of {first} at the axis")


top = layout.create_cell("sawreg_cmp")
axis = 0.0

# Latch rows: the NMOS row hangs below the gap and the PMOS row stands above it, each with its
# tracks over it
nmos = Row("nmos", 0.0, True, "VSS", FINGER_N)
pmos = Row("pmos", GAP_NP, False, "VIN", FINGER_P)
# XMST has no contact beside it. Its gate rises in poly on the axis to a contact under the
# PMOS row, so that CLK reaches both halves of the latch alike.
width = nmos.width(CENTRE_N)
nmos.put(CENTRE_N, axis - (width - 0.65) / 2)
half = (width + 0.65) / 2
box(top, "GatPoly", axis - 0.075, 0.17, axis + 0.075, GAP_NP - 0.17)
box(top, "GatPoly", axis - 0.15, GAP_NP - 0.48, axis + 0.15, GAP_NP - 0.17)
box(top, "Cont", axis - 0.08, GAP_NP - 0.41, axis + 0.08, GAP_NP - 0.25)
box(top, "Metal1", axis - 0.15, GAP_NP - 0.49, axis + 0.15, GAP_NP - 0.17)
pmos.terminals.append([axis, GAP_NP - 0.33, NETS[CENTRE_N][1], True, False])
cursor = axis - half - GAP
for pair in CLUSTER[0]:
    cursor -= column(pair, cursor - column_width(pair), False) + GAP
cursor -= REGION - GAP
for pair in CHAIN:
    cursor -= column(pair, cursor - column_width(pair), False) + GAP
cursor = axis + half + GAP
for pair in CLUSTER[1]:
    cursor += column(pair, cursor, True) + GAP
cursor += REGION - GAP
for pair in LOGIC:
    cursor += column(pair, cursor, True) + GAP

# Preamplifier row under the latch's tap strip, with its own channel above it
depth = max(nmos.height, FAR_EDGE)
strip_latch = -depth - 1.2
levels_a = [line.split() for line in PREAMP_TRACKS]
base_a = -depth - 1.3 - EDGE - (len(levels_a) - 1) * PITCH
preamp_y = {net: base_a + EDGE + k * PITCH for k, level in enumerate(levels_a) for net in level}
pair_size = SIZES["XMAV"]
finger_a = pair_size[0] / pair_size[2]
preamp = Row("nmos", base_a, True, "VSS", finger_a)
wells = Row("pmos", base_a, True, None, finger_a)
pair_left, pair_right = common_centroid(preamp, "XMAV", "XMAR", axis)
w, l, ng = SIZES["XMAT"]
# the tail in two halves with the schematic's fingers
tail = (w / 2, l, ng // 2) if ng % 2 == 0 else (w / 2, l, ng)
tail_width = transistor_width("nmos", tail)
cursor = island(wells, ISLANDS[0], pair_left - GAP, -1)
preamp.place("XMAT_L", tail, NETS["XMAT"], cursor - tail_width, False)
preamp.leftward(BIAS_N, cursor - tail_width - GAP)
cursor = island(wells, ISLANDS[1], pair_right + GAP, 1)
preamp.place("XMAT_R", tail, NETS["XMAT"], cursor, True)
strip_preamp = base_a - max(preamp.height, wells.height) - 1.2

# Load resistors under the preamplifier, each with its inner end under the StrongARM input it
# feeds, so that one Metal4 line joins both to the output's track. The folded bias resistor
# lies below them, centred.
gates = {net: x for x, _, net in nmos.far}
band = strip_preamp - 1.2
risers, resistors = [], [axis, axis]
for name, rotation, target in (("XRAR", pya.DTrans.R90, gates["amp_vout"]),
                               ("XRAV", pya.DTrans.R270, gates["amp_vref"]),
                               ("XRB1", pya.DTrans.R270, None)):
    w, l, bends = SIZES[name]
    body = pcell("rhigh", w=f"{w:g}u", l=f"{l:g}u", b=bends)
    outline = body.dbbox().transformed(pya.DTrans(rotation, 0, 0))
    ends = [b.transformed(pya.DTrans(rotation, 0, 0)).center() for b in shapes_of(body, "Metal1")]
    if target is None:
        dx, dy = axis - outline.center().x, band - 3.0 - outline.top
    else:
        inner = (max if target < axis else min)(ends, key=lambda point: point.x)
        dx, dy = target - inner.x, band - outline.top
    # on the 5 nm grid, as every shape must be
    trans = pya.DTrans(rotation, round(dx * 200) / 200, round(dy * 200) / 200)
    top.insert(pya.DCellInstArray(body.cell_index(), trans))
    outline = body.dbbox().transformed(trans)
    resistors = [min(resistors[0], outline.left), max(resistors[1], outline.right)]
    ends = [b.transformed(trans).center() for b in shapes_of(body, "Metal1")]
    ends.sort(key=lambda point: (abs(point.x - axis), -point.y))
    if abs(ends[0].x - ends[1].x) < 1.0:
        # both ends of a folded resistor face the same way: the lower one steps outward
        lower = min(ends, key=lambda point: point.y)
        upper = max(ends, key=lambda point: point.y)
        side = -1 if lower.x < axis else 1
        step = lower.x + side * 1.2
        resistors = [min(resistors[0], step - 0.3), max(resistors[1], step + 0.3)]
        box(top, "Metal1", min(lower.x, step) - 0.145, lower.y - 0.13,
            max(lower.x, step) + 0.145, lower.y + 0.13)
        ends = [upper, pya.DPoint(step, lower.y)]
    for point, net in zip(ends, RESISTOR_NETS[name]):
        risers.append((point.x, point.y, net))
tap_lower = outline.bottom - 1.8 - 0.6

rows = [nmos.extent, pmos.extent, preamp.extent, wells.extent]
left = min(extent[0] for extent in rows + [resistors])
right = max(extent[1] for extent in rows)
x_supply, x_vin, x_vout, x_vref = left - 1.0, left - 1.5, left - 2.0, left - 2.8
x_vin_right = right + 1.0
x_pins = min(nmos.extent[0], pmos.extent[0]) - 1.0
x_end = max(nmos.extent[1], pmos.extent[1]) + 1.0


def channel_net(net, x):
    return net + ("<" if x < axis else ">") if net in SPLIT else net


# Latch tracks: Metal2 from each terminal over its own row, or a Metal4 riser across the gap
# to the other row's track where the net is not joined there already
levels_n = [line.split() for line in TRACKS_N]
levels_p = [line.split() for line in TRACKS_P]
zone_y = {net: -FIRST - k * PITCH for k, level in enumerate(levels_n) for net in level}
zone_y.update({net: GAP_NP + FIRST + k * PITCH for k, level in enumerate(levels_p) for net in level})
lower_side = {net for level in levels_n for net in level}
spans = {net: [] for net in zone_y}
for row, below in ((nmos, True), (pmos, False)):
    for x, y, net, _, joined in row.terminals:
        key = channel_net(net, x)
        if key not in zone_y:
            raise ValueError(f"{net} has no track in the latch")
        if (key in lower_side) == below:
            drop(x, y, zone_y[key])
        elif joined:
            continue
        else:
            riser(x, y, zone_y[key], below, net)
        spans[key].append(x)

# preamplifier channel: Metal2 up from its row, the StrongARM's inputs down on Metal4 and the
# resistors' risers up on Metal4
preamp_spans = {net: [] for net in preamp_y}
for x, y, net, _, _ in preamp.terminals + wells.terminals:
    key = channel_net(net, x)
    drop(x, y, preamp_y[key])
    preamp_spans[key].append(x)
for x, y, net in nmos.far:
    key = channel_net(net, x)
    riser(x, y, preamp_y[key], False, net)
    preamp_spans[key].append(x)
for x, y, net in risers:
    key = channel_net(net, x)
    riser(x, y, preamp_y[key], True, net)
    preamp_spans[key].append(x)

crossing(zone_y, spans, *CROSSING[0])
crossing(preamp_y, preamp_spans, *CROSSING[1])

# equalize_n straight down the axis from the latch's tracks to the preamplifier's
cut("Via3", axis, zone_y["equalize_n"])
cut("Via3", axis, preamp_y["equalize_n"])
line4("equalize_n", axis - 0.1, preamp_y["equalize_n"] - 0.145, axis + 0.1,
      zone_y["equalize_n"] + 0.145)
spans["equalize_n"].append(axis)
preamp_spans["equalize_n"].append(axis)

for index, (first, box_first) in enumerate(METAL4):
    for second, box_second in METAL4[index + 1:]:
        if first != second and box_first.enlarged(0.21, 0.21).overlaps(box_second):
            raise ValueError(f"Metal4 of {first} meets Metal4 of {second}")

# pins at the track ends, and the tracks on to the supply and input straps
pins = {}
for net in LEFT_PINS + RIGHT_PINS:
    pins[net] = x_pins if net in LEFT_PINS else x_end
    spans[net].append(pins[net])
for net in OWN_PINS:
    pins[net] = min(spans[net])
preamp_spans["VIN<"].append(x_vin)
preamp_spans["VIN>"].append(x_vin_right)
preamp_spans["VOUT"].append(x_vout)
preamp_spans["VREF"].append(x_vref)

# mirrored pairs, with only the outer ends of those that change track at the axis, and pairs
# of one length
for table in (spans, preamp_spans):
    for first, second in MIRRORED:
        if first in table:
            a, b = table[first], table[second]
            outer = [min(min(a), 2 * axis - max(b)), max(max(b), 2 * axis - min(a))]
            inner = [] if first.endswith("<") else \
                [max(max(a), 2 * axis - min(b)), min(min(b), 2 * axis - max(a))]
            a += outer[:1] + inner[:1]
            b += outer[1:] + inner[1:]
    for pair in ALIKE:
        if all(net in table for net in pair):
            ends = [x for net in pair for x in (min(table[net]), max(table[net]))]
            for net in pair:
                table[net] += [min(ends), max(ends)]

# Nets that share a track must leave Metal3 space between them, each running 0.3 um past its
# last drop.
for table, lines in ((spans, levels_n + levels_p), (preamp_spans, levels_a)):
    for level in lines:
        ends = sorted((min(table[net]), max(table[net]), net) for net in level)
        for (_, end, first), (start, _, second) in zip(ends, ends[1:]):
            if start - end < 0.6 + 0.21:
                raise ValueError(f"{first} and {second} overlap on their shared track")
for ys, xs_of in ((zone_y, spans), (preamp_y, preamp_spans)):
    for net, xs in xs_of.items():
        y = ys[net]
        box(top, "Metal3", min(xs) - 0.3, y - 0.1, max(xs) + 0.3, y + 0.1)
for net, end in pins.items():
    y = zone_y[net]
    pin(top, "Metal3", net, end - 0.3, y - 0.1, end + 0.3, y + 0.1)

# taps: ptap strips under both NMOS rows and over the capacitors, and a plain one in the NWell
# over the PMOS row (the ntap1 PCell's nBuLay meets NBL.b against the wide NWell)
tap_n = GAP_NP + pmos.height + 0.8
tap_left, tap_right = x_vref - 1.0, max(x_vin_right, x_end) + 0.5
hold_centres = [axis - 2.1 - HOLD / 2, axis + 2.1 + HOLD / 2]
for y, x1, x2 in ((strip_latch, tap_left, tap_right), (strip_preamp, tap_left, tap_right),
                  (tap_lower, min(tap_left, hold_centres[0] - HOLD / 2 - 1.0),
                   max(tap_right, hold_centres[1] + HOLD / 2 + 1.0))):
    length = round(x2 - x1 - 0.2, 2)
    strip = pcell("ptap1", w=f"{length:.4g}u", l="0.6u")
    top.insert(pya.DCellInstArray(strip.cell_index(), pya.DTrans(x1 + 0.1, y)))
    box(top, "Metal1", x1 + 0.18, y + 0.08, x2 - 0.18, y + 0.52)
nmos.tie(strip_latch + 0.3)
preamp.tie(strip_preamp + 0.3)
pmos.tie(tap_n + 0.5)

box(top, "Activ", tap_left + 0.1, tap_n, tap_right - 0.1, tap_n + 1.0)
x = tap_left + 0.25
while x + 0.16 < tap_right - 0.25:
    box(top, "Cont", x, tap_n + 0.42, x + 0.16, tap_n + 0.58)
    x += 0.36
box(top, "Metal1", tap_left + 0.18, tap_n + 0.3, tap_right - 0.18, tap_n + 0.7)
box(top, "NWell", tap_left - 0.2, GAP_NP - 0.7, tap_right + 0.2, tap_n + 1.4)
box(top, "pSD", pmos.extent[0] - 0.3, GAP_NP - 0.5, pmos.extent[1] + 0.3,
    GAP_NP + pmos.height + 0.35)

# supply straps: the three ptap strips joined at the left end, and each half of the
# preamplifier's VIN track up to the NWell tap
box(top, "Metal2", x_supply - 0.1, tap_lower + 0.15, x_supply + 0.1, strip_latch + 0.45)
for y in (tap_lower + 0.3, strip_preamp + 0.3, strip_latch + 0.3):
    via(top, "Metal1", x_supply, y)
for x, net in ((x_vin, "VIN<"), (x_vin_right, "VIN>")):
    y = preamp_y[net]
    cut("Via2", x, y)
    box(top, "Metal2", x - 0.1, y - 0.145, x + 0.1, tap_n + 0.65)
    via(top, "Metal1", x, tap_n + 0.5)
pin(top, "Metal1", "VSS", tap_left + 0.2, tap_lower + 0.1, tap_left + 1.0, tap_lower + 0.5)
pin(top, "Metal1", "VIN", tap_left + 0.2, tap_n + 0.3, tap_left + 1.0, tap_n + 0.7)

# VOUT and VREF leave the channel alike at the left end, VREF on to the hold capacitor
y_drop = band - 2.2
for net, x in (("VOUT", x_vout), ("VREF", x_vref)):
    y = preamp_y[net]
    box(top, "Metal2", x - 0.1, y_drop - 0.2, x + 0.1, y + 0.145)
    cut("Via2", x, y)
    pin(top, "Metal2", net, x - 0.1, y_drop - 0.2, x + 0.1, y_drop + 0.2)
stack = pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
top.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(x_vref, y_drop)))

# hold capacitor, two cmim squares under the rows, centred on the axis, each bottom plate to
# the lower VSS strip
hold = pcell("cmim", w=f"{HOLD:g}u", l=f"{HOLD:g}u")
cap_top = tap_lower - 2.0
cap_y = cap_top - HOLD - 0.6
cap_x = [x - HOLD / 2 for x in hold_centres]
for x in cap_x:
    top.insert(pya.DCellInstArray(hold.cell_index(), pya.DTrans(x, cap_y)))
    box(top, "Metal5", x + HOLD / 2 - 1.0, cap_top - 0.1, x + HOLD / 2 + 1.0, tap_lower + 0.3)
    base = pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=4, vn_rows=1)
    top.insert(pya.DCellInstArray(base.cell_index(), pya.DTrans(x + HOLD / 2, tap_lower + 0.3)))
# VREF on TopMetal1 down the left end and across both top plates
bar = cap_y + HOLD / 2
box(top, "TopMetal1", x_vref - 1.0, bar - 2.0, x_vref + 1.0, y_drop + 1.0)
box(top, "TopMetal1", x_vref - 1.0, bar - 2.0, cap_x[1] + 3.0, bar + 2.0)

layout.write(OUTPUT)
