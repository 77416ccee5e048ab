from draw import CONTACT, PAD, Drawing

drawing = Drawing("divider")
box, square, wire, via, tie, label = drawing.box, drawing.square, drawing.wire, drawing.via, drawing.tie, drawing.label


# rppd row (um), unit k with its body from x = k * PITCH to k * PITCH + 2 and y = 0 to LENGTH
UNIT = {"w": "2u", "l": "115.805u", "b": 0}
LENGTH = 115.805
PITCH = 3.0
ROW = [("dummy0", "vss", "vss"), ("pbottom0", "inp", "pmid"), ("nbottom0", "inn", "nmid"),
       ("ptop", "inp", "sensep"), ("ntop", "inn", "sensen"), ("pbottom1", "vss", "pmid"),
       ("nbottom1", "vss", "nmid"), ("dummy1", "vss", "vss")]  # (unit, net of its top head, of its bottom head)
HEAD_TOP = (LENGTH + 0.13, LENGTH + 0.43)
HEAD_BOTTOM = (-0.43, -0.13)
AXIS = (len(ROW) - 1) * PITCH / 2 + 1  # mirror line of the two dividers' capacitors

# head tracks on Metal2; inp and its capacitors lie on the left, inn on the right
TRACKS = {"inp": LENGTH + 1.4, "inn": LENGTH + 2.2, "pmid": -1.4, "nmid": -2.2, "sensep": -3.0, "sensen": -3.0}
RING_TOP, RING_BOTTOM = 119.4, -4.4
RING_SIDE = AXIS - 13.0  # left ring column; the right one is its mirror image

# distances from AXIS: the Metal3 columns beside the ring and the capacitors' inner MIM edge
NODE_COLUMN, SENSE_COLUMN, CAP_INNER = 14.5, 15.5, 17.5
NODE_CAP, TOP_CAP = 22.6, 35.5
NODE_CAP_BOTTOM = RING_TOP + 0.2 - 0.6 - NODE_CAP  # node capacitor's Metal5 level with the ring's top
TOP_CAP_TOP = NODE_CAP_BOTTOM - 3.8
TOP_CAP_BOTTOM = TOP_CAP_TOP - TOP_CAP


def centre(k):
    return k * PITCH + 1


def vias(level, x, y, net, count=2, upright=False):
    """A row of vias between Metal(level) and the level above, 0.5 apart, centred at (x, y)."""
    reach = (count - 1) * 0.25 + PAD / 2
    for index in range(count):
        offset = (index - (count - 1) / 2) * 0.5
        if upright:
            via(level, x, y + offset, net)
        else:
            via(level, x + offset, y, net)

    # one bar of each metal over the row, so that a lone stack meets the minimum areas (M2.d to M4.d)
    for metal in (level, level + 1):
        if upright:
            box(f"Metal{metal}.drawing", x - PAD / 2, y - reach, x + PAD / 2, y + reach, net)
        else:
            box(f"Metal{metal}.drawing", x - reach, y - PAD / 2, x + reach, y + PAD / 2, net)


def climb(x, y, low, high, net):
    for level in range(low, high):
        vias(level, x, y, net, upright=True)


def top_vias(x, y, count=3):
    for index in range(count):
        square("TopVia1.drawing", x + (index - (count - 1) / 2) * 0.84, y, 0.42)


def resistors():
    for k, (_, top, bottom) in enumerate(ROW):
        drawing.pcell("rppd", UNIT, k * PITCH, 0)
        x = centre(k)
        for net, head, outward in ((top, HEAD_TOP, 1), (bottom, HEAD_BOTTOM, -1)):
            near = head[0] if outward > 0 else head[1]
            if net == "vss":
                end = RING_TOP if outward > 0 else RING_BOTTOM
            else:
                end = TRACKS[net] + outward * 0.145
            box("Metal1.drawing", x - 0.98, near, x + 0.98, end, net)
            if net != "vss":
                vias(1, x, TRACKS[net], net)

    # head tracks; inp's runs on to unit 5, the mirror image of inn's first unit, so that the two tracks
    # are equally long and load their nodes alike
    for net, first, last in (("pmid", 1, 5), ("nmid", 2, 6), ("inp", 1, 5), ("inn", 2, 4)):
        wire("Metal2.drawing", centre(first) - 0.25, TRACKS[net], centre(last) + 0.25, TRACKS[net], net)
    label("Metal2", centre(3), TRACKS["pmid"], "pmid", port=False)
    label("Metal2", centre(4), TRACKS["nmid"], "nmid", port=False)


