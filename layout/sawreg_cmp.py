# sawreg_cmp: comparator, reference hold and CKR delay, drawn from the kit's SG13_dev PCells
import pya

OUTPUT = globals().get("output", "build/layout/sawreg_cmp.gds")

# Device sizes as in the schematic: w and l in um, then ng fingers, or bends of a resistor
SIZES = {
    "XMC1N": (0.35, 0.13, 1), "XMC1P": (1.4, 0.13, 1),
    "XMT1": (0.45, 0.13, 1),
    "XMB1": (1, 2, 1), "XMAT": (8, 2, 4),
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
    "XRAV": (1, 30, 0), "XRAR": (1, 30, 0), "XRB1": (0.5, 27, 3),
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

# Rows, from the pair's axis outward. Each entry on the left has its mirror image on the right.
NMOS_LEFT = ["XMLNV", "XMRV", "XMOVN", "XMPEN1", "XMUPN", "XMKUN", "XMKDN", "XMKPN", "XMPEN2", "XMRIN"]
NMOS_RIGHT = ["XMLNR", "XMRR", "XMORN", "XMPEND", "XMUNN", "XMT1"]
PMOS_CENTRE = "XMT2"
PMOS_LEFT = ["XMLPV", "XMPRV", "XMOVP", "XMUNP", "XMKUP", "XMKDP", "XMPEP2", "XMPEP1", "XMKPP2", "XMKPP1", "XMRIP"]
PMOS_RIGHT = ["XMLPR", "XMPRR", "XMORP", "XMUPP"]

# clock inverter and CKR chain beyond the right wings, each NMOS under its PMOS
CHAIN = [("XMC1N", "XMC1P"), ("XMD1N", "XMD1P"), ("XMD2N", "XMD2P"), ("XMD3N", "XMD3P"),
         ("XMD4N", "XMD4P")]

# One channel between the rows, its tracks listed from the NMOS side. Nets that lie apart
# share a track. The preamplifier's outputs lie next to the NMOS row, away from the clocks,
# and the two halves of the latch nest about VSS, so that each side has the same kind of
# neighbours.
TRACKS = ["amp_vout", "amp_vref", "tail RST_N", "UP delay3", "PEN delay1", "up_n CKR", "lose_vout",
          "fn_vout", "win_vout", "VSS", "win_vref", "fn_vref", "lose_vref", "reset delay2",
          "CLK", "clock_n", "VIN", "keep_series pen_series tail2"]
# The preamplifier's own channel, listed from its row up
PREAMP_TRACKS = ["VOUT", "VREF", "amp_tail", "bias", "VSS", "amp_vout", "amp_vref", "VIN"]
RIGHT_PINS = ["CLK", "CKR"]
LEFT_PINS = ["RST_N"]
OWN_PINS = ["UP", "PEN"]

GAP = 0.35
PITCH = 0.5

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


def transistor(name, kind, w, l, ng, drain, gate, source):
    """One device with its gates joined below the Activ, contacted beside it, and a Via1 on each
    diffusion column. Returns the cell, its x extent and its Via1s (x, y, net) in its own frame,
    where the channel lies below."""
    cell = layout.create_cell(name)
    device = pcell(kind, w=f"{w:.4g}u", l=f"{l:.4g}u", ng=ng)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    columns = shapes_of(device, "Metal1")
    fingers = shapes_of(device, "GatPoly")

    # gate bar and its contact
    pad = columns[-1].center().x + 0.65
    box(cell, "GatPoly", fingers[0].left, -0.48, pad + 0.15, -0.17)
    for finger in fingers:
        box(cell, "GatPoly", finger.left, -0.2, finger.right, finger.bottom + 0.01)
    box(cell, "Cont", pad - 0.08, -0.41, pad + 0.08, -0.25)
    box(cell, "Metal1", pad - 0.15, -0.49, pad + 0.15, -0.17)
    box(cell, "Via1", pad - 0.095, -0.425, pad + 0.095, -0.235)
    box(cell, "Metal2", pad - 0.1, -0.475, pad + 0.1, -0.185)
    terminals = [(pad, -0.33, gate)]

    for k, column in enumerate(columns):
        x = column.center().x
        box(cell, "Metal1", x - 0.105, -0.16, x + 0.105, 0.295)
        box(cell, "Via1", x - 0.095, 0.055, x + 0.095, 0.245)
        box(cell, "Metal2", x - 0.1, 0.005, x + 0.1, 0.295)
        terminals.append((x, 0.15, source if k % 2 == 0 else drain))
    height = max(w / ng, 0.3)
    return cell, (0.0, pad + 0.15), terminals, height


class Row:
    """Devices of one kind side by side along the channel, which flip puts above them."""

    def __init__(self, kind, base, flip):
        self.kind, self.base, self.flip = kind, base, flip
        self.terminals, self.height, self.extent = [], 0.0, [1e9, -1e9]

    def place(self, name, size, nets, x, mirror):
        cell, (left, right), terminals, height = transistor(name, self.kind, *size, *nets)
        # x is the device's left edge in the row
        dx = x + right if mirror else x - left
        sx, sy = (-1 if mirror else 1), (-1 if self.flip else 1)
        code = {(1, 1): pya.DTrans.R0, (-1, 1): pya.DTrans.M90,
                (1, -1): pya.DTrans.M0, (-1, -1): pya.DTrans.R180}[sx, sy]
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(code, dx, self.base)))
        for tx, ty, net in terminals:
            self.terminals.append((dx + sx * tx, self.base + sy * ty, net))
        self.height = max(self.height, height)
        self.extent = [min(self.extent[0], x), max(self.extent[1], x + right - left)]
        return right - left

    def wings(self, axis, half, left_names, right_names):
        cursor = axis - half - GAP
        for name in left_names:
            width = transistor_width(name)
            self.place(name, SIZES[name], NETS[name], cursor - width, False)
            cursor -= width + GAP
        cursor = axis + half + GAP
        for name in right_names:
            cursor += self.place(name, SIZES[name], NETS[name], cursor, True) + GAP
        return cursor


