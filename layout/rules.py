# Latch-up and wide-line spacing check

import argparse
import math
import sys

import klayout.db as db

# Layer numbers from the kit's layer table (SG13G2 Layout Rules, section 2)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b, farthest N+ point outside an n-well from a substrate tie (um)
TIE_REACH = 20.0

# Wide-line spacing as (rule, layers, width above, parallel run above, space at least) in um
LOWER_METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.30, 1.0, 0.22),
    ("Mn.e", LOWER_METALS, 0.39, 1.0, 0.24),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.60),
    ("Mn.f", LOWER_METALS, 10.0, 10.0, 0.60),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.00),
]

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


def load_top(path, top_name):
    # Refuse anything but a readable GDS
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise LayoutError(f"{path}: cannot open ({error.strerror})")
    if header != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS file")

    # Read the layout
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})")

    # Pick the top cell
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path}: empty layout, no cells")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise LayoutError(f"{path}: several top cells ({names}), name one with --top")
        top = tops[0]

    if top.bbox().empty():
        raise LayoutError(f"{path}: cell {top.name} is empty")
    return layout, top


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def place(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
            f"to ({box.right * dbu:.3f}, {box.top * dbu:.3f})")


def disc(radius):
    # Circumscribe the circle so that the reach along both axes is exact; with 256 sides
    # the diagonal reach is long by under 2 nm at 20 um.
    sides = 256
    corner = radius / math.cos(math.pi / sides)
    points = []
    for k in range(sides):
        angle = (k + 0.5) * 2 * math.pi / sides
        points.append(db.Point(round(corner * math.cos(angle)), round(corner * math.sin(angle))))
    return db.Polygon(points)


def check_tie_reach(layout, top):
    dbu = layout.dbu
    activ = flat_region(layout, top, ACTIV)
    pselect = flat_region(layout, top, PSD)
    nwell = flat_region(layout, top, NWELL)

    # Split active into N+ and contacted substrate ties
    nplus = activ - pselect - flat_region(layout, top, NSD_BLOCK) - nwell
    ptap = (activ & pselect) - nwell
    ties = ptap.interacting(ptap & flat_region(layout, top, CONT))

    # Keep the N+ beyond reach of every tie
    reach = ties.minkowski_sum(disc(TIE_REACH / dbu)).merged()
    far = (nplus - reach).merged()

    violations = []
    for polygon in far.each():
        violations.append(("LU.b", "Activ N+",
                           f"more than {TIE_REACH:g} um from a substrate tie at "
                           f"{place(polygon.bbox(), dbu)}"))
    return violations


def check_wide_spacing(layout, top):
    dbu = layout.dbu
    violations = []
    for rule, layers, width, run, space in WIDE_RULES:
        for name in layers:
            metal = flat_region(layout, top, METALS[name])

            # Open by half the width, so only lines wider than the bound survive
            half = round(width / dbu / 2)
            wide = metal.sized(-half).sized(half)

            # Measure facing edges whose overlap runs longer than the bound. Shielding stays
            # off because a wide line's own edge, drawn on both inputs, hides a wide neighbour.
            pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Projection,
                                           None, round(run / dbu) + 1, None, False)

            # Report each gap once, although it is found from both sides
            seen = set()
            for pair in pairs.each():
                box = pair.bbox()
                key = (box.left, box.bottom, box.right, box.top)
                if key in seen:
                    continue
                seen.add(key)
                violations.append((rule, name,
                                   f"space {pair.distance() * dbu:.3f} um below {space:.2f} um at "
                                   f"{place(box, dbu)}"))
    return violations


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    arguments = parser.parse_args()

    try:
        layout, top = load_top(arguments.gds, arguments.top)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"checking {top.name} in {arguments.gds}")

    violations = []
    for check in (check_tie_reach, check_wide_spacing):
        found = check(layout, top)
        for rule, layer, text in found:
            print(f"{rule} {layer}: {text}")
        violations += found

    # Summarise per rule
    rules = sorted({rule for rule, _, _ in violations})
    counts = ", ".join(f"{rule} {sum(1 for found in violations if found[0] == rule)}" for rule in rules)
    noun = "violation" if len(violations) == 1 else "violations"
    print(f"{top.name}: {len(violations)} {noun}" + (f" ({counts})" if counts else ""))
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
