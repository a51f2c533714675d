"""Two kit rules that the kit's DRC deck does not hold as the specification asks, measured on GDS files.

    python3 layout/rules.py FILE.gds ...      (make rules)

LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie. The wide-metal
spacing rules of Metal1 to Metal5 (M1.e, M1.f, Mn.e, Mn.f) and TopMetal2 (TM2.bR). Each violation is
printed with its file, rule and place, and any violation, or a file that is missing or cannot be read,
fails the run.
"""
import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
TIE_REACH_UM = 20.0
GRID_UM = 0.25

# (rule, layer, line wider than, run above, least space), all in um
WIDE_SPACING = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    *[(f"M{n}.e", layer, 0.39, 1.0, 0.24) for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))],
    *[(f"M{n}.f", layer, 10.0, 10.0, 0.6) for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))],
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    """A layout that cannot be checked."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# LATCH-UP TIES

def boxes(polygons):
    """Corners (x1, y1, x2, y2) in um of the rectangles that make up Manhattan polygons."""
    rows = []
    for polygon in polygons.each():
        if not polygon.is_rectilinear():
            raise RuleError(f"a tie at {polygon.bbox().center()} is not rectilinear")
        for part in polygon.decompose_trapezoids():
            box = part.bbox()
            rows.append((box.left, box.bottom, box.right, box.top))
    return np.array(rows, dtype=float).reshape(-1, 4)


def distance_to_boxes(x, y, corners):
    dx = np.maximum(np.maximum(corners[None, :, 0] - x[:, None], 0), x[:, None] - corners[None, :, 2])
    dy = np.maximum(np.maximum(corners[None, :, 1] - y[:, None], 0), y[:, None] - corners[None, :, 3])
    return np.sqrt(dx ** 2 + dy ** 2).min(axis=1)


def tie_reach(layout, top):
    """LU.b: every part of an N+ area outside an NWell lies within 20 um of a contacted substrate tie.
    The N+ area is cut into grid cells, and a cell passes only if its farthest corner is within reach,
    so a miss is never hidden by the grid."""
    scale = layout.dbu
    activ, psd, well = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - well
    ties = ((activ & psd) - well).interacting(region(layout, top, CONT))
    if nplus.is_empty():
        return []
    if ties.is_empty():
        return [("LU.b", nplus.bbox().center().to_dtype(scale), math.inf)]
    corners = boxes(ties) * scale
    pitch = GRID_UM
    found = db.Region()
    worst = {}
    for polygon in nplus.each():
        frame = polygon.bbox().to_dtype(scale)
        xs = np.arange(frame.left + pitch / 2, frame.right, pitch)
        ys = np.arange(frame.bottom + pitch / 2, frame.top, pitch)
        x, y = (grid.ravel() for grid in np.meshgrid(xs, ys))
        reach = distance_to_boxes(x, y, corners) + pitch / math.sqrt(2)
        for k in np.nonzero(reach > TIE_REACH_UM)[0]:
            cell = db.DBox(x[k] - pitch / 2, y[k] - pitch / 2, x[k] + pitch / 2, y[k] + pitch / 2)
            piece = db.Region(cell.to_itype(scale)) & db.Region(polygon)
            if not piece.is_empty():
                found.insert(piece)
                worst[(x[k], y[k])] = reach[k]
    violations = []
    for piece in found.merged().each():
        frame = piece.bbox().to_dtype(scale)
        far = max(value for (px, py), value in worst.items() if frame.contains(db.DPoint(px, py)))
        violations.append(("LU.b", frame.center(), far))
    return violations


# WIDE-LINE SPACING

def wide_spacing(layout, top, rule, layer, wider, run, space):
    """Metal that faces the side of a line wider than `wider` across less than `space`, over a parallel
    run longer than `run`. The wide parts are the metal that survives shrinking and regrowing by half
    the width; a strip of depth `space` is laid outside each of their outer edges, and metal found in it
    is measured along the edge."""
    scale = layout.dbu
    metal = region(layout, top, layer)
    half = int(round(wider / 2 / scale))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    depth = int(round(space / scale)) - 1
    violations = []
    for edge in (wide.edges() & metal.edges()).each():
        if not (edge.dx() == 0 or edge.dy() == 0):
            raise RuleError(f"{rule}: the wide line at {edge.bbox().center().to_dtype(scale)} has a slanted side")
        # Outer edges run clockwise, so the outside lies to the left of each edge.
        nx, ny = -int(np.sign(edge.dy())), int(np.sign(edge.dx()))
        strip = db.Box(edge.p1, db.Point(edge.p2.x + nx * depth, edge.p2.y + ny * depth))
        for neighbour in (metal & db.Region(strip)).each():
            frame = neighbour.bbox()
            length = frame.width() if edge.dy() == 0 else frame.height()
            if length * scale > run:
                gap = (abs(frame.bottom - edge.p1.y) if ny > 0 else abs(edge.p1.y - frame.top)) if edge.dy() == 0 else \
                    (abs(frame.left - edge.p1.x) if nx > 0 else abs(edge.p1.x - frame.right))
                violations.append((rule, frame.center().to_dtype(scale), gap * scale))
    return violations


def check(path):
    layout, top = read(path)
    found = tie_reach(layout, top)
    for rule in WIDE_SPACING:
        found += wide_spacing(layout, top, *rule)
    return found


def main(paths):
    if not paths:
        print("usage: rules.py LAYOUT.gds ...", file=sys.stderr)
        return 2
    total = 0
    for path in paths:
        try:
            found = check(path)
        except RuleError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        for rule, place, figure in found:
            what = f"{figure:.2f} um from the nearest substrate tie" if rule == "LU.b" else f"space {figure:.3f} um"
            print(f"{path}: {rule} at ({place.x:.2f}, {place.y:.2f}) um: {what}")
        print(f"{path}: {len(found)} violations of LU.b and the wide-line spacing")
        total += len(found)
    print("rules: " + ("PASS" if not total else f"FAIL, {total} violations"))
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
