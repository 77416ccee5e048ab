import sys
from bisect import bisect_left, bisect_right
from collections import defaultdict

import gdstk
import numpy as np

# kit layer map (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# SG13G2 Layout Rules 5.16, 5.17 and 5.25: rule, layer, line wider than, parallel run above, min space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# SG13G2 Layout Rules 7.2.2, LU.b (um)
TIE_REACH = 20.0

# The layout sits on a 1 nm grid. Thresholds move by half a step (0.0005 um), so "wider than"
# and "within" fall between grid lines, and the work grid is fine enough to hold the halves.
STEP = 0.001
QUANTUM = 1e-5
SHOWN = 10


class RuleError(Exception):
    pass


def load(path, cell_name):
    try:
        library = gdstk.read_gds(path, unit=1e-6)
    except (OSError, RuntimeError, ValueError) as error:
        raise RuleError(f"{path}: not a readable GDS ({error})")
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise RuleError(f"{path}: no cell {cell_name}")
    cell = cells[cell_name]

    def layer(pair):
        polygons = cell.get_polygons(layer=pair[0], datatype=pair[1])
        return gdstk.boolean(polygons, [], "or", precision=QUANTUM)

    layers = {pair: layer(pair) for pair in (ACTIV, CONT, NSD, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK)}
    for name, pair in METALS.items():
        layers[name] = layer(pair)
        for polygon in layers[name]:
            check_manhattan(polygon, name)

    # a drawn core always has both, so their absence means a wrong cell or layer map
    for name, polygons in (("Activ", layers[ACTIV]), ("Metal1", layers["Metal1"])):
        if not polygons:
            raise RuleError(f"{path}: cell {cell_name} has no {name}")
    return layers


def check_manhattan(polygon, name):
    points = grid(polygon)
    following = np.roll(points, -1, axis=0)
    slanted = (points[:, 0] != following[:, 0]) & (points[:, 1] != following[:, 1])
    if slanted.any():
        x, y = points[np.argmax(slanted)] * QUANTUM
        raise RuleError(f"{name}: edge off the axes at ({x:.3f}, {y:.3f}); only Manhattan geometry is measured")


def grid(polygon):
    return np.rint(polygon.points / QUANTUM).astype(np.int64)


def both(a, b):
    return gdstk.boolean(a, b, "and", precision=QUANTUM)


def minus(a, b):
    return gdstk.boolean(a, b, "not", precision=QUANTUM)


def either(a, b):
    return gdstk.boolean(a, b, "or", precision=QUANTUM)


# LU.b

