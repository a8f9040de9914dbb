# sawreg_array: 34 power units in one row, drawn from the kit's SG13_dev PCells
import pya

OUTPUT = globals().get("output", "build/layout/sawreg_array.gds")

PITCH = 3.3
UNITS = [f"EN{k}" for k in range(32)] + ["PEN0", "PEN1"]
ROW = PITCH * len(UNITS)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "pSD": (14, 0), "NWell": (31, 0), "TopMetal1": (126, 0),
}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(x1, y1, x2, y2))


def device(cell, kind, x, y, **params):
    pcell = layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))


def via_stack(cell, x, y, top):
    pcell = layout.create_cell("via_stack", "SG13_dev", {
        "b_layer": "Metal1", "t_layer": top, "vn_columns": 2, "vn_rows": 2})
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))


def pin(cell, name, text, x1, y1, x2, y2):
    number, _ = LAYERS[name]
    cell.shapes(layout.layer(number, 2)).insert(pya.DBox(x1, y1, x2, y2))
    cell.shapes(layout.layer(number, 25)).insert(pya.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))


unit = layout.create_cell("sawreg_unit")

# driver, NMOS under PMOS with one gate line
device(unit, "nmos", 0.5, 2.25, w="1.5u", l="0.13u", ng=1)
device(unit, "pmos", 0.5, 4.4, w="3u", l="0.13u", ng=1)
box(unit, "GatPoly", 0.84, 3.75, 0.97, 4.4)
box(unit, "Metal1", 0.57, 3.75, 0.73, 7.88)

# EN contact below the NMOS, reached on Metal2 from the bottom edge
box(unit, "GatPoly", 0.55, 1.73, 0.97, 2.03)
box(unit, "GatPoly", 0.84, 2.03, 0.97, 2.25)
box(unit, "Cont", 0.62, 1.8, 0.78, 1.96)
box(unit, "Metal1", 0.55, 1.73, 0.85, 2.03)
box(unit, "Via1", 0.605, 1.785, 0.795, 1.975)
box(unit, "Metal2", 0.55, 0.0, 0.85, 2.03)

# NMOS source to the VSS rail
box(unit, "Metal1", 1.08, 1.2, 1.24, 2.25)

# switch beside the driver, tops aligned; its gates joined above the fingers
device(unit, "pmos", 1.76, 4.9, w="5u", l="0.13u", ng=2)
box(unit, "GatPoly", 1.53, 7.58, 2.74, 7.88)
box(unit, "Cont", 1.62, 7.65, 1.78, 7.81)
box(unit, "Metal1", 0.57, 7.58, 1.85, 7.88)

# VIN: sources, NWell tie and the stack to the TopMetal1 strap
box(unit, "Metal1", 1.08, 4.4, 3.01, 4.68)
box(unit, "Metal1", 1.83, 4.4, 1.99, 4.9)
box(unit, "Metal1", 2.85, 4.4, 3.01, 4.9)
box(unit, "pSD", 1.45, 4.6, 1.62, 7.7)

# The ntap1 PCell draws nBuLay, which lies too close (NBL.b) to the buried layer
# that the DRC deck derives from the NWell strip, so this tie is drawn plainly.
box(unit, "Activ", 1.9, 3.1, 2.9, 4.1)
for dx in (0.08, 0.42, 0.76):
    for dy in (0.08, 0.42, 0.76):
        box(unit, "Cont", 1.9 + dx, 3.1 + dy, 2.06 + dx, 3.26 + dy)
box(unit, "Metal1", 1.98, 3.13, 2.82, 4.07)
box(unit, "Metal1", 1.98, 4.0, 2.82, 4.4)
via_stack(unit, 2.4, 3.6, "TopMetal1")

# Drain line on Metal1 and Metal2, 0.4 um each, for the 0.72 mA that a unit carries at
# ff_cold with the output at 0 V (Metal1 1 mA/um, Metal2 2 mA/um)
box(unit, "Metal1", 2.22, 4.9, 2.62, 8.78)
box(unit, "Metal2", 2.22, 4.9, 2.62, 8.78)
for y in (5.0, 5.5, 6.0, 6.5, 7.0, 8.535):
    box(unit, "Via1", 2.325, y, 2.515, y + 0.19)

# rppd above the switch, in the same orientation
device(unit, "rppd", 1.4, 8.91, w="2u", l="13u", b=0)
box(unit, "Metal1", 1.42, 22.04, 3.38, 23.0)
via_stack(unit, 2.4, 22.65, "TopMetal1")

# substrate ties at both ends of the unit
device(unit, "ptap1", 1.9, 0.4, w="1u", l="1u")
device(unit, "ptap1", 1.9, 23.5, w="1u", l="1u")

top = layout.create_cell("sawreg_array")
for k in range(len(UNITS)):
    top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(k * PITCH, 0)))

# NWell along the row, with a tongue down to each tie
box(top, "NWell", 0.0, 4.06, ROW + 0.2, 7.71)
for k in range(len(UNITS)):
    box(top, "NWell", k * PITCH + 1.62, 2.86, k * PITCH + 3.14, 4.06)

# VSS rails, joined at both ends of the row
box(top, "Metal1", -1.6, 0.3, ROW + 1.8, 1.5)
box(top, "Metal1", -1.6, 23.4, ROW + 1.8, 24.6)
box(top, "Metal1", -1.6, 0.3, -0.6, 24.6)
box(top, "Metal1", ROW + 0.8, 0.3, ROW + 1.8, 24.6)

# VIN and VOUT straps carry all 34 units at ff_cold with the output at 0 V, 24.4 mA.
# TopMetal1 is rated 15 mA/um (SG13G2 Process Specification, 2.15 Maximum Current
# Densities), so 3 um leaves a margin of 1.8.
box(top, "TopMetal1", -1.6, 2.2, ROW + 1.8, 5.2)
box(top, "TopMetal1", -1.6, 21.7, ROW + 1.8, 24.7)

# pins
for k, name in enumerate(UNITS):
    pin(top, "Metal2", name, k * PITCH + 0.55, 0.0, k * PITCH + 0.85, 0.3)
pin(top, "Metal1", "VSS", -1.6, 0.3, -0.6, 1.5)
pin(top, "TopMetal1", "VIN", -1.6, 2.2, 0.4, 5.2)
pin(top, "TopMetal1", "VOUT", -1.6, 21.7, 0.4, 24.7)

layout.write(OUTPUT)
