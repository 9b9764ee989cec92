#!/usr/bin/env python3
import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Magic names each generated resistor cell after its device
KINDS = ("rhigh", "rppd")


def bodies_by_kind(layout, top):
    """PolyRes shapes of the top cell's hierarchy, in top-cell coordinates, by resistor kind."""
    found = {kind: db.Region() for kind in KINDS}
    shapes = top.begin_shapes_rec(layout.layer(*POLYRES))
    while not shapes.at_end():
        name = shapes.cell().name
        kind = next((kind for kind in KINDS if name.startswith(kind + "_")), None)
        if kind is None:
            raise ValueError(f"PolyRes in cell {name}, which is no rhigh or rppd")
        found[kind].insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: rhigh_implants.py GDS TOP", file=sys.stderr)
        return 2
    path, top_name = argv
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(top_name)
    if top is None:
        print(f"rhigh_implants: {path} has no cell {top_name}", file=sys.stderr)
        return 2
    dbu = layout.dbu
    try:
        bodies = bodies_by_kind(layout, top)
    except ValueError as error:
        print(f"rhigh_implants: {error}", file=sys.stderr)
        return 1
    if all(region.is_empty() for region in bodies.values()):
        print(f"rhigh_implants: no resistor body (128/0) in {top_name}", file=sys.stderr)
        return 1

    # Magic marks every poly resistor body with PolyRes and leaves EXTBlock out, and nSD out of
    # rhigh. Cover body and heads as the kit's own cells do: EXTBlock over both kinds, nSD over
    # rhigh alone (the kit's LVS takes pSD and nSD together for rhigh, pSD alone for rppd).
    gatpoly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    close = round(0.2 / dbu)
    counts = []
    for kind in KINDS:
        if bodies[kind].is_empty():
            continue
        resistor = (gatpoly.interacting(bodies[kind]) + bodies[kind]).merged()
        extblock = resistor.sized(round(0.2 / dbu), round(0.18 / dbu)).merged().sized(close).sized(-close)
        top.shapes(layout.layer(*EXTBLOCK)).insert(extblock)
        if kind == "rhigh":
            nsd = resistor.sized(round(0.18 / dbu)).merged().sized(close).sized(-close)
            top.shapes(layout.layer(*NSD)).insert(nsd)
        layers = "nSD and EXTBlock" if kind == "rhigh" else "EXTBlock"
        counts.append(f"{layers} over {bodies[kind].count()} {kind} bars")
    layout.write(path)
    print(f"rhigh_implants: {', '.join(counts)} in {top_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
