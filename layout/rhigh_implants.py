#!/usr/bin/env python3
import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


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

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    # Magic marks every poly resistor body with PolyRes and leaves nSD and EXTBlock out;
    # rhigh is the one drawn here. Cover body and heads as the kit's own rhigh cell does.
    bodies = region(POLYRES)
    if bodies.is_empty():
        print(f"rhigh_implants: no resistor body (128/0) in {top_name}", file=sys.stderr)
        return 1
    resistor = (region(GATPOLY).interacting(bodies) + bodies).merged()
    close = round(0.2 / dbu)
    nsd = resistor.sized(round(0.18 / dbu)).merged().sized(close).sized(-close)
    extblock = resistor.sized(round(0.2 / dbu), round(0.18 / dbu)).merged().sized(close).sized(-close)
    top.shapes(layout.layer(*NSD)).insert(nsd)
    top.shapes(layout.layer(*EXTBLOCK)).insert(extblock)
    layout.write(path)
    print(f"rhigh_implants: nSD and EXTBlock over {bodies.count()} rhigh bars in {top_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