def latchup(layers):
    # PWell is everything outside NWell and PWell:block
    wells = either(layers[NWELL], layers[PWELL_BLOCK])
    nplus = either(minus(layers[ACTIV], either(layers[PSD], layers[NSD_BLOCK])), both(layers[ACTIV], layers[NSD]))
    nplus = minus(nplus, wells)

    # a substrate tie is P+ Activ in PWell that carries a contact
    centres = [tuple(polygon.points.mean(axis=0)) for polygon in layers[CONT]]
    ties = [piece for piece in minus(both(layers[ACTIV], layers[PSD]), wells) if centres and piece.contain_any(*centres)]

    # Rounded growth is exact for any angle: 2048 points a circle keep the chords within
    # 0.0001 um of the true 20 um, well inside the half step of slack.
    reach = gdstk.offset(ties, TIE_REACH + STEP / 2, join="round", tolerance=2048, precision=QUANTUM, use_union=True)
    far = minus(nplus, reach)

    lines = [f"LU.b: {len(far)} N+ parts farther than {TIE_REACH:g} um from a substrate tie"
             f" ({len(nplus)} N+ areas outside NWell, {len(ties)} ties)"]
    for polygon in far[:SHOWN]:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        lines.append(f"  N+ part from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
    return len(far), lines


# wide-metal spacing
#
# Only Manhattan edges are measured, and load refuses metal with any other. Edges are taken on one
# axis at a time: axis 0 holds the vertical edges (position x, span in y), axis 1 the horizontal
# ones. An edge's side is +1 where the metal lies below its position (outward normal +x or +y)
# and -1 where it lies above. TM2.bR is also measured inside IND regions, which the core has none of.

def edges(polygons, axis):
    weights = defaultdict(list)
    for polygon in polygons:
        points = grid(polygon)
        x, y = points[:, 0], points[:, 1]
        if np.dot(x, np.roll(y, -1)) - np.dot(y, np.roll(x, -1)) < 0:
            points = points[::-1]
        following = np.roll(points, -1, axis=0)
        along = 1 - axis
        for start, end in zip(points, following):
            if start[axis] != end[axis]:
                continue
            step = end[along] - start[along]
            weight = int(np.sign(step)) * (1 if axis == 0 else -1)
            weights[start[axis]].append((min(start[along], end[along]), max(start[along], end[along]), weight))

    # The slits that join holes to their outline run both ways on one line and cancel here.
    sides = {+1: defaultdict(list), -1: defaultdict(list)}
    for position, spans in weights.items():
        marks = sorted({value for low, high, _ in spans for value in (low, high)})
        for low, high in zip(marks, marks[1:]):
            total = sum(weight for start, end, weight in spans if start <= low and high <= end)
            if total:
                merge(sides[int(np.sign(total))][position], low, high)
    return sides


def merge(intervals, low, high):
    if intervals and intervals[-1][1] == low:
        intervals[-1] = (intervals[-1][0], high)
    else:
        intervals.append((low, high))


def intersect(first, second):
    result = []
    for low, high in first:
        for start, end in second:
            if max(low, start) < min(high, end):
                result.append((max(low, start), min(high, end)))
    return result


def union(intervals):
    result = []
    for low, high in sorted(intervals):
        if result and low <= result[-1][1]:
            result[-1] = (result[-1][0], max(high, result[-1][1]))
        else:
            result.append((low, high))
    return result


def subtract(intervals, holes):
    result = []
    for low, high in intervals:
        for start, end in union(holes):
            if end <= low or start >= high:
                continue
            if start > low:
                result.append((low, start))
            low = max(low, end)
        if low < high:
            result.append((low, high))
    return result


def spacing(sides, wide_sides, axis, space, run):
    # pairs of a +1 edge at a and a -1 edge at b, with only empty space between a and b
    limit, reach = round(run / QUANTUM), round(space / QUANTUM)
    positions = sorted(set(sides[+1]) | set(sides[-1]))
    found = []
    for a, lower in sides[+1].items():
        lower_wide = intersect(lower, wide_sides[+1].get(a, []))
        nearby = positions[bisect_right(positions, a):bisect_left(positions, a + reach)]
        for index, b in enumerate(nearby):
            upper = sides[-1].get(b, [])
            facing = intersect(lower, upper)
            if not any(high - low > limit for low, high in facing):
                continue
            upper_wide = intersect(upper, wide_sides[-1].get(b, []))
            beside_wide = intersect(facing, union(lower_wide + upper_wide))
            between = [span for position in nearby[:index] for side in (+1, -1)
                       for span in sides[side].get(position, [])]
            for low, high in subtract(union(beside_wide), between):
                if high - low > limit:
                    middle = ((a + b) / 2, (low + high) / 2)
                    x, y = middle if axis == 0 else middle[::-1]
                    found.append((x * QUANTUM, y * QUANTUM, (b - a) * QUANTUM, (high - low) * QUANTUM))
    return found


def wide_metal(layers):
    total, lines, sides = 0, [], {}
    for rule, name, width, run, space in WIDE_RULES:
        metal = layers[name]
        for axis in (0, 1):
            sides.setdefault((name, axis), edges(metal, axis))
        # lines wider than the limit: opening by a square half a step wider
        half = (width + STEP / 2) / 2
        wide = gdstk.offset(gdstk.offset(metal, -half, precision=QUANTUM), half, precision=QUANTUM, use_union=True)
        found = []
        for axis in (0, 1):
            found += spacing(sides[name, axis], edges(wide, axis), axis, space, run)
        total += len(found)
        lines.append(f"{rule} {name}: {len(found)} spaces under {space:g} um beside lines over {width:g} um wide,"
                     f" run over {run:g} um")
        for x, y, gap, length in found[:SHOWN]:
            lines.append(f"  at ({x:.3f}, {y:.3f}): space {gap:.3f} um, run {length:.3f} um")
    return total, lines


def main(arguments):
    if len(arguments) != 2:
        print("usage: rules.py GDS CELL", file=sys.stderr)
        return 2
    try:
        layers = load(*arguments)
        lub, lub_lines = latchup(layers)
        wide, wide_lines = wide_metal(layers)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print("\n".join(lub_lines + wide_lines))
    print(f"lub_violations = {lub}")
    print(f"wide_space_violations = {wide}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
