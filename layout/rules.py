#!/usr/bin/env python3
"""Latch-up tie distance and wide-line spacing of IHP SG13G2, measured on GDS files."""

import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# Limits of the kit's layout rules (SG13G2 Layout Rules): LU.b from 7.2 Latch-up Guidelines,
# M1.e and M1.f from 5.16 Metal1, Mn.e and Mn.f from 5.17 Metal(n=2-5), TM2.bR from 5.25 TopMetal2.
# TopMetal1 (5.22) has no wide-line rule.
TIE_DISTANCE = 20.0
SPACING = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for n in range(2, 6):
    SPACING += [(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0),
                (f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0)]
SPACING += [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]

# Layer numbers are looked up by these names in the kit's layer properties, which follow
# 2 Layer Table of the layout rules.
LAYER_NAMES = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
               "Cont.drawing"] + [f"{layer}.drawing" for _, layer, *_ in SPACING]


class RuleError(Exception):
    pass


def kit_layers():
    """Map every layer name of the kit's layer properties to (layer, datatype)."""
    if "PDK_ROOT" not in os.environ:
        raise RuleError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer properties {path}: {error}")
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    missing = [name for name in LAYER_NAMES if name not in layers]
    if missing:
        raise RuleError(f"the kit's layer properties lack {', '.join(missing)}")
    return layers


def load(path, layers):
    """Read a GDS file and return its regions by layer name, merged over the flattened top cell."""
    if not os.path.isfile(path):
        raise RuleError("no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            raise RuleError("not a GDS file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"unreadable GDS: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError("no top cell" if not tops else f"{len(tops)} top cells")

    top = tops[0]
    drawn = {(layout.get_info(index).layer, layout.get_info(index).datatype)
             for index in layout.layer_indexes() if not top.bbox_per_layer(index).empty()}
    unknown = sorted(drawn - set(layers.values()))
    if unknown:
        raise RuleError("layers not in the kit: " + ", ".join(f"{l}/{d}" for l, d in unknown))

    regions = {}
    for name in LAYER_NAMES:
        index = layout.find_layer(*layers[name])
        shapes = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        regions[name.removesuffix(".drawing")] = shapes.merged()
    if regions["Activ"].is_empty() or regions["Metal1"].is_empty():
        raise RuleError("no Activ or no Metal1, which every drawn block has")
    return regions, layout.dbu


def tie_distance(regions, dbu):
    """LU.b: the farthest point of N+ Activ outside NWell from a contacted pSD Activ tie."""
    activ, psd = regions["Activ"], regions["pSD"]
    # Both are formed as in the kit's KLayout rule deck (derived layers nactiv and ptap). N+ is
    # Activ without pSD, and a tie is pSD Activ, each outside NWell and PWell block. A tie counts
    # only with a contact on it, which that deck does not ask.
    outside_well = db.Region(activ.bbox()) - regions["NWell"] - regions["PWell.block"]
    nplus = (activ - psd - regions["nSD.block"]) & outside_well
    ties = (activ & psd & outside_well).interacting(regions["Cont"])
    if nplus.is_empty():
        raise RuleError("LU.b has nothing to measure: no N+ Activ outside NWell")

    def uncovered(radius):
        # Ties are grown by an inscribed 128-gon, which errs by 6 nm at 20 um on the strict side
        r = round(radius / dbu)
        return nplus - ties.minkowski_sum(db.Polygon.ellipse(db.Box(-r, -r, r, r), 128))

    if ties.is_empty():
        return nplus.count(), None, nplus.bbox().center()
    far = uncovered(TIE_DISTANCE).merged()

    # farthest point by bisection
    low, high = 0.0, (nplus + ties).bbox().perimeter() * dbu / 2
    while high - low > 0.002:
        middle = (low + high) / 2
        low, high = (low, middle) if uncovered(middle).is_empty() else (middle, high)
    return far.count(), high, uncovered(low).bbox().center()


def wide_spacing(metal, dbu, space, wide, run):
    """Space beside lines wider than wide over a parallel run above run, as edge pairs."""
    # A line is wide where it survives shrinking by half the width and growing back, and the run
    # is the length over which the two facing edges overlap when projected onto each other.
    half = round(wide / 2 / dbu)
    lines = metal.sized(-half).sized(half)
    limit, projection = round(space / dbu), round(run / dbu) + 1
    pairs = metal.separation_check(lines, limit, False, db.Region.Projection, None, projection)
    # Two wide lines shield each other's edges in separation_check, so their own space is
    # checked as well.
    return pairs + lines.space_check(limit, False, db.Region.Projection, None, projection)


def place(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def check(path, layers):
    """Print one line a rule for one file and return whether every rule is met."""
    name = os.path.basename(path)
    regions, dbu = load(path, layers)
    met = True

    count, worst, where = tie_distance(regions, dbu)
    distance = "no substrate tie" if worst is None else f"{worst:.2f} um from a tie"
    print(f"{name}: LU.b {'pass' if count == 0 else 'fail'}, {count} violations, "
          f"worst N+ {distance} at {place(where, dbu)}, limit {TIE_DISTANCE:g} um")
    met &= count == 0

    for rule, layer, space, wide, run in SPACING:
        limits = (f"limit {space:g} um beside lines wider than {wide:g} um "
                  f"over runs above {run:g} um")
        if regions[layer].is_empty():
            print(f"{name}: {rule} pass, 0 violations, no {layer} drawn, {limits}")
            continue
        pairs = wide_spacing(regions[layer], dbu, space, wide, run)
        count = pairs.polygons(1).merged().count()
        if count == 0:
            print(f"{name}: {rule} pass, 0 violations, {limits}")
            continue
        closest = min(pairs, key=lambda pair: pair.distance())
        print(f"{name}: {rule} fail, {count} violations, worst {closest.distance() * dbu:.3f} um "
              f"on {layer} at {place(closest.bbox().center(), dbu)}, {limits}")
        met = False
    return met


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    try:
        layers = kit_layers()
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    for path in paths:
        try:
            if not check(path, layers):
                status = max(status, 1)
        except RuleError as error:
            print(f"{os.path.basename(path)}: error, {error}")
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