WIDTHS = {}


def transistor_width(name, size=None):
    # footprint of a device before it is placed, from a scratch copy of its PCell
    key = name if size is None else size
    if key not in WIDTHS:
        w, l, ng = SIZES[name] if size is None else size
        scratch = pcell("pmos" if name in [PMOS_CENTRE] + PMOS_LEFT + PMOS_RIGHT else "nmos",
                        w=f"{w:.4g}u", l=f"{l:.4g}u", ng=ng)
        WIDTHS[key] = shapes_of(scratch, "Metal1")[-1].center().x + 0.8
    return WIDTHS[key]


def common_centroid(row, first, second, axis=None):
    """Both devices finger by finger, ABBA, with a shorted dummy at each end and every gate
    the same way round, centred on axis (or from x = 0). LVS merges the fingers again and
    drops the dummies. Returns the axis and the half width."""
    w, l, ng = SIZES[first]
    finger = (w / ng, l, 1)
    width = transistor_width(first, finger)
    names = [f"{first}D"] + [name for k in range(ng)
                             for name in ((first, second) if k % 2 == 0 else (second, first))]
    names.append(f"{second}D")
    start = 0.0 if axis is None else axis - (ng + 0.5) * (width + GAP) - (width - 0.65) / 2
    for index, name in enumerate(names):
        nets = NETS.get(name, ("VSS", "VSS", "VSS"))
        row.place(f"{name}_{index}", finger, nets, start + index * (width + GAP), False)
    centre = start + (ng + 0.5) * (width + GAP) + (width - 0.65) / 2
    end = start + (2 * ng + 2) * (width + GAP) - GAP
    return centre, max(centre - start, end - centre)


top = layout.create_cell("sawreg_cmp")

