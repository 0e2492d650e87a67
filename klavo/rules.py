"""The latch-up tie distance (LU.b) and the wide-metal spacing of a flattened GDS cell."""

import argparse
import sys
from typing import NamedTuple

import gdstk
import numpy as np

LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

SEARCH_UM = 2.0
NM_PER_UM = 1000


class SpacingClass(NamedTuple):
    name: str
    layers: tuple
    width_um: float
    run_um: float
    space_um: float


CLASSES = (
    SpacingClass("m1", ("Metal1",), 0.3, 1.0, 0.22),
    SpacingClass("m2_m5", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    SpacingClass("10um", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    SpacingClass("tm2", ("TopMetal2",), 5.0, 50.0, 5.0),
)

LATCHUP_LAYERS = ("Activ", "nSD.block", "pSD", "NWell", "PWell.block")


class RulesError(ValueError):
    """A layout on which the rules can't be measured."""


class Latchup(NamedTuple):
    regions: int
    distance_um: float | None
    point_um: tuple | None


class Pair(NamedTuple):
    rule: str
    layer: str
    space_um: float
    run_um: float
    margin_um: float
    where_um: tuple


# reading

def load(path, cell=None):
    """Polygons of the flattened cell in integer nanometres, keyed by (layer, datatype)."""
    try:
        library = gdstk.read_gds(str(path))
    except OSError as error:
        raise RulesError(f"{path}: not a readable GDS file ({error})") from None
    if cell is None:
        tops = library.top_level()
        if len(tops) != 1:
            names = ", ".join(sorted(top.name for top in tops)) or "none"
            raise RulesError(f"{path}: expected one top cell, found {names}; name one with --cell")
        top = tops[0]
    else:
        found = [entry for entry in library.cells if entry.name == cell]
        if not found:
            raise RulesError(f"{path}: no cell named {cell}")
        top = found[0]

    # The check works on a 1 nm grid, which is the kit's database unit; finer
    # coordinates would be rounded here.
    scale = library.unit / 1e-9
    layout = {}
    for polygon in top.get_polygons(depth=None):
        points = np.rint(polygon.points * scale).astype(np.int64)
        layout.setdefault((polygon.layer, polygon.datatype), []).append(points)
    return layout


def _polygons(layout, name):
    return layout.get(LAYERS[name], [])


def _manhattan(layout, names):
    for name in names:
        for points in _polygons(layout, name):
            step = np.roll(points, -1, axis=0) - points
            slanted = (step[:, 0] != 0) & (step[:, 1] != 0)
            if slanted.any():
                x, y = points[np.argmax(slanted)] / NM_PER_UM
                raise RulesError(f"{name} has a non-Manhattan edge at ({x:.3f}, {y:.3f}) um; "
                                 f"only Manhattan geometry is checked")


# geometry

def _gdstk(points_list):
    return [gdstk.Polygon(points.astype(float)) for points in points_list]


def _ints(polygons):
    return [np.rint(polygon.points).astype(np.int64) for polygon in polygons]


def _boolean(first, second, operation):
    return _ints(gdstk.boolean(_gdstk(first), _gdstk(second), operation, precision=1))


def _opening(points_list, width_nm):
    # Shrink and regrow by half the width, like the kit's sized(-w/2).sized(w/2).
    # Miter joins keep Manhattan corners square, so what is left is every part
    # of the shape that is wider than width_nm in both directions.
    half = width_nm / 2
    shrunk = gdstk.offset(_gdstk(points_list), -half, join="miter", precision=1, use_union=True)
    if not shrunk:
        return []
    return _ints(gdstk.offset(shrunk, half, join="miter", precision=1))


def rectangles(points):
    """Interior-disjoint rectangles (x0, y0, x1, y1) that fill one Manhattan polygon."""
    x = points[:, 0]
    y = points[:, 1]
    if ((x != np.roll(x, -1)) & (y != np.roll(y, -1))).any():
        raise RulesError(f"a derived shape near ({x[0] / NM_PER_UM:.3f}, {y[0] / NM_PER_UM:.3f}) um "
                         f"is not Manhattan; only Manhattan geometry is checked")
    if len(points) == 4 and len(np.unique(x)) == 2 and len(np.unique(y)) == 2:
        return np.array([[x.min(), y.min(), x.max(), y.max()]], dtype=np.int64)

    next_y = np.roll(y, -1)
    vertical = (x == np.roll(x, -1)) & (y != next_y)
    edge_x = x[vertical]
    edge_low = np.minimum(y, next_y)[vertical]
    edge_high = np.maximum(y, next_y)[vertical]
    edge_turn = np.sign(next_y - y)[vertical]

    # slabs between successive vertex heights, nonzero winding inside
    levels = np.unique(y)
    found = []
    running = {}
    for low, high in zip(levels[:-1], levels[1:]):
        crossing = (edge_low <= low) & (edge_high >= high)
        order = np.argsort(edge_x[crossing], kind="stable")
        xs = edge_x[crossing][order]
        winding = np.cumsum(edge_turn[crossing][order])
        spans = []
        for start, end, turn in zip(xs[:-1], xs[1:], winding[:-1]):
            if turn == 0 or end == start:
                continue
            if spans and spans[-1][1] == start:
                spans[-1][1] = end
            else:
                spans.append([start, end])
        spans = {tuple(span) for span in spans}
        for span in [span for span in running if span not in spans]:
            found.append((span[0], running.pop(span), span[1], low))
        for span in spans:
            running.setdefault(span, low)
    for span, start in running.items():
        found.append((span[0], start, span[1], levels[-1]))
    return np.array(found, dtype=np.int64).reshape(-1, 4)


def _labelled_rectangles(points_list):
    pieces = [rectangles(points) for points in points_list]
    if not pieces:
        return np.zeros((0, 4), dtype=np.int64), np.zeros(0, dtype=np.int64)
    labels = np.concatenate([np.full(len(piece), index) for index, piece in enumerate(pieces)])
    return np.concatenate(pieces), labels


def _boundary(boxes, labels, axis):
    """Outer edges of labelled rectangles that run across the given axis.

    Returns two arrays of (position, start, end, label), the edges with metal
    below the position (facing up the axis) and those with metal above it.
    Pieces of one label on one line that touch are joined, so each row is a
    whole straight side.
    """
    along = 1 - axis
    sides = []
    for facing_up in (True, False):
        own = boxes[:, axis + 2] if facing_up else boxes[:, axis]
        other = boxes[:, axis] if facing_up else boxes[:, axis + 2]

        # a side of one rectangle is outer where no neighbour starts on the far side
        position = np.concatenate([own, own, other, other])
        coordinate = np.concatenate([boxes[:, along], boxes[:, along + 2]] * 2)
        count = len(boxes)
        step_own = np.concatenate([np.ones(count), -np.ones(count), np.zeros(2 * count)]).astype(np.int64)
        step_other = np.concatenate([np.zeros(2 * count), np.ones(count), -np.ones(count)]).astype(np.int64)
        step_label = np.concatenate([labels, -labels, np.zeros(2 * count, dtype=np.int64)])
        order = np.lexsort((coordinate, position))
        position = position[order]
        coordinate = coordinate[order]
        cover_own = np.cumsum(step_own[order])
        cover_other = np.cumsum(step_other[order])
        label = np.cumsum(step_label[order])
        keep = ((cover_own[:-1] > 0) & (cover_other[:-1] == 0)
                & (position[1:] == position[:-1]) & (coordinate[1:] > coordinate[:-1]))
        pieces = np.column_stack([position[:-1][keep], coordinate[:-1][keep],
                                  coordinate[1:][keep], label[:-1][keep]])

        if len(pieces):
            new = np.ones(len(pieces), dtype=bool)
            new[1:] = ((pieces[1:, 0] != pieces[:-1, 0]) | (pieces[1:, 3] != pieces[:-1, 3])
                       | (pieces[1:, 1] != pieces[:-1, 2]))
            group = np.cumsum(new) - 1
            first = np.flatnonzero(new)
            ends = np.full(len(first), np.iinfo(np.int64).min)
            np.maximum.at(ends, group, pieces[:, 2])
            pieces = np.column_stack([pieces[first, 0], pieces[first, 1], ends, pieces[first, 3]])
        sides.append(pieces.reshape(-1, 4))
    return sides


class _Grid:
    """Rectangles binned on a square grid for window queries."""

    def __init__(self, boxes, size_nm):
        self.boxes = boxes
        self.size = size_nm
        self.bins = {}
        first = boxes[:, :2] // size_nm
        last = (boxes[:, 2:] - 1) // size_nm
        for index, (x0, y0, x1, y1) in enumerate(np.column_stack([first, last])):
            for column in range(x0, x1 + 1):
                for row in range(y0, y1 + 1):
                    self.bins.setdefault((column, row), []).append(index)

    def inside(self, x0, y0, x1, y1):
        """Indices of rectangles whose interior meets the open window."""
        found = set()
        for column in range(x0 // self.size, (x1 - 1) // self.size + 1):
            for row in range(y0 // self.size, (y1 - 1) // self.size + 1):
                found.update(self.bins.get((column, row), ()))
        if not found:
            return np.zeros(0, dtype=np.int64)
        found = np.fromiter(found, dtype=np.int64)
        boxes = self.boxes[found]
        meets = (boxes[:, 0] < x1) & (boxes[:, 2] > x0) & (boxes[:, 1] < y1) & (boxes[:, 3] > y0)
        return found[meets]


# LU.b

def _nearest_tie(points, ties):
    """Distance from every point to the nearest tie rectangle."""
    best = np.full(len(points), np.inf)
    chunk = max(1, 2_000_000 // max(1, len(ties)))
    for start in range(0, len(points), chunk):
        part = points[start:start + chunk, None, :]
        dx = np.maximum(np.maximum(ties[None, :, 0] - part[..., 0], part[..., 0] - ties[None, :, 2]), 0)
        dy = np.maximum(np.maximum(ties[None, :, 1] - part[..., 1], part[..., 1] - ties[None, :, 3]), 0)
        best[start:start + chunk] = np.hypot(dx, dy).min(axis=1)
    return best


def _corner_bounds(boxes, ties):
    """Lower and upper bound on the worst tie distance inside every box.

    The distance to one rectangle is convex, so over a box it peaks at a
    corner, and the nearest tie over the box is never farther than the best
    of those peaks.
    """
    lower = np.empty(len(boxes))
    upper = np.empty(len(boxes))
    chunk = max(1, 500_000 // max(1, len(ties)))
    for start in range(0, len(boxes), chunk):
        part = boxes[start:start + chunk]
        corners = np.stack([part[:, [0, 1]], part[:, [2, 1]], part[:, [0, 3]], part[:, [2, 3]]], axis=1)
        px = corners[..., 0, None]
        py = corners[..., 1, None]
        dx = np.maximum(np.maximum(ties[:, 0] - px, px - ties[:, 2]), 0)
        dy = np.maximum(np.maximum(ties[:, 1] - py, py - ties[:, 3]), 0)
        distance = np.hypot(dx, dy)
        lower[start:start + chunk] = distance.min(axis=2).max(axis=1)
        upper[start:start + chunk] = distance.max(axis=1).min(axis=1)
    return lower, upper


def latchup(layout, tolerance_nm=0.25):
    """Worst distance from any point of N+ Activ outside NWell to the nearest substrate tie."""
    _manhattan(layout, LATCHUP_LAYERS)
    activ = _polygons(layout, "Activ")
    outside = _polygons(layout, "NWell") + _polygons(layout, "PWell.block")

    # N+ and ptap as the kit derives them
    nplus = _boolean(activ, _polygons(layout, "pSD") + _polygons(layout, "nSD.block"), "not")
    nplus = _boolean(nplus, outside, "not")
    ties = _boolean(_boolean(activ, _polygons(layout, "pSD"), "and"), outside, "not")
    if not nplus:
        return Latchup(0, None, None)
    if not ties:
        raise RulesError(f"{len(nplus)} N+ region(s) outside NWell and no substrate tie (pSD Activ outside NWell)")

    boxes, _ = _labelled_rectangles(nplus)
    boxes = boxes.astype(float)
    tie_boxes = np.concatenate([rectangles(points) for points in ties]).astype(float)

    # branch and bound over boxes
    lower, upper = _corner_bounds(boxes, tie_boxes)
    best = lower.max()
    worst_box = boxes[lower.argmax()]
    while True:
        alive = upper > best + tolerance_nm
        boxes = boxes[alive]
        if not len(boxes):
            break
        width = boxes[:, 2] - boxes[:, 0]
        height = boxes[:, 3] - boxes[:, 1]
        across = width >= height
        middle_x = (boxes[:, 0] + boxes[:, 2]) / 2
        middle_y = (boxes[:, 1] + boxes[:, 3]) / 2
        first = boxes.copy()
        second = boxes.copy()
        first[across, 2] = middle_x[across]
        second[across, 0] = middle_x[across]
        first[~across, 3] = middle_y[~across]
        second[~across, 1] = middle_y[~across]
        boxes = np.concatenate([first, second])
        lower, upper = _corner_bounds(boxes, tie_boxes)
        if lower.max() > best:
            best = lower.max()
            worst_box = boxes[lower.argmax()]

    corners = np.array([worst_box[[0, 1]], worst_box[[2, 1]], worst_box[[0, 3]], worst_box[[2, 3]]])
    point = corners[np.argmax(_nearest_tie(corners, tie_boxes))]
    return Latchup(len(nplus), float(best) / NM_PER_UM, tuple(float(value) / NM_PER_UM for value in point))


# wide-metal spacing

def _facing(low, high, limit_nm, run_nm):
    """Pairs of a side facing up (low) and a side facing down (high) across a gap.

    Returns index pairs with 0 < gap < limit_nm, different labels and an
    overlap of more than run_nm. Sides are binned along their length.
    """
    if not len(low) or not len(high):
        return np.zeros((0, 2), dtype=np.int64)
    size = max(20 * NM_PER_UM, run_nm)
    found = []
    bins_low = _spread(low, size)
    bins_high = _spread(high, size)
    for key, members_low in bins_low.items():
        members_high = bins_high.get(key)
        if members_high is None:
            continue
        members_high = members_high[np.argsort(high[members_high, 0], kind="stable")]
        position = high[members_high, 0]
        start = np.searchsorted(position, low[members_low, 0], side="right")
        stop = np.searchsorted(position, low[members_low, 0] + limit_nm, side="left")
        count = stop - start
        if not count.sum():
            continue
        left = np.repeat(members_low, count)
        offset = np.arange(count.sum()) - np.repeat(np.cumsum(count) - count, count)
        right = members_high[np.repeat(start, count) + offset]
        overlap = np.minimum(low[left, 2], high[right, 2]) - np.maximum(low[left, 1], high[right, 1])
        keep = (overlap > run_nm) & (low[left, 3] != high[right, 3])
        found.append(np.column_stack([left[keep], right[keep]]))
    if not found:
        return np.zeros((0, 2), dtype=np.int64)
    return np.unique(np.concatenate(found), axis=0)


def _spread(sides, size):
    bins = {}
    first = sides[:, 1] // size
    last = (sides[:, 2] - 1) // size
    for index, (start, stop) in enumerate(zip(first, last)):
        for key in range(start, stop + 1):
            bins.setdefault(key, []).append(index)
    return {key: np.array(members, dtype=np.int64) for key, members in bins.items()}


def _longest_clear(start, stop, blocks):
    """Longest part of [start, stop] left open by the blocking intervals."""
    best = (start, start)
    cursor = start
    for low, high in blocks[np.argsort(blocks[:, 0])]:
        if min(low, stop) - cursor > best[1] - best[0]:
            best = (cursor, min(low, stop))
        cursor = max(cursor, high)
        if cursor >= stop:
            break
    if stop - cursor > best[1] - best[0]:
        best = (cursor, stop)
    return best


def _layer_pairs(layout, layer, spacing):
    metal = _boolean(_polygons(layout, layer), [], "or")
    if not metal:
        return []
    boxes, labels = _labelled_rectangles(metal)

    wide_source = metal
    if layer == "TopMetal2":
        # the kit leaves inductor turns out of TM2.bR
        wide_source = _boolean(metal, _polygons(layout, "IND"), "not")
    wide_boxes, _ = _labelled_rectangles(_opening(wide_source, round(spacing.width_um * NM_PER_UM)))
    if not len(wide_boxes):
        return []

    # every wide rectangle belongs to the merged shape that contains it
    grid = _Grid(boxes, 10 * NM_PER_UM)
    wide_labels = np.empty(len(wide_boxes), dtype=np.int64)
    for index, (x0, y0, x1, y1) in enumerate(wide_boxes):
        wide_labels[index] = labels[grid.inside(x0, y0, x1, y1)[0]]

    limit = round((spacing.space_um + SEARCH_UM) * NM_PER_UM)
    run = round(spacing.run_um * NM_PER_UM)
    required = round(spacing.space_um * NM_PER_UM)
    found = {}
    for axis in (0, 1):
        metal_up, metal_down = _boundary(boxes, labels, axis)
        wide_up, wide_down = _boundary(wide_boxes, wide_labels, axis)
        for low, high in ((metal_up, wide_down), (wide_up, metal_down)):
            for first, second in _facing(low, high, limit, run):
                a, start_low, stop_low, label_low = low[first]
                b, start_high, stop_high, label_high = high[second]
                start = max(start_low, start_high)
                stop = min(stop_low, stop_high)

                # metal standing in the gap shields that part of the run
                window = (a, start, b, stop) if axis == 0 else (start, a, stop, b)
                blockers = boxes[grid.inside(*window)]
                blocks = blockers[:, [1, 3]] if axis == 0 else blockers[:, [0, 2]]
                start, stop = _longest_clear(start, stop, np.clip(blocks, start, stop))
                if stop - start <= run:
                    continue

                key = (axis, min(label_low, label_high), max(label_low, label_high), a, b)
                middle = (start + stop) / 2
                where = ((a + b) / 2, middle) if axis == 0 else (middle, (a + b) / 2)
                pair = Pair(spacing.name, layer, float(b - a) / NM_PER_UM, float(stop - start) / NM_PER_UM,
                            float(b - a - required) / NM_PER_UM,
                            (float(where[0]) / NM_PER_UM, float(where[1]) / NM_PER_UM))
                if key not in found or found[key].run_um < pair.run_um:
                    found[key] = pair
    return list(found.values())


def wide_spacing(layout):
    """Every pair of facing sides beside a wide line, over all classes of the rule."""
    checked = sorted({layer for spacing in CLASSES for layer in spacing.layers})
    _manhattan(layout, checked)
    pairs = []
    for spacing in CLASSES:
        for layer in spacing.layers:
            pairs.extend(_layer_pairs(layout, layer, spacing))
    return pairs


# report

def wide_lines(pairs):
    lines = [f"wide_space_pairs = {len(pairs)}"]
    if not pairs:
        lines.append(f"no wide line was found with a facing neighbour closer than "
                     f"{SEARCH_UM:g} um beyond its required space")
        return lines
    for spacing in CLASSES:
        members = [pair for pair in pairs if pair.rule == spacing.name]
        if members:
            lines.append(f"wide_space_{spacing.name}_um = {min(pair.space_um for pair in members):.3f}")
    worst = min(pairs, key=lambda pair: pair.margin_um)
    lines.append(f"wide_space_min_margin_um = {worst.margin_um:.3f}")
    lines.append(f"wide_space_worst = {worst.rule} on {worst.layer} at "
                 f"({worst.where_um[0]:.3f}, {worst.where_um[1]:.3f}) um")
    return lines


def latchup_lines(tie):
    lines = [f"lub_regions = {tie.regions}"]
    if tie.distance_um is None:
        lines.append("no N+ Activ outside NWell was found")
    else:
        lines.append(f"lub_tie_distance_um = {tie.distance_um:.3f}")
        lines.append(f"lub_worst_point_um = ({tie.point_um[0]:.3f}, {tie.point_um[1]:.3f})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m klavo.rules",
                                     description="LU.b tie distance and wide-metal spacing of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, default the only top-level cell")
    parser.add_argument("--check", action="store_true", help="exit 1 where either rule is broken")
    args = parser.parse_args(argv)
    try:
        layout = load(args.gds, args.cell)
        wide = wide_lines(wide_spacing(layout))
        tie = latchup_lines(latchup(layout))
        print("\n".join(wide), flush=True)
        print("\n".join(tie))
    except RulesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.check:
        figures = dict(line.split(" = ", 1) for line in wide + tie if " = " in line)
        broken = []
        if float(figures["lub_tie_distance_um"]) > 20.0:
            broken.append(f"LU.b: {figures['lub_tie_distance_um']} um")
        if "wide_space_min_margin_um" in figures and float(figures["wide_space_min_margin_um"]) < 0:
            broken.append(f"wide-metal spacing: margin {figures['wide_space_min_margin_um']} um")
        if broken:
            print(f"error: broken rules: {'; '.join(broken)}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
