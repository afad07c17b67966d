import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# layer numbers of the IHP SG13G2 layer map (drawing datatypes)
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

TIE_REACH_UM = 20.0

# name, layer, least space, width the line must exceed, run the pair must exceed (um)
SPACING_RULES = [
    ("m1_e", "Metal1", 0.22, 0.3, 1.0),
    ("m1_f", "Metal1", 0.6, 10.0, 10.0),
] + [
    (f"m{number}_{suffix}", f"Metal{number}", space, width, run)
    for number in range(2, 6)
    for suffix, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))
] + [
    ("tm2_br", "TopMetal2", 5.0, 5.0, 50.0),
]

# a GDSII stream opens with a 6-byte HEADER record
GDS_HEADER = b"\x00\x06\x00\x02"

CIRCLE_POINTS = 256


class LayoutError(Exception):
    pass


def read_layout(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as handle:
        head = handle.read(4)
    if not head:
        raise LayoutError(f"{path}: empty file")
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from None
    if top_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise LayoutError(f"{path}: give --top, the top cells are {names}")
        return layout, tops[0]
    cell = layout.cell(top_name)
    if cell is None:
        raise LayoutError(f"{path}: no cell named {top_name}")
    return layout, cell


def layer_region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def point_text(point, dbu):
    return f"x = {point.x * dbu:.3f} y = {point.y * dbu:.3f} um"


def box_text(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def circle(radius):
    # circumscribed, with edge midpoints on the axes, so axis-aligned distances come out exact
    scale = radius / math.cos(math.pi / CIRCLE_POINTS)
    points = []
    for index in range(CIRCLE_POINTS):
        angle = (index + 0.5) * 2.0 * math.pi / CIRCLE_POINTS
        points.append(db.Point(round(scale * math.cos(angle)), round(scale * math.sin(angle))))
    return db.Polygon(points)


class TieReach:
    """The area within a distance of a substrate tie, kept per distance."""

    def __init__(self, ties):
        self.ties = ties
        self.pieces = ties.decompose_convex_to_region()
        self.cache = {}

    def within(self, distance):
        if distance <= 0:
            return self.ties
        if distance not in self.cache:
            self.cache[distance] = self.pieces.minkowski_sum(circle(distance)).merged()
        return self.cache[distance]

    def farthest(self, area, low, high):
        """The distance (dbu) from the tie of the farthest point of area, known to lie in (low, high]."""
        while high - low > 1:
            middle = (low + high) // 2
            if (area - self.within(middle)).is_empty():
                high = middle
            else:
                low = middle
        # equally far points may lie apart: name one of them
        spot = next(iter((area - self.within(low)).each())).bbox().center()
        return high, spot


def substrate_areas(layout, cell):
    """N+ active area in PWell and the pSD-PWell ties, derived as the kit's deck derives them."""
    activ = layer_region(layout, cell, "Activ")
    psd = layer_region(layout, cell, "pSD")
    digisub = layer_region(layout, cell, "DigiSub")
    pwell = (db.Region(cell.bbox())
             - layer_region(layout, cell, "PWell.block")
             - layer_region(layout, cell, "NWell")
             - (digisub - digisub.sized(-1)))
    nplus = activ - (psd + layer_region(layout, cell, "nSD.block"))
    ties = (activ & psd) & pwell
    return (nplus & pwell).merged(), ties.merged()


def check_tie_reach(layout, cell, nplus, ties):
    dbu = layout.dbu
    reach = round(TIE_REACH_UM / dbu)
    violations = []
    if ties.is_empty():
        for polygon in nplus.each():
            violations.append(f"lu_b violation at {point_text(polygon.bbox().center(), dbu)}: "
                              f"N+ area of {polygon.area() * dbu * dbu:.3f} um2 with no substrate tie in the layout")
        return math.inf, None, violations
    tie_reach = TieReach(ties)
    span = nplus.bbox() + ties.bbox()
    ceiling = math.ceil(math.hypot(span.width(), span.height())) + 1
    worst, spot = tie_reach.farthest(nplus, 0, ceiling)
    outside = (nplus - tie_reach.within(reach)).merged()
    for polygon in outside.each():
        piece = db.Region(polygon)
        distance, far = tie_reach.farthest(piece, reach, worst)
        violations.append(f"lu_b violation at {point_text(far, dbu)}: N+ {distance * dbu:.3f} um from "
                          f"the nearest substrate tie, {polygon.area() * dbu * dbu:.3f} um2 beyond "
                          f"{TIE_REACH_UM:g} um, bounding box {box_text(polygon.bbox(), dbu)}")
    return worst * dbu, spot, violations


def wide_edges(metal, width, keep_out):
    """Edges of metal behind which the line is wider than width (dbu)."""
    narrow = metal.width_check(width + 1, False, db.Metrics.Projection)
    edges = metal.edges() - narrow.edges()
    if not keep_out.is_empty():
        edges = edges.outside_part(keep_out)
    return edges


def along(edge, direction):
    ends = sorted(point.x * direction[0] + point.y * direction[1] for point in (edge.p1, edge.p2))
    return ends[0], ends[1]


def longest_wide_run(pair, wide):
    """Longest stretch over which the two edges face each other with a wide line on either side."""
    first, second = pair.first, pair.second
    length = first.length()
    direction = ((first.p2.x - first.p1.x) / length, (first.p2.y - first.p1.y) / length)
    low_first, high_first = along(first, direction)
    low_second, high_second = along(second, direction)
    low, high = max(low_first, low_second), min(high_first, high_second)
    stretches = []
    for edge in db.Edges([first, second]) & wide:
        start, end = along(edge, direction)
        start, end = max(start, low), min(end, high)
        if end > start:
            stretches.append((start, end))
    longest = 0.0
    current = None
    for start, end in sorted(stretches):
        if current and start <= current[1]:
            current = (current[0], max(current[1], end))
        else:
            current = (start, end)
        longest = max(longest, current[1] - current[0])
    return longest


def check_spacing(layout, cell, rule, keep_out):
    name, layer, space, width, run = rule
    dbu = layout.dbu
    metal = layer_region(layout, cell, layer)
    result = {"name": name, "layer": layer, "space": space, "worst": None, "violations": [],
              "search": 2 * space, "empty": metal.is_empty()}
    if metal.is_empty():
        return result
    wide = wide_edges(metal, round(width / dbu), keep_out if layer == "TopMetal2" else db.Region())
    if wide.is_empty():
        return result
    # between separate shapes only: the kit's rule is for lines, its plain space rule for space or notch
    # a search at twice the rule also gives the worst figure of a clean layout
    pairs = metal.isolated_check(round(2 * space / dbu), False, db.Metrics.Projection)
    least_run = run / dbu
    for pair in pairs.each():
        stretch = longest_wide_run(pair, wide)
        if stretch <= least_run + 0.5:
            continue
        distance = pair.distance() * dbu
        if result["worst"] is None or distance < result["worst"]:
            result["worst"] = distance
        if distance < space - 0.5 * dbu:
            result["violations"].append(
                f"{name} violation at {point_text(pair.bbox().center(), dbu)}: {layer} space "
                f"{distance:.3f} um over a {stretch * dbu:.3f} um run beside a line wider than "
                f"{width:g} um, at least {space:g} um needed")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="LU.b and the wide-line spacing rules of IHP SG13G2, measured on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = read_layout(arguments.gds, arguments.top)
        nplus, ties = substrate_areas(layout, cell)
        if nplus.is_empty():
            raise LayoutError(f"{cell.name}: no N+ active area outside NWell, LU.b has nothing to measure")
        if all(layer_region(layout, cell, layer).is_empty() for layer in {rule[1] for rule in SPACING_RULES}):
            raise LayoutError(f"{cell.name}: no metal on Metal1 to Metal5 or TopMetal2, "
                              "the spacing rules have nothing to measure")
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    dbu = layout.dbu
    failed = False
    worst, spot, violations = check_tie_reach(layout, cell, nplus, ties)
    worst_text = "inf" if math.isinf(worst) else f"{worst:.3f}"
    line = f"lu_b worst_um = {worst_text} violations = {len(violations)}"
    if spot is not None:
        line += f" (farthest N+ at {point_text(spot, dbu)})"
    else:
        line += " (no substrate tie)"
    print(line)
    for text in violations:
        print(f"  {text}")
    failed |= bool(violations)

    keep_out = layer_region(layout, cell, "IND")
    for rule in SPACING_RULES:
        result = check_spacing(layout, cell, rule, keep_out)
        if result["worst"] is None:
            note = (f"no {result['layer']}" if result["empty"] else
                    f"no wide run closer than {result['search']:g} um")
            print(f"{result['name']} worst_um = none violations = 0 ({note})")
        else:
            print(f"{result['name']} worst_um = {result['worst']:.3f} violations = {len(result['violations'])}")
        for text in result["violations"]:
            print(f"  {text}")
        failed |= bool(result["violations"])

    print(f"rules: {'FAIL' if failed else 'PASS'} on {cell.name} in {arguments.gds}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
