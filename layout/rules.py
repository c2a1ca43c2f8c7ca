"""Latch-up tie reach (LU.b) and wide-metal spacing, measured on a GDS top cell."""

import argparse
import math
import os
import sys

import klayout.db as db

# layer and datatype from the kit's layer map
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_REACH = 20.0

# drawing layer, then (wider than, run above, space) in um for each rule
WIDE_METAL = {
    "Metal1": ((8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    "Metal2": ((10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal3": ((30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal4": ((50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal5": ((67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "TopMetal2": ((134, 0), [(5.0, 50.0, 5.0)]),
}

# Every device layout has these, so an empty one means a wrong file or layer
# map. Metal2 and up can be legitimately unused by a small block.
REQUIRED = {"Activ": ACTIV, "GatPoly": GATPOLY, "pSD": PSD, "NWell": NWELL,
            "Metal1": WIDE_METAL["Metal1"][0]}

SHOWN = 5


class RuleError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read as a layout ({error})")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --top")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def where(boxes, dbu):
    shown = [f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})" for box in boxes[:SHOWN]]
    return " at " + " ".join(shown) if shown else ""


def latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    pwell = db.Region(top.bbox()) - nwell - region(layout, top, PWELL_BLOCK)

    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if ties.is_empty():
        raise RuleError("no substrate tie (Activ and pSD outside NWell and PWell.block)")

    # Region.sized cuts corners no closer than an octagon and reaches up to 8 %
    # too far diagonally, so grow the ties by a 200-sided disc inscribed in 20 um.
    radius = LU_B_REACH / dbu
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 200)),
                                round(radius * math.sin(2 * math.pi * k / 200)))
                       for k in range(200)])
    reach = ties.minkowski_sum(disc)

    far = (nplus - reach).merged()
    boxes = [polygon.bbox() for polygon in far.each()]
    print(f"LU.b: {nplus.count()} N+ areas outside NWell checked against {ties.count()} ties, "
          f"{len(boxes)} violations{where(boxes, dbu)}")
    return len(boxes)


def wide_spacing(layout, top):
    dbu = layout.dbu
    counts = []
    markers = []
    for name, (layer, rules) in WIDE_METAL.items():
        metal = region(layout, top, layer)
        counts.append(f"{name} {metal.count()}")
        errors = db.Region()
        for width, run, space in rules:
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            # The wide part lies on its own metal edges, which would shield every
            # pair, so shielding is off.
            pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Projection,
                                           None, round(run / dbu) + 1, None, False)
            errors += pairs.polygons(1)
        markers += [polygon.bbox() for polygon in errors.merged().each()]

    print(f"wide-metal spacing: shapes checked {', '.join(counts)}, "
          f"{len(markers)} violations{where(markers, dbu)}")
    return len(markers)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
        for name, layer in REQUIRED.items():
            if region(layout, top, layer).is_empty():
                raise RuleError(f"{args.gds}: layer {name} {layer[0]}/{layer[1]} "
                                f"is missing or empty under {top.name}")
        violations = latchup(layout, top) + wide_spacing(layout, top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
