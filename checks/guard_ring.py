import klayout.db as db

from common import CheckError, Connectivity, Result, box_text, inside_point, region, um

# The pair leaf draws its rings 0.5 um wide, the n+ ring at most 0.9 um
# from the diffusion inside it (its row gap, with the dummies 0.4 um from
# the ring at the ends), and the p+ ring 0.62 + 0.7 um from the n+ ring
# (the nwell's enclosure of the n+ ring and the well gap).
RING_WIDTH = 0.5
INNER_GAP = 0.9
OUTER_GAP = 1.32

# Grid slack for the gaps, one database unit of Magic's 5 nm grid
SLACK = 0.005


def width(layout, polygon):
    """The smallest width of a ring polygon in um"""
    box = polygon.bbox()
    limit = min(box.width(), box.height())
    pairs = db.Region(polygon).width_check(limit, False, db.Metrics.Projection)
    if pairs.is_empty():
        return um(layout, limit)
    return um(layout, min(pair.distance() for pair in pairs.each()))


def gap(layout, outer, inner):
    """The largest distance from a side of OUTER's box to INNER's box, in um"""
    return um(layout, max(inner.left - outer.left, inner.bottom - outer.bottom,
                          outer.right - inner.right, outer.top - inner.top))


def enclosing(rings, inner):
    """The ring polygon of RINGS whose hole holds the box INNER, or None"""
    for ring in rings.each():
        for index in range(ring.holes()):
            hole = db.Polygon(list(ring.each_point_hole(index)))
            if db.Region(inner).inside(db.Region(hole)).count():
                return ring, hole.bbox()
    return None, None


def gaps(layout, ties, around, reach):
    """Where the ties near the box AROUND leave a ring open, as text"""
    near = ties.interacting(db.Region(around.enlarged(int(reach / layout.dbu))))
    if near.is_empty():
        return []
    outline = near.bbox()
    band = int(RING_WIDTH / layout.dbu)
    frame = db.Region(outline) - db.Region(outline.enlarged(-band))
    return [box_text(layout, piece.bbox()) for piece in (frame - near).each()]


def surround(layout, connectivity, ties, inner, reach, kind, supply, place, problems):
    """The ring of TIES around the box INNER and its hole, on SUPPLY, or
    None with its problem added to PROBLEMS"""
    ring, hole = enclosing(ties, inner)
    if ring is None:
        open_at = gaps(layout, ties, inner, reach + RING_WIDTH + SLACK)
        if open_at:
            problems.append(f"{kind} ring around the pair device at {place} is open at {'; '.join(open_at)}")
        elif kind == "n+":
            problems.append(f"no n+ ring around the pair device at {place}")
        else:
            problems.append(f"no p+ ring around the n+ ring of the pair device at {place}")
        return None, None
    net = connectivity.net_at("diffusion", inside_point(ring))
    if net != supply:
        problems.append(f"{kind} ring around the pair device at {place} is on {net or 'no named net'}, not {supply}")
    return ring, hole


def check(layout, top, options):
    if not options.pair:
        return [Result("guard_ring", "n/a", "no input pair nets are given for this cell")]
    connectivity = Connectivity(layout, top)
    missing = [name for name in options.pair if connectivity.net(name) is None]
    if missing:
        raise CheckError(f"no net {', '.join(missing)} among the top cell's labels")

    # PAIR DEVICES
    activ = region(layout, top, "Activ")
    poly = region(layout, top, "GatPoly")
    psd = region(layout, top, "pSD")
    nwell = region(layout, top, "NWell")
    gates = poly & activ & psd & nwell
    pair = db.Region()
    for gate in gates.each():
        if connectivity.net_at("GatPoly", inside_point(gate)) in options.pair:
            pair.insert(gate)
    if pair.is_empty():
        raise CheckError(f"no pmos gate on {' or '.join(options.pair)}")
    devices = activ.interacting(pair)

    # TIES
    well_ties = (activ - psd - poly) & nwell
    substrate_ties = (activ & psd) - nwell - poly

    problems = []
    widths = []
    inner_gaps = []
    outer_gaps = []
    for device in devices.each():
        place = box_text(layout, device.bbox())

        # Well tie ring
        ring, hole = surround(layout, connectivity, well_ties, device.bbox(), INNER_GAP,
                              "n+", "vdd", place, problems)
        if ring is None:
            continue
        inner_gaps.append(gap(layout, hole, (activ & db.Region(hole)).bbox()))
        widths.append(width(layout, ring))

        # Substrate tie ring
        outer, outer_hole = surround(layout, connectivity, substrate_ties, ring.bbox(), OUTER_GAP,
                                     "p+", "vss", place, problems)
        if outer is None:
            continue
        outer_gaps.append(gap(layout, outer_hole, ring.bbox()))
        widths.append(width(layout, outer))

    # SPACING
    if inner_gaps and max(inner_gaps) > INNER_GAP + SLACK:
        problems.append(f"an n+ ring lies {max(inner_gaps):.3f} um from the diffusion inside it, past {INNER_GAP} um")
    if widths and min(widths) < RING_WIDTH - SLACK:
        problems.append(f"a ring narrows to {min(widths):.3f} um, under the drawn {RING_WIDTH} um")
    if outer_gaps and max(outer_gaps) > OUTER_GAP + SLACK:
        problems.append(f"a p+ ring lies {max(outer_gaps):.3f} um from its n+ ring, past {OUTER_GAP} um")

    count = devices.count()
    if problems:
        return [Result("guard_ring", "fail", f"guard ring: {'; '.join(problems)}")]
    return [Result("guard_ring", "pass",
                   f"{count} {'row' if count == 1 else 'rows'} of pair diffusion, each in an n+ ring on vdd and a p+ ring on vss, "
                   f"smallest ring width {min(widths):.3f} um, "
                   f"n+ ring at most {max(inner_gaps):.3f} um from the diffusion inside, "
                   f"p+ ring at most {max(outer_gaps):.3f} um from the n+ ring")]
