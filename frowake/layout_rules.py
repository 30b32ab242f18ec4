# ==============================================================================
# layout_rules.py  Latch-up and wide-metal spacing checks on a GDS
# ==============================================================================

import argparse
import math
import os
import sys

try:
    import klayout.db as db
except ImportError as error:
    db = None
    IMPORT_ERROR = error


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV       = (1, 0)
NSD         = (7, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

LUB_DISTANCE_UM = 20.0

# The reach of a tie is grown with a polygon inscribed in the circle, with
# enough corners to stay within one database unit of it, so a diagonal
# distance can read long by that much and never short.
CIRCLE_ERROR_DBU = 1.0

# (name, layer, tiers of (wider than um, run above um, space um))
WIDE_METAL = [
    ("metal1",    (8, 0),   [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]),
    ("metal2",    (10, 0),  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("metal3",    (30, 0),  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("metal4",    (50, 0),  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("metal5",    (67, 0),  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("topmetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]

# Spaces up to this multiple of the rule are searched for the worst margin
SEARCH_FACTOR = 4.0

LISTED    = 10
BUCKET_UM = 10.0


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_top(path, cell_name=None):
    if db is None:
        raise RuleError(f"the klayout module cannot be imported: {IMPORT_ERROR}")
    if not os.path.isfile(path):
        raise RuleError(f"no such GDS: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path} has no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if not tops:
            raise RuleError(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops[:5])
            raise RuleError(f"{path} has {len(tops)} top cells ({names} ...); choose one with --cell")
        top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"cell {top.name} in {path} holds no shapes")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def place(layout, box):
    center = box.center()
    return f"{center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f} um"


# ------------------------------------------------------------------------------
# LU.b substrate ties
# ------------------------------------------------------------------------------

def circle(radius):
    corners = math.pi / math.acos(1.0 - CIRCLE_ERROR_DBU / radius) if radius > CIRCLE_ERROR_DBU else 4
    corners = max(16, 4 * math.ceil(corners / 4))
    points = []
    for step in range(corners):
        angle = 2.0 * math.pi * step / corners
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius):
    """Ties grown by a radius: each edge swept by a disc, which equals their Minkowski sum with it."""
    disc = circle(radius)
    grown = ties.dup()
    for edge in ties.edges().each():
        length = math.hypot(edge.dx(), edge.dy())
        shift_x = round(-edge.dy() * radius / length)
        shift_y = round(edge.dx() * radius / length)
        grown.insert(db.Polygon([
            db.Point(edge.p1.x + shift_x, edge.p1.y + shift_y), db.Point(edge.p2.x + shift_x, edge.p2.y + shift_y),
            db.Point(edge.p2.x - shift_x, edge.p2.y - shift_y), db.Point(edge.p1.x - shift_x, edge.p1.y - shift_y),
        ]))
        grown.insert(disc.moved(edge.p1.x, edge.p1.y))
    return grown.merged()


def uncovered(nplus, ties, radius):
    if radius <= 0:
        return nplus - ties
    return nplus - reach(ties, radius)


def farthest_distance(nplus, ties, low, high):
    """Largest distance from a point of N+ to the nearest tie, in dbu, given one bound each side."""
    while not uncovered(nplus, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_lub(layout, top):
    activ = shapes(layout, top, ACTIV)
    nsd = shapes(layout, top, NSD)
    psd = shapes(layout, top, PSD)
    nsd_block = shapes(layout, top, NSD_BLOCK)
    nwell = shapes(layout, top, NWELL)
    pwell_block = shapes(layout, top, PWELL_BLOCK)

    # N+ and P+ active
    # Activ is n+ wherever neither pSD nor the nSD block (7/21) covers it, and
    # drawn nSD makes it n+ even under pSD. P+ is Activ under pSD without nSD.
    # The substrate (PWell) is all that lies outside NWell and the PWell block
    # (46/21), so a tie is P+ in the substrate. ThickGateOx, SalBlock and the
    # resistor and device marks change neither type, and no device is exempt.
    nplus = (activ - (psd + nsd_block)) + (activ & nsd)
    pplus = (activ & psd) - nsd
    outside = nwell + pwell_block
    nplus_substrate = (nplus - outside).merged()
    ties = (pplus - outside).merged()

    figures = {"lub_nplus_areas": nplus_substrate.count(), "lub_ties": ties.count()}
    notes = []
    limit = to_dbu(layout, LUB_DISTANCE_UM)

    # Every part, not every shape
    # The kit's deck passes an N+ shape if any part of it comes within 20 um of
    # a tie. Here each point of N+ must, and the distance is Euclidean.
    if nplus_substrate.is_empty():
        figures["lub_violations"] = 0
        notes.append("LU.b: no N+ active outside NWell, so there is no worst distance")
        return figures, notes
    if ties.is_empty():
        figures["lub_violations"] = nplus_substrate.count()
        notes.append("LU.b: no substrate tie, so there is no worst distance")
        return figures, notes

    far = uncovered(nplus_substrate, ties, limit)
    failing = nplus_substrate.interacting(far)
    figures["lub_violations"] = failing.count()
    low, high = (limit, 2 * limit) if failing.count() else (0, limit)
    figures["lub_worst_distance_um"] = round(farthest_distance(nplus_substrate, ties, low, high) * layout.dbu, 3)
    for polygon in list(failing.each())[:LISTED]:
        notes.append(f"LU.b: N+ area at {place(layout, polygon.bbox())} reaches beyond {LUB_DISTANCE_UM:g} um of a tie")
    return figures, notes


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_part(layout, metal, width_um):
    # Shrinking by half the width drops lines of exactly that width, which
    # the rule does not count as wide.
    half = to_dbu(layout, width_um / 2)
    return metal.sized(-half).sized(half) & metal


def span(points, axis):
    along = [point.x * axis[0] + point.y * axis[1] for point in points]
    return min(along), max(along)


def subtract(intervals, cuts):
    for cut_low, cut_high in cuts:
        pieces = []
        for low, high in intervals:
            if cut_high <= low or cut_low >= high:
                pieces.append((low, high))
                continue
            if cut_low > low:
                pieces.append((low, cut_low))
            if cut_high < high:
                pieces.append((cut_high, high))
        intervals = pieces
    return intervals


class Buckets:
    """Shapes filed by bounding box on a square grid, for local look-ups."""

    def __init__(self, shapes, pitch):
        self.pitch = pitch
        self.shapes = list(shapes)
        self.table = {}
        for index, shape in enumerate(self.shapes):
            for key in self.keys(shape.bbox()):
                self.table.setdefault(key, []).append(index)

    def keys(self, box):
        for x in range(box.left // self.pitch, box.right // self.pitch + 1):
            for y in range(box.bottom // self.pitch, box.top // self.pitch + 1):
                yield x, y

    def near(self, box):
        found = set()
        for key in self.keys(box):
            found.update(self.table.get(key, ()))
        return [self.shapes[index] for index in sorted(found) if self.shapes[index].bbox().touches(box)]


def wide_run(pair, metal, wide_edges):
    """Longest parallel run of a space that has a wide part on one side and no metal inside."""
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0
    axis = (first.dx() / length, first.dy() / length)
    low_1, high_1 = span([first.p1, first.p2], axis)
    low_2, high_2 = span([second.p1, second.p2], axis)
    low, high = max(low_1, low_2), min(high_1, high_2)

    # Wide sides
    box = pair.bbox().enlarged(1, 1)
    local_edges = db.Edges(wide_edges.near(box))
    runs = []
    for edge in (first, second):
        for part in (db.Edges(edge) & local_edges).merged().each():
            part_low, part_high = span([part.p1, part.p2], axis)
            if min(part_high, high) > max(part_low, low):
                runs.append((max(part_low, low), min(part_high, high)))

    # Shielding
    # The check's own shielding drops a pair only when the metal between
    # hides it whole, so a short line inside the gap is cut out here.
    inside = db.Region(pair.polygon(0)) & db.Region(metal.near(box))
    shadows = [span(list(polygon.each_point_hull()), axis) for polygon in inside.each()]
    runs = subtract(runs, shadows)
    return max((high - low for low, high in runs), default=0)


def wide_spaces(layout, metal, wide, run_um, distance_um):
    # A two-layer separation check between the metal and its wide part misses
    # two wide lines facing each other, because each wide edge is shielded by
    # the metal edge on top of it. The spaces are found on the metal alone
    # (notches included) and kept where a wide part runs along one side.
    run = to_dbu(layout, run_um)
    pairs = metal.space_check(to_dbu(layout, distance_um), False, db.Metrics.Projection, None, run + 1, None)
    pitch = to_dbu(layout, BUCKET_UM)
    wide_edges = Buckets(wide.edges().each(), pitch)
    metal_shapes = Buckets(metal.each(), pitch)
    return [pair for pair in pairs.each() if wide_run(pair, metal_shapes, wide_edges) > run]


def check_wide_space(layout, top):
    figures = {}
    notes = []
    total = 0
    wide_lines = 0
    worst_margin = None
    checked = 0

    for name, layer, tiers in WIDE_METAL:
        metal = shapes(layout, top, layer)
        if metal.is_empty():
            continue
        checked += 1
        candidates = metal - shapes(layout, top, IND) if name == "topmetal2" else metal
        markers = db.Region()
        smallest = None

        for tier, (width_um, run_um, space_um) in enumerate(tiers):
            wide = wide_part(layout, candidates, width_um)
            if wide.is_empty():
                continue
            if tier == 0:
                wide_lines += wide.merged().count()
            near = wide_spaces(layout, metal, wide, run_um, SEARCH_FACTOR * space_um)
            for pair in near:
                space = pair.distance() * layout.dbu
                margin = space - space_um
                if worst_margin is None or margin < worst_margin:
                    worst_margin = margin
                if tier == 0 and (smallest is None or space < smallest):
                    smallest = space
            limit = to_dbu(layout, space_um)
            for pair in near:
                if pair.distance() < limit:
                    markers.insert(pair.polygon(1))

        markers.merge()
        count = markers.count()
        total += count
        figures[f"wide_space_violations_{name}"] = count
        if smallest is not None:
            figures[f"wide_space_min_{name}_um"] = round(smallest, 3)
        for polygon in list(markers.each())[:LISTED]:
            notes.append(f"{name}: space beside a wide line at {place(layout, polygon.bbox())} is below the rule")

    figures["wide_space_lines"] = wide_lines
    figures["wide_space_violations"] = total
    if worst_margin is not None:
        figures["wide_space_worst_margin_um"] = round(worst_margin, 3)
    elif checked:
        notes.append("wide space: no wide line has a neighbour over a long run within four times its rule, "
                     "so there is no worst margin")
    else:
        notes.append("wide space: no Metal1 to Metal5 or TopMetal2 shapes")
    return figures, notes


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def report(figures, notes):
    width = max(len(name) for name in figures)
    for name, value in figures.items():
        text = f"{value:.3f}" if isinstance(value, float) else str(value)
        print(f"{name:<{width}} = {text}")
    for note in notes:
        print(f"note: {note}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="frowake.layout_rules")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    try:
        layout, top = read_top(args.gds, args.cell)
        lub, lub_notes = check_lub(layout, top)
        wide, wide_notes = check_wide_space(layout, top)
    except RuleError as error:
        print(f"frowake.layout_rules: {error}", file=sys.stderr)
        return 2
    except RuntimeError as error:
        print(f"frowake.layout_rules: check failed: {error}", file=sys.stderr)
        return 2

    print(f"note: cell {top.name} of {args.gds}")
    report({**lub, **wide}, lub_notes + wide_notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
