"""Latch-up tie distance (LU.b) and the wide-line spacing rules, measured on a GDS layout."""
import argparse
import math
import pathlib
import re
import sys
from dataclasses import dataclass

import gdstk
import numpy as np

# drawing layers of the kit's DRC deck
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "pSD", "Cont", "Metal1")

TIE_DISTANCE_UM = 20.0
TIE_TOLERANCE_UM = 1e-4


@dataclass(frozen=True)
class WideRule:
    name: str
    width_um: float
    run_um: float
    space_um: float


@dataclass(frozen=True)
class WideGroup:
    prefix: str
    title: str
    layers: tuple
    rules: tuple
    exclude: str = ""


WIDE_GROUPS = (
    WideGroup("m1", "Metal1", ("Metal1",),
              (WideRule("M1.e", 0.3, 1.0, 0.22), WideRule("M1.f", 10.0, 10.0, 0.6))),
    WideGroup("mx", "Metal2 to Metal5", ("Metal2", "Metal3", "Metal4", "Metal5"),
              (WideRule("Mn.e", 0.39, 1.0, 0.24), WideRule("Mn.f", 10.0, 10.0, 0.6))),
    WideGroup("tm2", "TopMetal2", ("TopMetal2",),
              (WideRule("TM2.bR", 5.0, 50.0, 5.0),), exclude="IND"),
)


class LayoutError(Exception):
    """A layout on which the rules cannot be measured."""


class Layout:
    def __init__(self, path, cell_name=None):
        try:
            unit, precision = gdstk.gds_units(path)
            library = gdstk.read_gds(path, unit=1e-6)
        except OSError as error:
            raise LayoutError(f"cannot read {path}: {error}") from None
        if not unit > 0 or not precision > 0:
            raise LayoutError(f"{path} has no valid units")
        self.grid = precision / 1e-6

        if cell_name is None:
            tops = library.top_level()
            if len(tops) != 1:
                names = ", ".join(sorted(cell.name for cell in tops)) or "none"
                raise LayoutError(f"{path} needs --cell: top cells are {names}")
            cell = tops[0]
        else:
            cells = [cell for cell in library.cells if cell.name == cell_name]
            if not cells:
                raise LayoutError(f"{path} has no cell {cell_name}")
            cell = cells[0]

        self.labels = {label.text for label in cell.get_labels(depth=0)}
        self.cell_name = cell.name
        self.shapes = {name: [] for name in LAYERS}
        by_number = {number: name for name, number in LAYERS.items()}
        for polygon in cell.get_polygons(apply_repetitions=True, include_paths=True):
            name = by_number.get((polygon.layer, polygon.datatype))
            if name is not None:
                self.shapes[name].append(polygon.points)
        missing = [name for name in REQUIRED if not self.shapes[name]]
        if missing:
            raise LayoutError(f"{path} cell {cell.name} has no {', '.join(missing)} "
                              f"({', '.join('%d/%d' % LAYERS[name] for name in missing)})")

    def merged(self, *names):
        polygons = [gdstk.Polygon(points) for name in names for points in self.shapes[name]]
        return boolean(polygons, [], "or", self.grid)


def boolean(first, second, operation, grid):
    return gdstk.boolean(first, second, operation, precision=grid)


def opening(polygons, width, grid):
    """Parts of polygons wider than width: shrink and grow back by half of it."""
    shrunk = gdstk.offset(polygons, -width / 2, join="miter", precision=grid, use_union=True)
    return gdstk.offset(shrunk, width / 2, join="miter", precision=grid)


def to_grid(polygons, grid):
    return [np.rint(polygon.points / grid).astype(np.int64) for polygon in polygons]


