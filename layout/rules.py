import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# gds numbers of sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
NEEDED = ["Activ", "NWell", "pSD", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

LATCHUP_DISTANCE = 20.0

# rule, layer, space, width above, run above (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[(f"M{n}.{rule}", f"Metal{n}", space, width, run)
      for n in range(2, 6)
      for rule, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

# ties are grown by an inscribed 64-gon, so a distance reads at most 0.12 % high and
# errs towards a violation; more points cost time as their square
CIRCLE_POINTS = 64


class RulesError(Exception):
    pass


def load(path, cell_name):
    if not Path(path).is_file():
        raise RulesError(f"{path}: no such file" if not Path(path).exists() else f"{path}: not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: not a readable layout ({str(error).splitlines()[0]})")

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        names = ", ".join(layout.cell(index).name for index in tops) or "none"
        raise RulesError(f"{path}: give --cell, top cells are {names}")
    return layout, layout.cell(tops[0])


def regions(layout, cell):
    result = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        result[name] = region.merged()
    return result


def circle(radius):
    return db.Polygon([db.Point(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS),
                                radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))
                       for k in range(CIRCLE_POINTS)])


def beyond(areas, ties, distance):
    return areas - ties.minkowski_sum(circle(distance))


def latchup(shapes, dbu):
    # derivations of the kit deck: pwell, nactiv, pactiv, ptap, nact_fet
    digisub_gap = shapes["DigiSub"] - shapes["DigiSub"].sized(-1)
    outside_well = shapes["NWell"] + shapes["PWell.block"] + digisub_gap
    nactiv = shapes["Activ"] - (shapes["pSD"] + shapes["nSD.block"])
    pactiv = shapes["Activ"] & shapes["pSD"]
    ties = (pactiv - outside_well).merged()
    areas = (nactiv - outside_well).merged()

    if areas.is_empty():
        return True, "LU.b: no N+ area outside a well, nothing to measure"
    if ties.is_empty():
        return False, f"LU.b: {areas.count()} violations, no substrate tie over {areas.count()} N+ areas"

    limit = round(LATCHUP_DISTANCE / dbu)
    far = areas.overlapping(beyond(areas, ties, limit))
    violations = far.count()

    # worst distance by bisection to 10 nm, on the areas still reaching past the lower bound
    box = areas.bbox() + ties.bbox()
    low, high = (limit, math.ceil(math.hypot(box.width(), box.height()))) if violations else (0, limit)
    far = far if violations else areas
    while high - low > round(0.01 / dbu):
        middle = (low + high) // 2
        remnant = beyond(far, ties, middle)
        if remnant.is_empty():
            high = middle
        else:
            low, far = middle, far.overlapping(remnant)
    return violations == 0, (f"LU.b: {violations} violations, worst distance {high * dbu:.2f} um "
                             f"over {areas.count()} N+ areas (max {LATCHUP_DISTANCE:g} um)")


def wide_spacing(shapes, dbu, rule, layer, space, width, run):
    metal = shapes[layer]
    label = f"{rule} wide spacing"
    if metal.is_empty():
        return True, f"{label}: {layer} not drawn, nothing to measure"

    candidates = metal - shapes["IND"] if layer == "TopMetal2" else metal
    half = round(width / dbu / 2)
    wide = candidates.sized(-half).sized(half)
    condition = f"min {space:g} um beside {layer} wider than {width:g} um over a run above {run:g} um"
    if wide.is_empty():
        return True, f"{label}: 0 violations, no line wider than {width:g} um ({condition})"

    # check without shielding, because the wide lines are a copy of the metal whose coincident
    # edges shield every pair, so the kit deck's shielded form flags no two wide lines
    def pairs(distance):
        return metal.separation_check(wide, round(distance / dbu), False, db.Region.Projection,
                                      None, round(run / dbu) + 1, None, False)

    violations = pairs(space).polygons().merged().count()
    near = pairs(2 * space)
    closest = (f"closest {min(pair.distance() for pair in near.each()) * dbu:.3f} um" if not near.is_empty()
               else f"none closer than {2 * space:g} um")
    return violations == 0, f"{label}: {violations} violations, {closest} ({condition})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of the kit, measured on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, by default the only one in the file")
    parser.add_argument("--optional", default="TopMetal2",
                        help="comma-separated layers that the design may leave undrawn (default TopMetal2)")
    args = parser.parse_args(argv)
    optional = {name for name in args.optional.split(",") if name}

    try:
        unknown = optional - set(NEEDED)
        if unknown:
            raise RulesError(f"--optional names no measured layer: {', '.join(sorted(unknown))}")
        layout, cell = load(args.gds, args.cell)
        shapes = regions(layout, cell)
        missing = [name for name in NEEDED if shapes[name].is_empty() and name not in optional]
        if missing:
            raise RulesError(f"{args.gds}: cell {cell.name} draws no {', '.join(missing)}, "
                             f"which the rules need (see --optional)")
    except RulesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    results = [latchup(shapes, layout.dbu)]
    results += [wide_spacing(shapes, layout.dbu, *rule) for rule in WIDE_SPACING]
    for passed, line in results:
        print(line)
    failed = sum(not passed for passed, _ in results)
    print(f"{cell.name}: {len(results) - failed} of {len(results)} rules pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
