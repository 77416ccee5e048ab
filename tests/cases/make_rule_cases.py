import sys
from pathlib import Path

import gdstk
import numpy as np

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie(cell, x, y, contact=True, well=False):
    # 1 um P+ Activ with one contact and its Metal1 pad, lower left at (x, y)
    box(cell, ACTIV, x, y, x + 1, y + 1)
    box(cell, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    if contact:
        box(cell, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)
    box(cell, METAL1, x + 0.35, y + 0.35, x + 0.65, y + 0.65)
    if well:
        box(cell, NWELL, x - 2, y - 2, x + 3, y + 3)


def nplus(cell, x0, y0, x1, y1):
    box(cell, ACTIV, x0, y0, x1, y1)


def pair(cell, layer, wide, space, narrow=0.16, length=5.0, neighbour=5.0, x=0.0, flip=False):
    # a line of width wide and a narrow one beside it, both starting at y 0
    lines = [(wide, length), (narrow, neighbour)]
    if flip:
        lines.reverse()
    (first, first_length), (second, second_length) = lines
    box(cell, layer, x, 0, x + first, first_length)
    box(cell, layer, x + first + space, 0, x + first + space + second, second_length)


# LU.b: a tie at x 0 to 1, N+ to its right reaching the given distance from its edge

def lub_reach(distance):
    return lambda cell: (tie(cell, 0, 0), nplus(cell, 1 + distance - 5, 0, 1 + distance, 1))


def lub_tie_left(cell):
    tie(cell, -2, 0)
    nplus(cell, 0, 0, 21.5, 1)


def lub_tie_right(cell):
    tie(cell, 22.5, 0)
    nplus(cell, 0, 0, 21.5, 1)


def lub_near_left(cell):
    tie(cell, -2, 0)
    tie(cell, 55, 0)
    nplus(cell, 0, 0, 30, 1)


def lub_near_right(cell):
    tie(cell, -26, 0)
    tie(cell, 31, 0)
    nplus(cell, 0, 0, 30, 1)


def lub_diagonal(offset):
    # a 0.2 um N+ square whose far corner is offset from the tie corner on both axes
    far = 1 + offset
    return lambda cell: (tie(cell, 0, 0), nplus(cell, far - 0.2, far - 0.2, far, far))


def lub_pythagoras(cell):
    # far corner exactly 20 um from the tie corner, 12 um across and 16 um up
    tie(cell, 0, 0)
    nplus(cell, 12.8, 16.8, 13, 17)


def lub_two_parts(cell):
    tie(cell, 49.5, -2)
    nplus(cell, 0, 0, 100, 1)


def lub_no_tie(cell):
    box(cell, METAL1, 0, 0, 1, 1)
    nplus(cell, 0, 0, 2, 1)
    nplus(cell, 50, 0, 52, 1)


def lub_no_contact(cell):
    tie(cell, 0, 0, contact=False)
    nplus(cell, 10, 0, 12, 1)


def lub_tie_in_well(cell):
    tie(cell, 0, 0, well=True)
    nplus(cell, 10, 0, 12, 1)


def lub_nplus_in_well(cell):
    tie(cell, 0, 0)
    nplus(cell, 30, 0, 32, 1)
    box(cell, NWELL, 29, -1, 33, 2)


# wide metal: each case has a far tie, so Activ and Metal1 are present and LU.b is clean

def wide_cases():
    cases = {
        "m1_space_022": lambda cell: pair(cell, METAL1, 0.31, 0.22),
        "m1_space_021": lambda cell: pair(cell, METAL1, 0.31, 0.21),
        "m1_space_021_wide_right": lambda cell: pair(cell, METAL1, 0.31, 0.21, flip=True),
        "m1_width_030": lambda cell: pair(cell, METAL1, 0.30, 0.21),
        "m1_run_1_0": lambda cell: pair(cell, METAL1, 0.31, 0.21, neighbour=1.0),
        "m1_run_1_1": lambda cell: pair(cell, METAL1, 0.31, 0.21, neighbour=1.1),
        "m1_run_1_1_wide_short": lambda cell: pair(cell, METAL1, 0.31, 0.21, length=1.1),
        "m1_10um_059": lambda cell: pair(cell, METAL1, 10.1, 0.59, narrow=0.2, length=20, neighbour=12),
        "m1_10um_060": lambda cell: pair(cell, METAL1, 10.1, 0.60, narrow=0.2, length=20, neighbour=12),
        "m1_10um_run_10_0": lambda cell: pair(cell, METAL1, 10.1, 0.59, narrow=0.2, length=20, neighbour=10.0),
        "m1_10um_run_10_1": lambda cell: pair(cell, METAL1, 10.1, 0.59, narrow=0.2, length=20, neighbour=10.1),
        "m2_space_024": lambda cell: pair(cell, METAL2, 0.40, 0.24, narrow=0.2),
        "m2_space_023": lambda cell: pair(cell, METAL2, 0.40, 0.23, narrow=0.2),
        "m2_width_039": lambda cell: pair(cell, METAL2, 0.39, 0.23, narrow=0.2),
        "m3_10um_059": lambda cell: pair(cell, METAL3, 10.1, 0.59, narrow=0.2, length=20, neighbour=12),
        "tm2_space_500": lambda cell: pair(cell, TOPMETAL2, 5.01, 5.0, narrow=2, length=60, neighbour=60),
        "tm2_space_499": lambda cell: pair(cell, TOPMETAL2, 5.01, 4.99, narrow=2, length=60, neighbour=60),
        "tm2_space_499_wide_right": lambda cell: pair(cell, TOPMETAL2, 5.01, 4.99, narrow=2, length=60,
                                                      neighbour=60, flip=True),
        "tm2_width_500": lambda cell: pair(cell, TOPMETAL2, 5.0, 4.99, narrow=2, length=60, neighbour=60),
        "tm2_run_50_0": lambda cell: pair(cell, TOPMETAL2, 5.01, 4.99, narrow=2, length=60, neighbour=50.0),
        "tm2_run_50_1": lambda cell: pair(cell, TOPMETAL2, 5.01, 4.99, narrow=2, length=60, neighbour=50.1),
    }
    cases["mn_each_023"] = lambda cell: [pair(cell, layer, 0.40, 0.23, narrow=0.2, x=10 * index)
                                          for index, layer in enumerate((METAL2, METAL3, METAL4, METAL5))]
    cases["m1_shielded"] = shielded
    cases["m1_ring"] = ring
    cases["m1_rotated"] = rotated
    return cases


def shielded(cell):
    # wide block, a line at 0.22 (an M1.f miss), a third line 0.56 from the block behind it
    box(cell, METAL1, 0, 0, 10.1, 20)
    box(cell, METAL1, 10.32, 0, 10.48, 12)
    box(cell, METAL1, 10.66, 0, 10.82, 12)


def ring(cell):
    # a 1 um wall around a 8 um hole, with a line 0.21 from the inner wall
    outline = gdstk.rectangle((0, 0), (10, 10))
    hole = gdstk.rectangle((1, 1), (9, 9))
    for polygon in gdstk.boolean(outline, hole, "not", layer=METAL1[0], datatype=METAL1[1]):
        cell.add(polygon)
    box(cell, METAL1, 1.21, 3, 1.37, 6)


def rotated(cell):
    # one line pair drawn once in a child cell, placed plain and turned by 90 degrees
    child = gdstk.Cell("pair")
    pair(child, METAL1, 0.31, 0.21)
    cell.add(gdstk.Reference(child, (0, 0)))
    cell.add(gdstk.Reference(child, (-10, 20), rotation=np.pi / 2))
    return child


def slanted(cell):
    cell.add(gdstk.Polygon([(0, 0), (2, 0), (3, 1), (0, 1)], layer=METAL1[0], datatype=METAL1[1]))


def no_activ(cell):
    box(cell, METAL1, 0, 0, 1, 1)


def no_metal1(cell):
    nplus(cell, 0, 0, 2, 1)


LUB_CASES = {
    "lub_reach_19_9": lub_reach(19.9),
    "lub_reach_20_0": lub_reach(20.0),
    "lub_reach_20_001": lub_reach(20.001),
    "lub_reach_20_1": lub_reach(20.1),
    "lub_tie_left": lub_tie_left,
    "lub_tie_right": lub_tie_right,
    "lub_near_left": lub_near_left,
    "lub_near_right": lub_near_right,
    "lub_diagonal_14_1": lub_diagonal(14.1),
    "lub_diagonal_14_2": lub_diagonal(14.2),
    "lub_pythagoras": lub_pythagoras,
    "lub_two_parts": lub_two_parts,
    "lub_no_tie": lub_no_tie,
    "lub_no_contact": lub_no_contact,
    "lub_tie_in_well": lub_tie_in_well,
    "lub_nplus_in_well": lub_nplus_in_well,
}
BROKEN_CASES = {"slanted": slanted, "no_activ": no_activ, "no_metal1": no_metal1}


def write(folder, name, draw, far_tie):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = gdstk.Cell("top")
    if far_tie:
        tie(cell, -200, -200)
    child = draw(cell)
    library.add(cell)
    if isinstance(child, gdstk.Cell):
        library.add(child)
    library.write_gds(folder / f"{name}.gds")


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in LUB_CASES.items():
        write(folder, name, draw, far_tie=False)
    for name, draw in wide_cases().items():
        write(folder, name, draw, far_tie=True)
    for name, draw in BROKEN_CASES.items():
        write(folder, name, draw, far_tie=name == "slanted")

    # unreadable inputs: random bytes, and a good file cut short
    generator = np.random.default_rng(1)
    (folder / "garbled.gds").write_bytes(generator.integers(0, 256, 4096, dtype=np.uint8).tobytes())
    whole = (folder / "m1_space_021.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[: len(whole) // 2])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_rule_cases.py FOLDER")
    main(sys.argv[1])