# NMOS row, hanging below the channel, about the second stage's pair
nmos = Row("nmos", 0.0, True)
axis, half = common_centroid(nmos, "XMIV", "XMIR")
end_n = nmos.wings(axis, half, NMOS_LEFT, NMOS_RIGHT)

# PMOS row above the channel
levels = [line.split() for line in TRACKS]
tracks = [net for level in levels for net in level]
base_p = 2 * 1.1 + (len(levels) - 1) * PITCH
pmos = Row("pmos", base_p, False)
width = transistor_width(PMOS_CENTRE)
centre_left = axis - (width - 0.65) / 2
pmos.place(PMOS_CENTRE, SIZES[PMOS_CENTRE], NETS[PMOS_CENTRE], centre_left, False)
half = max(axis - centre_left, centre_left + width - axis)
cursor = max(end_n, pmos.wings(axis, half, PMOS_LEFT, PMOS_RIGHT))
for name_n, name_p in CHAIN:
    width = max(nmos.place(name_n, SIZES[name_n], NETS[name_n], cursor, True),
                pmos.place(name_p, SIZES[name_p], NETS[name_p], cursor, True))
    cursor += width + GAP

# preamplifier row under the NMOS row, on the same axis, with its own channel between them
strip_upper = -nmos.height - 1.2
base_a = strip_upper - 0.9 - 1.1 - (len(PREAMP_TRACKS) - 1) * PITCH
preamp_y = {net: base_a + 1.1 + k * PITCH for k, net in enumerate(PREAMP_TRACKS)}
preamp = Row("nmos", base_a, True)
_, half = common_centroid(preamp, "XMAV", "XMAR", axis)
preamp.wings(axis, half, ["XMAT"], ["XMB1"])

