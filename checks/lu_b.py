import itertools
import math

import numpy as np
import klayout.db as db

from common import CheckError, Result, box_text, region

LIMIT = 20.0

# Sample spacing in um. Every point of an N+ area lies within COVERING of a
# sample, a grid node inside it or a point on its edges.
SPACING = 0.25
COVERING = 1.25 * SPACING

# The geometric test runs on a grid of FINE_GRID um, and its circle's chords
# keep within SAGITTA um of the true circle. Its polygons lie inside the true
# grown ties, so that it can only fail a covered area, never pass one that is
# not. MARGIN above the figure it must cover every N+ area.
FINE_GRID = 1e-4
SAGITTA = 5e-5
MARGIN = 5e-4

# Points on an area's edge count as inside it within this many um
ON_EDGE = 1e-7

# An exact local search over more sites than this takes too long
MOST_SITES = 40

# Geometric test rounds before the check gives up
ROUNDS = 3


def check(layout, top, options):
    dbu = layout.dbu
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    nwell = region(layout, top, "NWell")
    cont = region(layout, top, "Cont")

    # N+ AND TIES
    # Magic writes no nSD, so n+ is Activ without pSD.
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).overlapping(cont)
    if nplus.is_empty():
        return [Result("lu_b", "n/a", "no N+ area outside a well")]
    if ties.is_empty():
        return [Result("lu_b", "fail",
                       f"no substrate tie for {counted(nplus.count(), 'N+ area')} outside a well, "
                       f"the first at {box_text(layout, first(nplus).bbox())}")]

    # SEARCH
    sites = Sites(ties, dbu)
    areas = [Area(polygon, dbu) for polygon in nplus.each()]
    distance, point = largest(areas, sites)

    # GEOMETRIC TEST
    # The ties grown by the figure and its margin must cover every N+ area.
    # Where they do not, the search missed a farther point; its corners are
    # taken as new candidates and the test runs again.
    test = Cover(sites, nplus, dbu)
    for _ in range(ROUNDS):
        left = test.uncovered(distance + MARGIN)
        if left.is_empty():
            break
        corners = np.array([(p.x, p.y) for polygon in left.each()
                            for p in polygon.each_point_hull()], float) * test.grid
        values = sites.distance(corners)
        index = int(np.argmax(values))
        if values[index] <= distance:
            return [Result("lu_b", "fail",
                           f"undecided, the search finds {distance:.3f} um at {text(point)} but "
                           f"N+ at {test.box_text(left.bbox())} lies farther from a substrate tie")]
        distance, point = float(values[index]), corners[index]
    else:
        return [Result("lu_b", "fail",
                       f"undecided after {ROUNDS} rounds, N+ at {test.box_text(left.bbox())} "
                       f"lies farther than {distance:.3f} um from a substrate tie")]

    # DECISION
    figure = f"largest distance {distance:.3f} um from N+ at {text(point)} to a substrate tie"
    if distance > LIMIT:
        beyond = max(1, test.beyond(LIMIT))
        return [Result("lu_b", "fail",
                       f"{figure}, over the limit of {LIMIT:g} um in {beyond} of "
                       f"{counted(len(areas), 'N+ area')}")]
    if distance + MARGIN > LIMIT:
        left = test.uncovered(LIMIT)
        if not left.is_empty():
            return [Result("lu_b", "fail",
                           f"undecided, {figure} but N+ at {test.box_text(left.bbox())} "
                           f"is not shown to lie within {LIMIT:g} um")]
    return [Result("lu_b", "pass", f"{figure}, limit {LIMIT:g} um")]


def first(polygons):
    return next(iter(polygons.each()))


def counted(count, name):
    return f"{count} {name}" if count == 1 else f"{count} {name}s"


def text(point):
    return f"({point[0]:.3f}, {point[1]:.3f})"


def polygon(points):
    return db.Polygon([db.Point(x, y) for x, y in points.tolist()])


def oriented(points, hull):
    """POINTS as a contour with the polygon on its left"""
    area = np.sum(points[:, 0] * np.roll(points[:, 1], -1) - np.roll(points[:, 0], -1) * points[:, 1])
    return points if (area > 0) == hull else points[::-1]


