import klayout.db as db

from common import CheckError, Connectivity, Result, box_text, region, um
from layers import DRAWN, METALS

# The tiler's shield reaches 0.15 um past each side of a quiet wire, and
# keeps 0.3 um clear of the pin that a wire leaves (route.tcl,
# shield_margin and shield_clearance).
MARGIN = 0.15
CLEARANCE = 0.3


def own(layout, top, layer):
    """The shapes drawn in TOP itself on LAYER, each kept apart"""
    index = layout.find_layer(*DRAWN[layer])
    shapes = db.Region(top.shapes(index)) if index is not None else db.Region()
    shapes.merged_semantics = False
    return shapes


def along(layout, box, uncovered):
    """The length of BOX's centre line beside which UNCOVERED lies, in dbu"""
    horizontal = box.width() >= box.height()
    half = min(box.width(), box.height()) // 2
    if horizontal:
        low, high = box.left + half, box.right - half
    else:
        low, high = box.bottom + half, box.top - half
    if high <= low:
        return 0
    spans = []
    for piece in uncovered.each():
        extent = piece.bbox()
        a, b = (extent.left, extent.right) if horizontal else (extent.bottom, extent.top)
        a, b = max(a, low), min(b, high)
        if b > a:
            spans.append((a, b))
    length = 0
    reached = low
    for a, b in sorted(spans):
        if b > reached:
            length += b - max(a, reached)
            reached = b
    return length


def wire(layout, net_name, connectivity, top, cover, plates):
    """Total, unshielded length in dbu and the problems of one net"""
    nets = connectivity.nets(net_name)
    if not nets:
        raise CheckError(f"no net {net_name} among the top cell's labels")

    # Pins
    # The net's shapes inside the leaves, on any metal, with the clearance
    # that no shield may enter.
    pins = db.Region()
    drawn = {}
    for layer in METALS:
        shapes = db.Region()
        for net in nets:
            shapes += connectivity.shapes(net, layer)
        drawn[layer] = own(layout, top, layer).interacting(shapes)
        pins += shapes - drawn[layer]
    pins = pins.merged().sized(int(CLEARANCE / layout.dbu))

    margin = int(MARGIN / layout.dbu)
    total = 0
    unshielded = 0
    problems = []
    for layer in METALS:
        for shape in drawn[layer].each():
            if layer in ("Metal1", "Metal2"):
                if not db.Region(shape).inside(pins).is_empty():
                    continue
                problems.append(f"{net_name} runs on {layer} at {box_text(layout, shape.bbox())}")
                continue
            if not db.Region(shape).interacting(plates).is_empty():
                continue
            for piece in shape.decompose_trapezoids():
                box = piece.bbox()
                if box.width() >= box.height():
                    needed = db.Box(box.left, box.bottom - margin, box.right, box.top + margin)
                else:
                    needed = db.Box(box.left - margin, box.bottom, box.right + margin, box.top)
                uncovered = db.Region(needed) - cover - pins
                length = along(layout, box, uncovered)
                total += along(layout, box, db.Region(needed))
                if length:
                    unshielded += length
                    problems.append(f"{net_name} on {layer} at {box_text(layout, box)} "
                                    f"has {um(layout, length):.3f} um unshielded")
    return total, unshielded, problems


def check(layout, top, options):
    if not options.shield:
        return [Result("shield", "n/a", "no shielded nets are given for this cell")]
    connectivity = Connectivity(layout, top)
    grounds = connectivity.nets("vss")
    if not grounds:
        raise CheckError("no net vss among the top cell's labels")
    cover = db.Region()
    for vss in grounds:
        cover += connectivity.shapes(vss, "Metal1") + connectivity.shapes(vss, "Metal2")
    cover.merge()
    plates = region(layout, top, "MIM")

    figures = []
    problems = []
    for name in options.shield:
        total, unshielded, found = wire(layout, name, connectivity, top, cover, plates)
        if total == 0 and not found:
            raise CheckError(f"{name} has no wiring on Metal3 or above in the top cell")
        figures.append(f"{name} {um(layout, unshielded):.3f} um of {um(layout, total):.1f} um")
        problems.extend(found)
    text = "unshielded on Metal3 and above: " + ", ".join(figures)
    if problems:
        return [Result("shield", "fail", f"{text}; " + "; ".join(problems))]
    return [Result("shield", "pass", text)]