# Load resistors either side of the axis, their preamplifier ends inward, and the bias
# resistor below them. Each end rises on Metal4 to its track.
band = base_a - preamp.height - 1.8
risers, extent = [], [axis, axis]
for name, rotation, side in (("XRAV", pya.DTrans.R270, -1), ("XRAR", pya.DTrans.R90, 1),
                             ("XRB1", pya.DTrans.R270, -1)):
    w, l, bends = SIZES[name]
    body = pcell("rhigh", w=f"{w:g}u", l=f"{l:g}u", b=bends)
    dy = band if name != "XRB1" else band - 1.4 - 1.8
    if rotation == pya.DTrans.R90:
        dy -= w
    trans = pya.DTrans(rotation, axis + side * (1.5 + l) if side > 0 else axis - 1.5 - l, dy)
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
track_y = {net: 1.1 + k * PITCH for k, level in enumerate(levels) for net in level}
for x, y, net in nmos.terminals:
    ty = track_y[net]
    box(top, "Metal2", x - 0.1, min(y, ty) - 0.145, x + 0.1, max(y, ty) + 0.145)
    box(top, "Via2", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
for x, y, net in pmos.terminals:
    ty = track_y[net]
    for name in ("Metal2", "Metal3"):
        box(top, name, x - 0.1, y - 0.145, x + 0.1, y + 0.6)
    for name in ("Via2", "Via3"):
        box(top, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(top, "Metal4", x - 0.1, ty - 0.145, x + 0.1, y + 0.145)
    box(top, "Via3", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
spans = {net: [x for x, _, n in nmos.terminals + pmos.terminals if n == net] for net in tracks}

# preamplifier channel: Metal2 up from its row, and the resistors' Metal4 risers, which
# carry the outputs on to the main channel
for x, y, net in preamp.terminals:
    ty = preamp_y[net]
    box(top, "Metal2", x - 0.1, min(y, ty) - 0.145, x + 0.1, max(y, ty) + 0.145)
    box(top, "Via2", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
preamp_spans = {net: [x for x, _, n in preamp.terminals if n == net] for net in PREAMP_TRACKS}
for x, y, net in risers:
    for name in ("Via1", "Via2", "Via3"):
        box(top, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for name in ("Metal2", "Metal3"):
        box(top, name, x - 0.1, y - 0.145, x + 0.1, y + 0.6)
    ty = track_y[net] if net in track_y else preamp_y[net]
    box(top, "Metal4", x - 0.1, y - 0.145, x + 0.1, ty + 0.145)
    box(top, "Via3", x - 0.095, preamp_y[net] - 0.095, x + 0.095, preamp_y[net] + 0.095)
    preamp_spans[net].append(x)
    if net in track_y:
        box(top, "Via3", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
        spans[net].append(x)

# pins at the track ends
pins = {}
for net in RIGHT_PINS + LEFT_PINS:
    end = x_end if net in RIGHT_PINS else x_pins
    spans[net].append(end)
    pins[net] = end
for net in OWN_PINS:
    pins[net] = min(spans[net])
spans["VSS"].append(x_supply)
spans["VIN"] += [x_supply, x_vin]
preamp_spans["VSS"].append(x_supply)
preamp_spans["VIN"].append(x_vin)
preamp_spans["VOUT"].append(x_vout)
preamp_spans["VREF"].append(x_vref)

# VOUT and VREF tracks run the same length, to the pair's far gate
far = max(preamp_spans["VOUT"] + preamp_spans["VREF"])
preamp_spans["VOUT"].append(far)
preamp_spans["VREF"].append(far)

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

# taps: ptap strips over and under the preamplifier and a plain one in the NWell over the PMOS
# row (the ntap1 PCell's nBuLay meets NBL.b against the wide NWell)
tap_n = base_p + pmos.height + 0.8
tap_left, tap_right = x_pins, x_end
hold_centres = [axis - 1.5 - HOLD / 2 - 0.6, axis + 1.5 + 0.6 + HOLD / 2]
for y, x1, x2 in ((strip_upper, tap_left, tap_right),
                  (tap_lower, min(tap_left, hold_centres[0] - 2.0),
                   max(tap_right, hold_centres[1] + 2.0))):
    length = round(x2 - x1 - 0.2, 2)
    strip = pcell("ptap1", w=f"{length:.4g}u", l="0.6u")
    top.insert(pya.DCellInstArray(strip.cell_index(), pya.DTrans(x1 + 0.1, y)))
    box(top, "Metal1", x1 + 0.18, y + 0.08, x2 - 0.18, y + 0.52)

box(top, "Activ", tap_left + 0.1, tap_n, tap_right - 0.1, tap_n + 1.0)
x = tap_left + 0.25
while x + 0.16 < tap_right - 0.25:
    box(top, "Cont", x, tap_n + 0.42, x + 0.16, tap_n + 0.58)
    x += 0.36
box(top, "Metal1", tap_left + 0.18, tap_n + 0.3, tap_right - 0.18, tap_n + 0.7)
box(top, "NWell", tap_left - 0.2, base_p - 0.7, tap_right + 0.2, tap_n + 1.4)
box(top, "pSD", left - 0.3, base_p - 0.5, right + 0.3, base_p + pmos.height + 0.35)

# supply drops at the left end
y_vss, y_vin = track_y["VSS"], track_y["VIN"]
box(top, "Metal2", x_supply - 0.1, tap_lower + 0.15, x_supply + 0.1, y_vss + 0.145)
for y in (tap_lower + 0.3, strip_upper + 0.3):
    via(top, "Metal1", x_supply, y)
for x, y in ((x_supply, y_vss), (x_supply, preamp_y["VSS"]), (x_supply, y_vin),
             (x_vin, y_vin), (x_vin, preamp_y["VIN"])):
    box(top, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
box(top, "Metal2", x_supply - 0.1, y_vin - 0.145, x_supply + 0.1, tap_n + 0.65)
via(top, "Metal1", x_supply, tap_n + 0.5)
box(top, "Metal2", x_vin - 0.1, preamp_y["VIN"] - 0.145, x_vin + 0.1, y_vin + 0.145)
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