def contours(polygon):
    """The hull and holes of POLYGON in database units, each with the polygon on its left"""
    result = [oriented(np.array([(p.x, p.y) for p in polygon.each_point_hull()], np.int64), True)]
    for hole in range(polygon.holes()):
        points = np.array([(p.x, p.y) for p in polygon.each_point_hole(hole)], np.int64)
        result.append(oriented(points, False))
    return result


def segment_distance(points, starts, ends):
    """The distance of each point to each segment, one row per point"""
    px = points[:, 0:1]
    py = points[:, 1:2]
    dx = ends[:, 0] - starts[:, 0]
    dy = ends[:, 1] - starts[:, 1]
    length = np.maximum(dx * dx + dy * dy, 1e-30)
    along = np.clip(((px - starts[:, 0]) * dx + (py - starts[:, 1]) * dy) / length, 0.0, 1.0)
    return np.hypot(px - starts[:, 0] - along * dx, py - starts[:, 1] - along * dy)


def blocks(points, columns):
    """Slices of POINTS that keep a table of COLUMNS per point small"""
    rows = max(1, 2000000 // max(1, columns))
    return [slice(begin, begin + rows) for begin in range(0, len(points), rows)]


def nearest(points, starts, ends):
    """The distance of each point to the nearest segment"""
    result = np.empty(len(points))
    for rows in blocks(points, len(starts)):
        result[rows] = segment_distance(points[rows], starts, ends).min(axis=1)
    return result


# SUBSTRATE TIES

# An N+ point lies outside every tie, so its distance to the ties is its
# distance to the nearest tie edge. That is the distance to the edge's line
# (a line site) or to a convex corner (a point site). A reflex corner is
# never the nearest point from outside.
class Sites:
    def __init__(self, ties, dbu):
        self.dbu = dbu
        starts, ends, previous = [], [], []
        count = 0
        for polygon in ties.each():
            for contour in contours(polygon):
                following = np.roll(contour, -1, axis=0)
                keep = np.any(following != contour, axis=1)
                contour, following = contour[keep], following[keep]
                starts.append(contour)
                ends.append(following)
                previous.append(count + np.roll(np.arange(len(contour)), 1))
                count += len(contour)
        self.starts_dbu = np.concatenate(starts)
        self.ends_dbu = np.concatenate(ends)
        self.previous = np.concatenate(previous)
        self.starts = self.starts_dbu * dbu
        self.ends = self.ends_dbu * dbu
        direction = (self.ends_dbu - self.starts_dbu).astype(float)
        length = np.hypot(direction[:, 0], direction[:, 1])
        self.normals = np.column_stack((direction[:, 1], -direction[:, 0])) / length[:, None]
        self.offsets = np.sum(self.normals * self.starts, axis=1)
        self.low = np.minimum(self.starts, self.ends)
        self.high = np.maximum(self.starts, self.ends)

        # CONVEX CORNERS
        # A corner is convex where the contour turns left, with the tie on
        # its left. Each is kept with the edge that starts there.
        incoming = direction[self.previous]
        turn = incoming[:, 0] * direction[:, 1] - incoming[:, 1] * direction[:, 0]
        self.corner_edges = np.nonzero(turn > 0)[0]
        self.corners_dbu = self.starts_dbu[self.corner_edges]
        self.corners = self.corners_dbu * dbu
        self.before = self.normals[self.previous[self.corner_edges]]
        self.after = self.normals[self.corner_edges]

    def distance(self, points, edges=None):
        if edges is None:
            return nearest(points, self.starts, self.ends)
        return nearest(points, self.starts[edges], self.ends[edges])

    def near(self, low, high, reach):
        """The edges that come within REACH of the box from LOW to HIGH"""
        gap_x = np.maximum(0.0, np.maximum(self.low[:, 0] - high[0], low[0] - self.high[:, 0]))
        gap_y = np.maximum(0.0, np.maximum(self.low[:, 1] - high[1], low[1] - self.high[:, 1]))
        return np.nonzero(np.hypot(gap_x, gap_y) <= reach)[0]


# N+ AREAS

class Area:
    def __init__(self, polygon, dbu):
        self.contours = [contour * dbu for contour in contours(polygon)]
        self.starts = np.concatenate(self.contours)
        self.ends = np.concatenate([np.roll(contour, -1, axis=0) for contour in self.contours])
        self.low = self.starts.min(axis=0)
        self.high = self.starts.max(axis=0)

    def inside(self, points):
        """Whether each point lies in the area or on its edge"""
        result = np.empty(len(points), bool)
        for rows in blocks(points, len(self.starts)):
            result[rows] = self.inside_block(points[rows])
        return result

    def inside_block(self, points):
        px = points[:, 0:1]
        py = points[:, 1:2]
        x0, y0 = self.starts[:, 0], self.starts[:, 1]
        x1, y1 = self.ends[:, 0], self.ends[:, 1]
        spans = (y0 > py) != (y1 > py)
        with np.errstate(divide="ignore", invalid="ignore"):
            crossing = x0 + (py - y0) * (x1 - x0) / (y1 - y0)
        odd = np.count_nonzero(spans & (px < crossing), axis=1) % 2 == 1
        edge = segment_distance(points, self.starts, self.ends).min(axis=1) <= ON_EDGE
        return odd | edge

    def samples(self):
        """The corners, points along the edges and grid nodes inside the area"""
        points = [self.starts]
        for start, end in zip(self.starts, self.ends):
            count = int(math.ceil(np.hypot(*(end - start)) / SPACING)) + 1
            steps = np.linspace(0.0, 1.0, count)[:, None]
            points.append(start + steps * (end - start))
        columns = np.linspace(self.low[0], self.high[0], int(math.ceil((self.high[0] - self.low[0]) / SPACING)) + 1)
        rows = np.linspace(self.low[1], self.high[1], int(math.ceil((self.high[1] - self.low[1]) / SPACING)) + 1)
        grid = np.array(np.meshgrid(columns, rows)).reshape(2, -1).T
        points.append(grid[self.inside(grid)])
        return np.concatenate(points)


def largest(areas, sites):
    """The largest distance from any N+ point to a tie, and that point"""

    # SAMPLES
    # Only the tie edges within reach of an area can be nearest to any of
    # its points: no point lies farther than its first corner's distance
    # plus the area's diagonal.
    found = []
    for area in areas:
        reach = sites.distance(area.starts[:1])[0] + np.hypot(*(area.high - area.low))
        area.edges = sites.near(area.low, area.high, reach)
        area.points = area.samples()
        area.values = sites.distance(area.points, area.edges)
        found.append(float(area.values.max()))
    best = max(found)

    # EXACT LOCAL SEARCH
    # The farthest point lies within COVERING of a sample whose value is at
    # most COVERING below the best sample. Near it the distance is set by
    # the sites that the sample sees within its value plus twice COVERING,
    # and the farthest point is a corner of the area, a point on an edge
    # equidistant from two sites or a point equidistant from three.
    distance, point = -1.0, None
    for area in areas:
        seeds = area.points[area.values >= best - COVERING]
        if len(seeds) == 0:
            continue
        candidates = [seeds]
        for key in sorted(site_sets(area, sites, seeds)):
            candidates.append(equidistant_points(area, sites, key))
        points = np.concatenate(candidates)
        points = points[area.inside(points)]
        values = sites.distance(points, area.edges)
        index = int(np.argmax(values))
        if values[index] > distance:
            distance, point = float(values[index]), points[index]
    return distance, point


def site_sets(area, sites, seeds):
    """The line sites, point sites and area edges near each seed, without repeats"""
    edges = area.edges
    corners = np.nonzero(np.isin(sites.corner_edges, edges))[0]
    reach = sites.distance(seeds, edges) + 2 * COVERING
    lines = segment_distance(seeds, sites.starts[edges], sites.ends[edges]) <= reach[:, None]
    gaps = np.hypot(seeds[:, 0:1] - sites.corners[corners, 0], seeds[:, 1:2] - sites.corners[corners, 1])
    points = gaps <= reach[:, None]
    sides = segment_distance(seeds, area.starts, area.ends) <= COVERING
    keys = set()
    for row in range(len(seeds)):
        key = (tuple(edges[lines[row]]), tuple(corners[points[row]]), tuple(np.nonzero(sides[row])[0]))
        count = len(key[0]) + len(key[1])
        if count > MOST_SITES:
            raise CheckError(f"undecided, {count} tie edges and corners lie about as far from N+ at "
                             f"{text(seeds[row])}, more than the {MOST_SITES} that the search takes")
        keys.add(key)
    return keys


def equidistant_points(area, sites, key):
    """The points equidistant from three sites, or on an area edge from two"""
    lines, corners, sides = key
    everything = ([("line", (*sites.normals[edge], -1.0, sites.offsets[edge])) for edge in lines]
                  + [("point", tuple(sites.corners[corner])) for corner in corners])
    found = []
    for trio in itertools.combinations(everything, 3):
        found.extend(solve(trio))
    for side in sides:
        start, end = area.starts[side], area.ends[side]
        dx, dy = end - start
        length = math.hypot(dx, dy)
        row = ("line", (-dy / length, dx / length, 0.0, (-dy * start[0] + dx * start[1]) / length))
        for pair in itertools.combinations(everything, 2):
            found.extend(solve((row, *pair)))
    return np.array(found, float).reshape(-1, 2)


def solve(equations):
    """The points (x, y) at distance t from the point sites that meet the
    linear equations a x + b y + c t = d"""
    rows = [values for kind, values in equations if kind == "line"]
    points = [values for kind, values in equations if kind == "point"]

    # POINT SITES TO LINES
    # Two point sites at distance t give one linear equation in x and y.
    if points:
        px, py = points[0]
        for qx, qy in points[1:]:
            rows.append((2 * (qx - px), 2 * (qy - py), 0.0, qx * qx + qy * qy - px * px - py * py))

    if not points:
        (a1, b1, c1, d1), (a2, b2, c2, d2), (a3, b3, c3, d3) = rows
        det = a1 * (b2 * c3 - b3 * c2) - b1 * (a2 * c3 - a3 * c2) + c1 * (a2 * b3 - a3 * b2)
        size = math.prod(math.sqrt(a * a + b * b + c * c) for a, b, c, _ in rows)
        if abs(det) <= 1e-12 * size:
            return []
        x = (d1 * (b2 * c3 - b3 * c2) - b1 * (d2 * c3 - d3 * c2) + c1 * (d2 * b3 - d3 * b2)) / det
        y = (a1 * (d2 * c3 - d3 * c2) - d1 * (a2 * c3 - a3 * c2) + c1 * (a2 * d3 - a3 * d2)) / det
        return [(x, y)]

    # LINE OF SOLUTIONS
    # Two linear equations leave a line (x, y, t) = q + s u, and the first
    # point site gives a quadratic in s.
    (a1, b1, c1, d1), (a2, b2, c2, d2) = rows
    u = (b1 * c2 - c1 * b2, c1 * a2 - a1 * c2, a1 * b2 - b1 * a2)
    g11 = a1 * a1 + b1 * b1 + c1 * c1
    g22 = a2 * a2 + b2 * b2 + c2 * c2
    g12 = a1 * a2 + b1 * b2 + c1 * c2
    det = g11 * g22 - g12 * g12
    if det <= 1e-24 * g11 * g22:
        return []
    alpha = (g22 * d1 - g12 * d2) / det
    beta = (g11 * d2 - g12 * d1) / det
    q = (alpha * a1 + beta * a2, alpha * b1 + beta * b2, alpha * c1 + beta * c2)
    ex, ey = q[0] - px, q[1] - py
    qa = u[0] * u[0] + u[1] * u[1] - u[2] * u[2]
    qb = 2 * (ex * u[0] + ey * u[1] - q[2] * u[2])
    qc = ex * ex + ey * ey - q[2] * q[2]
    return [(q[0] + s * u[0], q[1] + s * u[1]) for s in roots(qa, qb, qc)]


def roots(a, b, c):
    """The real roots of a s^2 + b s + c, a touching root included"""
    if abs(a) <= 1e-12 * (abs(b) + abs(c)):
        return [-c / b] if b != 0 else []
    disc = b * b - 4 * a * c
    if disc < 0:
        if disc < -1e-12 * (b * b + abs(4 * a * c)):
            return []
        disc = 0.0
    half = -0.5 * (b + math.copysign(math.sqrt(disc), b))
    if half == 0:
        return [0.0]
    return [half / a, c / half]


# GEOMETRIC TEST

# The ties grown by a radius are the union of a band on the outward side of
# each tie edge and a circle sector at each convex corner. Region's
# minkowski_sum with a fine circle gives the same, but took 35 s on the
# block's ring ties at 512 points. Every point of a band or sector is
# rounded towards its tie, so the test's cover lies inside the true one. A
# sector ends on the corners of its two bands, so no gap opens between them.
class Cover:
    def __init__(self, sites, nplus, dbu):
        self.sites = sites
        self.scale = max(1, round(dbu / FINE_GRID))
        self.grid = dbu / self.scale
        self.scaled = nplus.transformed(db.ICplxTrans(float(self.scale)))
        self.box = nplus.bbox()
        corners = np.abs(np.concatenate((sites.starts_dbu, [[self.box.left, self.box.bottom],
                                                            [self.box.right, self.box.top]])))
        self.extent = int(corners.max()) * self.scale

    def uncovered(self, radius):
        """The parts of the N+ areas farther than RADIUS um from every tie, on the fine grid"""
        return self.scaled - self.grown(radius)

    def grown(self, radius):
        sites = self.sites
        scaled = radius / self.grid
        if self.extent + scaled > 2 ** 30:
            raise CheckError(f"the layout spans too far for the geometric test at {radius:.3f} um")

        # NEAR THE N+ AREAS
        reach = radius / sites.dbu
        low = np.array([self.box.left - reach, self.box.bottom - reach])
        high = np.array([self.box.right + reach, self.box.top + reach])
        edges = np.nonzero(np.all((np.maximum(sites.starts_dbu, sites.ends_dbu) >= low)
                                  & (np.minimum(sites.starts_dbu, sites.ends_dbu) <= high), axis=1))[0]
        corners = np.nonzero(np.all((sites.corners_dbu >= low) & (sites.corners_dbu <= high), axis=1))[0]

        # BANDS
        offsets = np.trunc(scaled * sites.normals).astype(np.int64)
        starts = sites.starts_dbu * self.scale
        ends = sites.ends_dbu * self.scale
        polygons = []
        for edge in edges:
            a, b, o = starts[edge], ends[edge], offsets[edge]
            polygons.append(polygon(np.array((a, b, b + o, a + o))))

        # SECTORS
        step = 2 * math.acos(1 - min(1.0, SAGITTA / radius)) if radius > 0 else math.pi
        for corner in corners:
            centre = sites.corners_dbu[corner] * self.scale
            before, after = sites.before[corner], sites.after[corner]
            begin = math.atan2(before[1], before[0])
            turn = math.atan2(before[0] * after[1] - before[1] * after[0],
                              before[0] * after[0] + before[1] * after[1])
            count = max(1, math.ceil(turn / step))
            angles = begin + turn * np.arange(1, count) / count
            arc = np.trunc(scaled * np.column_stack((np.cos(angles), np.sin(angles)))).astype(np.int64)
            first_edge = sites.corner_edges[corner]
            ring = np.concatenate(([[0, 0]], [offsets[sites.previous[first_edge]]], arc,
                                   [offsets[first_edge]])) + centre
            polygons.append(polygon(ring))
        return db.Region(polygons)

    def beyond(self, radius):
        """How many N+ areas reach farther than RADIUS um from every tie"""
        return self.scaled.interacting(self.uncovered(radius)).count()

    def box_text(self, box):
        return (f"({box.left * self.grid:.3f}, {box.bottom * self.grid:.3f}) to "
                f"({box.right * self.grid:.3f}, {box.top * self.grid:.3f})")
