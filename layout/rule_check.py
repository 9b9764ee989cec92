#!/usr/bin/env python3
import argparse
import math
import pathlib
import sys

import klayout.db as db

# GDS layers of the kit's layer map
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_UM = 20.0
DISK_SIDES = 256  # inscribed, so a point counts as reached only if it truly lies within

# name, layer, then (line wider than, run above, space) in um
WIDE_RULES = [
    ("Metal1", (8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("Metal2", (10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal3", (30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal4", (50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal5", (67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("TopMetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]


class RuleCheckError(Exception):
    pass


def load(path, top_name):
    path = pathlib.Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise RuleCheckError(f"no GDS at {path}, or it is empty")
    with path.open("rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":  # GDS HEADER record
            raise RuleCheckError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleCheckError(f"cannot read {path}: {error}") from None
    top = layout.cell(top_name)
    if top is None:
        raise RuleCheckError(f"{path} has no cell {top_name}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def beyond(nplus, ties, radius):
    step = 2 * math.pi / DISK_SIDES
    disk = db.Polygon([db.Point(int(radius * math.cos(k * step)), int(radius * math.sin(k * step)))
                       for k in range(DISK_SIDES)])
    return nplus - ties.minkowski_sum(disk)


def latchup(layout, top):
    """Worst distance in um from N+ outside the wells to a substrate tie, and the N+ areas beyond LU.b."""
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise RuleCheckError("no Activ (1/0) in the layout")
    wells = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    psd = region(layout, top, PSD)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK) - wells).merged()
    ties = ((activ & psd) - wells).merged().overlapping(region(layout, top, CONT))
    if nplus.is_empty():
        return 0.0, []
    if ties.is_empty():
        raise RuleCheckError("N+ Activ outside NWell but no substrate tie (pSD Activ with Cont outside NWell)")

    # Bisection on the reach of the ties, to 1 dbu
    box = nplus.bbox() + ties.bbox()
    low, high = 0, 2 * math.ceil(math.hypot(box.width(), box.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    limit = round(LU_B_UM / layout.dbu)
    outside = nplus.interacting(beyond(nplus, ties, limit))
    return high * layout.dbu, [polygon.bbox() for polygon in outside.each()]


def wide_space(layout, top):
    """Spaces beside wide lines below the rule, as (metal, space, required, box) in um."""
    dbu = layout.dbu
    metals = {name: region(layout, top, layer) for name, layer, _ in WIDE_RULES}
    if all(metal.is_empty() for metal in metals.values()):
        raise RuleCheckError("no shape on Metal1 to TopMetal2 in the layout")
    inductor = region(layout, top, IND)

    found = []
    for name, _, rules in WIDE_RULES:
        metal = metals[name]
        lines = metal - inductor if name == "TopMetal2" else metal
        pairs = []
        for wider, run, space in rules:
            half = round(wider / 2 / dbu)
            wide = lines.sized(-half).sized(half)
            # Unshielded: with shielding, the wide line's own edges hide its gap to another wide line.
            checked = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                             round(run / dbu) + 1, None, False)
            pairs += [(pair.polygon(0), pair.distance() * dbu, space) for pair in checked.each()]

        # One gap gives a pair from each side and one from each rule: count it once.
        for marker in db.Region([polygon for polygon, _, _ in pairs]).merged().each():
            inside = [(distance, space) for polygon, distance, space in pairs if polygon.bbox().inside(marker.bbox())]
            box = marker.bbox().to_dtype(dbu)
            found.append((name, min(d for d, _ in inside), max(s for _, s in inside), box))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a flattened GDS")
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
        worst, far = latchup(layout, top)
        narrow = wide_space(layout, top)
    except RuleCheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2

    for box in far:
        print(f"LU.b: N+ area {box.to_dtype(layout.dbu)} reaches beyond {LU_B_UM} um of a tie", file=sys.stderr)
    for name, distance, required, box in narrow:
        print(f"{name}: space {distance:.3f} um beside a wide line, {required} um needed, at {box}",
              file=sys.stderr)
    print(f"lub_violations = {len(far)}")
    print(f"lub_worst_um = {worst:.3f}")
    print(f"wide_space_violations = {len(narrow)}")
    return 1 if far or narrow else 0


if __name__ == "__main__":
    sys.exit(main())