def ring():
    """A ptap ring round the row, which ties the rppd bulk and takes the dummies' heads."""
    left, right = RING_SIDE, 2 * AXIS - RING_SIDE
    for y in (RING_TOP, RING_BOTTOM):
        tie("ptap", left - 0.2, right + 0.2, y, "vss")
    count = int((RING_TOP - RING_BOTTOM) / 0.4)
    for x in (left, right):
        box("Activ.drawing", x - 0.2, RING_BOTTOM, x + 0.2, RING_TOP)
        box("pSD.drawing", x - 0.23, RING_BOTTOM, x + 0.23, RING_TOP)
        box("Metal1.drawing", x - 0.2, RING_BOTTOM, x + 0.2, RING_TOP, "vss")
        for index in range(1, count):
            square("Cont.drawing", x, RING_BOTTOM + 0.4 * index, CONTACT)
    label("Metal1", AXIS, RING_BOTTOM, "vss")


def capacitors(sign):
    """One divider's node and compensation cmims; sign -1 draws INP's on the left, +1 INN's as its mirror."""
    node, pin = ("inp", "sensep") if sign < 0 else ("inn", "sensen")

    def at(distance):
        return AXIS + sign * distance

    def span(near, far):
        return min(at(near), at(far)), max(at(near), at(far))

    corner = at(CAP_INNER) if sign > 0 else at(CAP_INNER + NODE_CAP)
    drawing.pcell("cmim", {"w": "22.6u", "l": "22.6u"}, corner, NODE_CAP_BOTTOM)
    corner = at(CAP_INNER) if sign > 0 else at(CAP_INNER + TOP_CAP)
    drawing.pcell("cmim", {"w": f"{TOP_CAP}u", "l": f"{TOP_CAP}u"}, corner, TOP_CAP_BOTTOM)

    # head tracks out to the Metal3 columns
    column, sense_column = at(NODE_COLUMN), at(SENSE_COLUMN)
    unit = 3 if sign < 0 else 4
    wire("Metal2.drawing", column, TRACKS[node], centre(unit), TRACKS[node], node)
    wire("Metal2.drawing", sense_column, TRACKS[pin], centre(unit), TRACKS[pin], pin)
    vias(2, column, TRACKS[node], node, 1)
    vias(2, sense_column, TRACKS[pin], pin, 1)

    # node: the compensation cmim's Metal5 plate meets the node cmim's TopMetal1 plate between the two;
    # both node columns start level with the higher track, so that they too are equally long
    junction = TOP_CAP_TOP + 2.2
    wire("Metal3.drawing", column, max(TRACKS["inp"], TRACKS["inn"]), column, junction, node)
    climb(column, junction, 3, 5, node)
    x1, x2 = span(NODE_COLUMN - 0.3, CAP_INNER + 4.0)
    box("Metal5.drawing", x1, TOP_CAP_TOP, x2, junction + 0.45, node)
    x1, x2 = span(CAP_INNER + 0.5, CAP_INNER + 3.5)
    box("TopMetal1.drawing", x1, junction - 0.65, x2, NODE_CAP_BOTTOM + 0.5, node)
    top_vias((x1 + x2) / 2, junction)
    label("Metal3", column, TRACKS[node] - 5.0, node)

    # sense pin: the compensation cmim's TopMetal1 plate out past the bottom of its Metal5 plate
    landing = TOP_CAP_BOTTOM - 2.35
    wire("Metal3.drawing", sense_column, TRACKS[pin], sense_column, landing, pin)
    climb(sense_column, landing, 3, 5, pin)
    x1, x2 = span(SENSE_COLUMN - 0.3, CAP_INNER + 4.0)
    box("Metal5.drawing", x1, landing - 0.5, x2, TOP_CAP_BOTTOM - 1.4, pin)
    x1, x2 = span(CAP_INNER + 0.5, CAP_INNER + 3.5)
    box("TopMetal1.drawing", x1, TOP_CAP_BOTTOM - 2.4, x2, TOP_CAP_BOTTOM + 1.0, pin)
    top_vias((x1 + x2) / 2, TOP_CAP_BOTTOM - 1.75)
    label("Metal3", sense_column, RING_BOTTOM + 5.0, pin)

    # vss: the node cmim's Metal5 plate down onto the ring column
    side = RING_SIDE if sign < 0 else 2 * AXIS - RING_SIDE
    level = NODE_CAP_BOTTOM + NODE_CAP / 2
    climb(side, level, 1, 5, "vss")
    x1, x2 = sorted((side, at(CAP_INNER - 0.3)))
    box("Metal5.drawing", x1, level - 1.0, x2, level + 1.0, "vss")


def build():
    resistors()
    ring()
    capacitors(-1)
    capacitors(1)
    drawing.write()


if __name__ == "__main__":
    build()