def boundary_edges(polygons):
    """Edges with the material on their left, as (x1, y1, x2, y2) in grid units, and the polygon of each.

    gdstk returns a polygon with holes as one outline joined to each hole by a slit.
    Collinear edges running both ways cancel, which removes the slits, and pieces of one
    line are joined so that an edge is as long as the side it draws.
    """
    if not polygons:
        return np.zeros((0, 4), np.int64), np.zeros(0, np.int64)
    starts, ends, owners = [], [], []
    for index, points in enumerate(polygons):
        x, y = points[:, 0], points[:, 1]
        twice_area = np.dot(x, np.roll(y, -1)) - np.dot(np.roll(x, -1), y)
        if twice_area < 0:
            points = points[::-1]
        starts.append(points)
        ends.append(np.roll(points, -1, axis=0))
        owners.append(np.full(len(points), index, np.int64))
    start = np.concatenate(starts)
    end = np.concatenate(ends)
    owner = np.concatenate(owners)
    step = end - start
    keep = np.any(step != 0, axis=1)
    start, end, owner, step = start[keep], end[keep], owner[keep], step[keep]

    # lines keyed by reduced direction and offset
    divisor = np.gcd(step[:, 0], step[:, 1])
    ux, uy = step[:, 0] // divisor, step[:, 1] // divisor
    sign = np.where((ux < 0) | ((ux == 0) & (uy < 0)), -1, 1)
    ux, uy = ux * sign, uy * sign
    offset = ux * start[:, 1] - uy * start[:, 0]
    t_start = ux * start[:, 0] + uy * start[:, 1]
    t_end = ux * end[:, 0] + uy * end[:, 1]

    # net winding along each line
    keys = [np.tile(key, 2) for key in (owner, ux, uy, offset)]
    position = np.concatenate([np.minimum(t_start, t_end), np.maximum(t_start, t_end)])
    change = np.concatenate([sign, -sign])
    order = np.lexsort((position, keys[3], keys[2], keys[1], keys[0]))
    keys = [key[order] for key in keys]
    position, change = position[order], change[order]
    net = np.cumsum(change)
    same_line = np.ones(len(position) - 1, bool)
    for key in keys:
        same_line &= key[1:] == key[:-1]
    valid = np.nonzero(same_line & (position[1:] > position[:-1]) & (net[:-1] != 0))[0]
    if len(valid) == 0:
        return np.zeros((0, 4), np.int64), np.zeros(0, np.int64)

    # join pieces of one side
    lo, hi, winding = position[valid], position[valid + 1], net[valid]
    line = [key[valid] for key in keys]
    joined = (lo[1:] == hi[:-1]) & (winding[1:] == winding[:-1])
    for key in line:
        joined &= key[1:] == key[:-1]
    first = np.concatenate([[True], ~joined])
    last = np.concatenate([~joined, [True]])
    lo, hi, winding = lo[first], hi[last], winding[first]
    owner, ux, uy, offset = (key[first] for key in line)

    norm = ux * ux + uy * uy
    low_point = np.stack([(lo * ux - offset * uy) // norm, (lo * uy + offset * ux) // norm], axis=1)
    high_point = np.stack([(hi * ux - offset * uy) // norm, (hi * uy + offset * ux) // norm], axis=1)
    forward = (winding > 0)[:, None]
    edges = np.concatenate([np.where(forward, low_point, high_point),
                            np.where(forward, high_point, low_point)], axis=1)
    return edges, owner


def point_segment_distance(points, segments):
    """Distance of every point (n, 2) to every segment (m, 4), shape (n, m)."""
    ax, ay = segments[:, 0], segments[:, 1]
    dx, dy = segments[:, 2] - ax, segments[:, 3] - ay
    length2 = dx * dx + dy * dy
    px = points[:, 0, None] - ax
    py = points[:, 1, None] - ay
    t = np.clip((px * dx + py * dy) / length2, 0.0, 1.0)
    return np.hypot(px - t * dx, py - t * dy)


# LU.b

def trapezoids(edges):
    """Split one region into trapezoids (y0, y1, x0 left, x0 right, x1 left, x1 right)."""
    x1, y1, x2, y2 = (edges[:, i].astype(float) for i in range(4))
    sloped = y1 != y2
    x1, y1, x2, y2 = x1[sloped], y1[sloped], x2[sloped], y2[sloped]
    bottom, top = np.minimum(y1, y2), np.maximum(y1, y2)
    pieces = []
    levels = np.unique(np.concatenate([y1, y2]))
    for low, high in zip(levels[:-1], levels[1:]):
        spanning = (bottom <= low) & (top >= high)
        if not np.any(spanning):
            continue
        xa, ya, xb, yb = x1[spanning], y1[spanning], x2[spanning], y2[spanning]
        at_low = xa + (xb - xa) * (low - ya) / (yb - ya)
        at_high = xa + (xb - xa) * (high - ya) / (yb - ya)
        order = np.argsort(at_low + at_high, kind="stable")
        at_low, at_high = at_low[order], at_high[order]
        for left in range(0, len(order) - 1, 2):
            pieces.append((low, high, at_low[left], at_low[left + 1], at_high[left], at_high[left + 1]))
    return np.array(pieces, float).reshape(-1, 6)


def piece_corners(pieces):
    y0, y1, l0, r0, l1, r1 = pieces.T
    return np.stack([np.stack([l0, y0], 1), np.stack([r0, y0], 1),
                     np.stack([r1, y1], 1), np.stack([l1, y1], 1)], axis=1)


def split(pieces):
    y0, y1, l0, r0, l1, r1 = pieces.T
    across = np.maximum(r0 - l0, r1 - l1) >= (y1 - y0)
    m0, m1 = (l0 + r0) / 2, (l1 + r1) / 2
    ym = (y0 + y1) / 2
    ml, mr = (l0 + l1) / 2, (r0 + r1) / 2
    side = np.concatenate([np.stack([y0, y1, l0, m0, l1, m1], 1)[across],
                           np.stack([y0, y1, m0, r0, m1, r1], 1)[across]])
    stacked = np.concatenate([np.stack([y0, ym, l0, r0, ml, mr], 1)[~across],
                              np.stack([ym, y1, ml, mr, l1, r1], 1)[~across]])
    return np.concatenate([side, stacked])


def bounds(pieces, ties):
    """Lower and upper bound of the tie distance over each convex piece.

    The distance to one tie edge is convex, so over a piece it peaks at a corner. The distance
    to the nearest tie is at least its largest value at a corner and at most the smallest,
    over the tie edges, of each edge's largest corner distance.
    """
    lower = np.empty(len(pieces))
    upper = np.empty(len(pieces))
    chunk = max(1, 2_000_000 // (4 * len(ties)))
    for begin in range(0, len(pieces), chunk):
        corners = piece_corners(pieces[begin:begin + chunk])
        count = len(corners)
        distance = point_segment_distance(corners.reshape(-1, 2), ties).reshape(count, 4, -1)
        lower[begin:begin + count] = distance.min(axis=2).max(axis=1)
        upper[begin:begin + count] = distance.max(axis=1).min(axis=1)
    return lower, upper


def farthest_from_ties(region_edges, ties):
    """Largest distance from a point of the region to the nearest tie edge, in the edges' unit."""
    pieces = trapezoids(region_edges)
    corners = piece_corners(pieces).reshape(-1, 2)
    low_corner, high_corner = corners.min(axis=0), corners.max(axis=0)

    # tie edges that can be nearest somewhere in the region
    box = np.array([low_corner, [high_corner[0], low_corner[1]], high_corner, [low_corner[0], high_corner[1]]])
    reach = point_segment_distance(box, ties).max(axis=0).min()
    gap_x = np.maximum(0, np.maximum(np.minimum(ties[:, 0], ties[:, 2]) - high_corner[0],
                                     low_corner[0] - np.maximum(ties[:, 0], ties[:, 2])))
    gap_y = np.maximum(0, np.maximum(np.minimum(ties[:, 1], ties[:, 3]) - high_corner[1],
                                     low_corner[1] - np.maximum(ties[:, 1], ties[:, 3])))
    ties = ties[np.hypot(gap_x, gap_y) <= reach * (1 + 1e-9)]

    best = -math.inf
    while len(pieces):
        lower, upper = bounds(pieces, ties)
        best = max(best, lower.max())
        y0, y1, l0, r0, l1, r1 = pieces.T
        size = np.maximum(np.maximum(r0 - l0, r1 - l1), y1 - y0)
        open_pieces = (upper > best + TIE_TOLERANCE_UM) & (size > TIE_TOLERANCE_UM / 10)
        pieces = split(pieces[open_pieces])
    return best


def latchup(layout):
    # The deck flags only N+ areas that lie wholly beyond its octagon-sized ties and takes any
    # p+ area as a tie. We check every point against round distances and require a contact.
    grid = layout.grid
    well = layout.merged("NWell", "PWell block")
    activ = layout.merged("Activ")
    n_plus = boolean(boolean(activ, layout.merged("pSD", "nSD block"), "not", grid), well, "not", grid)
    p_plus = boolean(boolean(activ, layout.merged("pSD"), "and", grid), well, "not", grid)

    # a tie needs a contact on it
    contacts = layout.merged("Cont")
    contact_boxes = np.array([polygon.bounding_box() for polygon in contacts]).reshape(-1, 4)
    ties = []
    for polygon in p_plus:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        near = np.nonzero((contact_boxes[:, 0] < x1) & (contact_boxes[:, 2] > x0)
                          & (contact_boxes[:, 1] < y1) & (contact_boxes[:, 3] > y0))[0]
        if near.size and boolean([polygon], [contacts[i] for i in near], "and", grid):
            ties.append(polygon)

    figures, notes = {}, []
    if not n_plus:
        notes.append("no N+ active outside NWell")
        figures["lu_b_violations"] = 0
        return figures, notes
    if not ties:
        notes.append("no contacted pSD tie outside NWell")
        figures["lu_b_violations"] = len(n_plus)
        figures["lu_b_worst_um"] = math.inf
        return figures, notes

    tie_edges = boundary_edges(to_grid(ties, grid))[0].astype(float) * grid
    region_edges, owner = boundary_edges(to_grid(n_plus, grid))
    region_edges = region_edges.astype(float) * grid
    worst = [farthest_from_ties(region_edges[owner == index], tie_edges) for index in np.unique(owner)]
    figures["lu_b_violations"] = int(sum(distance > TIE_DISTANCE_UM for distance in worst))
    figures["lu_b_worst_um"] = max(worst)
    return figures, notes


# wide-line spacing

def clip_outside(segments, lines):
    """Part of each segment on the outer (right) side of its line, and whether any of it lies strictly outside."""
    lx, ly = lines[:, 2] - lines[:, 0], lines[:, 3] - lines[:, 1]
    side_start = lx * (segments[:, 1] - lines[:, 1]) - ly * (segments[:, 0] - lines[:, 0])
    side_end = lx * (segments[:, 3] - lines[:, 1]) - ly * (segments[:, 2] - lines[:, 0])
    with np.errstate(divide="ignore", invalid="ignore"):
        cut = side_start / (side_start - side_end)
        cut_x = segments[:, 0] + cut * (segments[:, 2] - segments[:, 0])
        cut_y = segments[:, 1] + cut * (segments[:, 3] - segments[:, 1])
    clipped = segments.copy()
    start_in, end_in = side_start <= 0, side_end <= 0
    clipped[~start_in, 0], clipped[~start_in, 1] = cut_x[~start_in], cut_y[~start_in]
    clipped[~end_in, 2], clipped[~end_in, 3] = cut_x[~end_in], cut_y[~end_in]
    facing = np.minimum(side_start, side_end) < 0
    return clipped, facing


def projection(onto, other):
    dx, dy = onto[:, 2] - onto[:, 0], onto[:, 3] - onto[:, 1]
    length2 = dx * dx + dy * dy
    t0 = np.clip(((other[:, 0] - onto[:, 0]) * dx + (other[:, 1] - onto[:, 1]) * dy) / length2, 0, 1)
    t1 = np.clip(((other[:, 2] - onto[:, 0]) * dx + (other[:, 3] - onto[:, 1]) * dy) / length2, 0, 1)
    return np.sqrt(length2) * np.abs(t1 - t0)


def segment_distance(first, second):
    def to_segment(points, segments):
        dx, dy = segments[:, 2] - segments[:, 0], segments[:, 3] - segments[:, 1]
        px, py = points[:, 0] - segments[:, 0], points[:, 1] - segments[:, 1]
        length2 = dx * dx + dy * dy
        t = np.clip((px * dx + py * dy) / np.where(length2 > 0, length2, 1), 0, 1)
        return np.hypot(px - t * dx, py - t * dy)
    return np.minimum.reduce([to_segment(first[:, 0:2], second), to_segment(first[:, 2:4], second),
                              to_segment(second[:, 0:2], first), to_segment(second[:, 2:4], first)])


def facing_pairs(wide, metal, run):
    """Facing edge pairs (wide edge, metal edge) whose parallel run exceeds run, with their space."""
    def long_enough(edges):
        return edges[np.hypot(edges[:, 2] - edges[:, 0], edges[:, 3] - edges[:, 1]) > run]
    wide, metal = long_enough(wide), long_enough(metal)
    found_wide, found_metal, found_space = [], [], []
    chunk = max(1, 1_000_000 // max(1, len(metal)))
    for begin in range(0, len(wide), chunk):
        block = wide[begin:begin + chunk]
        w_index, m_index = np.nonzero(
            (block[:, None, 2] - block[:, None, 0]) * (metal[None, :, 2] - metal[None, :, 0])
            + (block[:, None, 3] - block[:, None, 1]) * (metal[None, :, 3] - metal[None, :, 1]) < 0)
        a, b = block[w_index], metal[m_index]
        overlap = np.maximum(projection(a, b), projection(b, a)) > run
        a, b, w_index, m_index = a[overlap], b[overlap], w_index[overlap], m_index[overlap]
        b_clipped, b_facing = clip_outside(b, a)
        a_clipped, a_facing = clip_outside(a, b)
        facing = a_facing & b_facing
        found_wide.append(a[facing])
        found_metal.append(b[facing])
        found_space.append(segment_distance(a_clipped[facing], b_clipped[facing]))
    if not found_space:
        return np.zeros((0, 4)), np.zeros((0, 4)), np.zeros(0)
    return np.concatenate(found_wide), np.concatenate(found_metal), np.concatenate(found_space)


def pair_key(first, second):
    def side(edge):
        points = sorted([(round(edge[0], 6), round(edge[1], 6)), (round(edge[2], 6), round(edge[3], 6))])
        return tuple(points)
    return tuple(sorted([side(first), side(second)]))


def wide_space(layout):
    # Two wide lines facing each other are a pair like any other. The deck's shielded two-layer
    # check misses them, because each wide copy hides behind its own line's edge.
    grid = layout.grid
    figures, notes = {}, []
    total = 0
    for group in WIDE_GROUPS:
        violations = 0
        smallest = math.inf
        wide_seen = drawn = False
        for name in group.layers:
            if not layout.shapes[name]:
                continue
            drawn = True
            metal = layout.merged(name)
            base = boolean(metal, layout.merged(group.exclude), "not", grid) if group.exclude else metal
            metal_edges = boundary_edges(to_grid(metal, grid))[0].astype(float) * grid
            for rule in group.rules:
                wide = opening(base, rule.width_um, grid)
                if not wide:
                    continue
                wide_seen = True
                wide_edges = boundary_edges(to_grid(wide, grid))[0].astype(float) * grid
                first, second, space = facing_pairs(wide_edges, metal_edges, rule.run_um + grid / 2)
                if len(space):
                    smallest = min(smallest, space.min())
                close = space < rule.space_um - grid / 2
                violations += len({pair_key(a, b) for a, b in zip(first[close], second[close])})

        figures[f"{group.prefix}_wide_space_violations"] = violations
        total += violations
        if not drawn:
            notes.append(f"no {group.title} shapes")
        elif not wide_seen:
            notes.append(f"no wide {group.title} lines")
        elif math.isinf(smallest):
            notes.append(f"no {group.title} space beside a wide line over a long enough run")
        else:
            figures[f"{group.prefix}_wide_space_min_um"] = smallest
    figures["wide_space_violations"] = total
    return figures, notes


def subcircuit_ports(path, name):
    """Ports of subcircuit NAME in a SPICE netlist, continuation lines joined."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise LayoutError(f"{path} has no subcircuit {name}")


def unlabelled_ports(layout, netlist):
    """Ports of the netlist's subcircuit of the layout's top cell that no label in that cell names."""
    ports = subcircuit_ports(netlist, layout.cell_name)
    return [port for port in ports if port not in layout.labels]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kapseg.layout_rules",
                                     description="LU.b tie distance and wide-line spacing of a GDS layout")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top-level cell)")
    parser.add_argument("--netlist", help="a netlist whose subcircuit of the top cell must have every port "
                                          "labelled in the layout, so that the figures are of that circuit")
    arguments = parser.parse_args(argv)
    try:
        layout = Layout(arguments.gds, arguments.cell)
        if arguments.netlist:
            missing = unlabelled_ports(layout, arguments.netlist)
            if missing:
                raise LayoutError(f"{arguments.gds} labels no {', '.join(missing)} of {layout.cell_name}")
            print(f"note: every port of {layout.cell_name} in {arguments.netlist} is labelled")
        results = [latchup(layout), wide_space(layout)]
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for figures, notes in results:
        for note in notes:
            print(f"note: {note}")
        for name, value in figures.items():
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
