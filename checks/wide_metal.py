from collections import namedtuple

import klayout.db as db

from common import CheckError, Result, point_text, region, um
from layers import METALS

# SPACE CLASSES
# The smallest space beside a wide line, from the specification, in um. A line
# is wide where it is wider than width, and a space counts where the two edges
# run in parallel over more than run. We look for spaces up to search, beyond
# the limit, so that a passing layer still shows its smallest space. These
# stand for the kit's rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR, whose own deck
# runs in signoff.
Space = namedtuple("Space", "width run limit search")

SMALL_METAL1 = Space(0.30, 1.0, 0.22, 3.0)
SMALL_METAL = Space(0.39, 1.0, 0.24, 3.0)
LARGE_METAL = Space(10.0, 10.0, 0.6, 5.0)

CLASSES = {
    "Metal1": [SMALL_METAL1, LARGE_METAL],
    "Metal2": [SMALL_METAL, LARGE_METAL],
    "Metal3": [SMALL_METAL, LARGE_METAL],
    "Metal4": [SMALL_METAL, LARGE_METAL],
    "Metal5": [SMALL_METAL, LARGE_METAL],
    "TopMetal1": [],
    "TopMetal2": [Space(5.0, 50.0, 5.0, 20.0)],
}


def grid(layout, value, what):
    """VALUE in um as a whole number of database units"""
    units = value / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise CheckError(f"{what} {value:g} um is off the {layout.dbu:g} um grid")
    return round(units)


def title(name, space):
    return f"{name} wider than {space.width:g} um over a run above {space.run:g} um"


def smallest(layout, metal, space):
    """The edge pair of the smallest space beside a wide line of METAL, or why there is none"""
    half = grid(layout, space.width / 2, "half the width")
    run = grid(layout, space.run, "the run")
    search = grid(layout, space.search, "the search distance")

    # Wide parts
    # Shrinking by half the width removes a line of exactly that width, so
    # what grows back is strictly wider.
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, "no wide line"

    # Wide sides against all metal
    # Only the wide parts' edges on the metal's outline count. Where a wide
    # part is cut off inside a line, its cut edge is no space.
    edges = metal.edges()
    sides = wide.edges() & edges

    # min_projection keeps runs at least as long as it, so one database unit
    # more keeps runs above the class's run. Projection metrics measure the
    # space across the parallel run only.
    pairs = sides.separation_check(edges, search, False, db.Edges.Projection, None,
                                   run + 1, None, db.Edges.NeverIncludeZeroDistance)
    if pairs.is_empty():
        return None, f"no parallel run within {space.search:g} um"

    # Smallest space
    # Ties go to the lowest, then leftmost place, whatever the order of shapes.
    def order(pair):
        centre = pair.first.bbox().center()
        return pair.distance(), centre.y, centre.x

    return min(pairs.each(), key=order), None


def check(layout, top, options):
    results = []
    for name in METALS:
        if not CLASSES[name]:
            results.append(Result("wide_metal", "n/a",
                                  f"{name}: the specification gives no wide-line space class"))
            continue

        metal = region(layout, top, name)
        for space in CLASSES[name]:
            if metal.is_empty():
                results.append(Result("wide_metal", "pass", f"{title(name, space)}: no {name}"))
                continue

            pair, reason = smallest(layout, metal, space)
            if pair is None:
                results.append(Result("wide_metal", "pass", f"{title(name, space)}: {reason}"))
                continue

            limit = grid(layout, space.limit, "the limit")
            status = "fail" if pair.distance() < limit else "pass"
            place = point_text(layout, pair.first.bbox().center())
            results.append(Result("wide_metal", status,
                                  f"{title(name, space)}: smallest space "
                                  f"{um(layout, pair.distance()):.3f} um at {place}, "
                                  f"limit {space.limit:g} um"))
    return results
