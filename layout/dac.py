from draw import Drawing

drawing = Drawing("dac")
box, wire, via, stack = drawing.box, drawing.wire, drawing.via, drawing.stack
stub, tie, label, mos = drawing.stub, drawing.tie, drawing.label, drawing.mos


# sink array: 3 x 11 core units in a ring of dummies, read top row first
# R reference, F fixed, 0 to 3 the steered unit of that bit, G cascode gate generator, D dummy
ARRAY = """
    R D 3
    3 R R
    F 1 2
    2 R 3
    3 G F
    R 0 R
    F G 3
    3 R 2
    2 1 F
    R R 3
    3 D R
"""

# switch nets (on, off) of the steered units; each INN dummy keeps the nets of its own bit
SWITCHES = {
    "bit0": ("on0", "off0"),
    "bit1a": ("on1", "off1"),
    "bit1b": ("on1", "off1"),
    "bit2a": ("on2", "off2"),
    "bit2b": ("on2", "off2"),
    "bit2c": ("on2", "off2"),
    "bit2d": ("on2", "off2"),
    "bit3a": ("on3", "off3"),
    "bit3b": ("on3", "off3"),
    "bit3c": ("on3", "off3"),
    "bit3d": ("on3", "off3"),
    "bit3e": ("on3", "off3"),
    "bit3f": ("on3", "off3"),
    "bit3g": ("on3", "off3"),
    "bit3h": ("on3", "off3"),
}

# sink array (um): sinks 0.5/24 end to end in each row, a ptap rail under every row
PITCH = 25.3  # five cascode slots
SLOT = PITCH / 5
ROW = 1.95
SINK = 1.06  # sink active above its rail's lower edge
GATE = 12.34  # gate contact, mid finger, from the sink's left end
CORE_COLUMNS, CORE_ROWS = 3, 11
COLUMNS, ROWS = CORE_COLUMNS + 2, CORE_ROWS + 2
EDGE = ROWS * ROW + 0.4  # upper edge of the top rail; the lower edge of the bottom rail is 0
LEFT, RIGHT = -SLOT - 0.4, (5 * COLUMNS + 1) * SLOT + 0.4  # under the end cascodes too

# cascode slots (five a column, one more beyond each end) that each core column's lines reach; the outer
# columns reach over the ring columns too, and no two drain stubs of a row overlap
SLOTS_IN_ROW = 5 * COLUMNS
REACH = {0: range(0, 10), 1: range(10, 15), 2: range(15, 25)}

# cascode rows, offsets outward from the array's edge; the lower row is the upper one mirrored
IREF_SPINE, ICAS_SPINE, CASCODE = 0.22, 0.82, 1.15
LANDING = CASCODE + 0.4  # line and drain stacks, clear of the icas spine
CASCODE_END = CASCODE + 8
VDD_BUS, OUT_BUS, SWITCH = 9.55, 10.55, 11.0  # inp and inn kept 1 um from vdd for a low load
# switch gate buses on Metal4, the layer where they meet the drivers' drains too, so that no long wire
# reaches a switch gate before a drain does (antenna)
GATE_BUSES = {net: 12.35 + 0.5 * k for k, net in enumerate(
    ["on0", "on1", "on2", "on3", "off0", "off1", "off2", "off3"])}

# switch drivers left of the ring column, beside the array's middle
DRIVER_X, DRIVER_PITCH, VDD_X, CODE_X = -17.0, 2.0, -18.5, -20.1
N_RAIL = 5 * ROW + 0.2  # on the array's sixth rail
N_ROW, P_ROW, P_RAIL = N_RAIL + 0.6, N_RAIL + 5.1, N_RAIL + 6.7
JUMP = N_ROW + 1.4
CODE_LEVELS = [N_ROW + 1.95 + 0.55 * bit for bit in range(4)]


def units():
    """Name every core unit in reading order (ref0.., fix0.., bit3a.., gen0..), None for a dummy."""
    rows = [line.split() for line in ARRAY.strip().splitlines()]
    top = len(rows) - 1
    symbols = {(i, top - k): symbol for k, row in enumerate(rows) for i, symbol in enumerate(row)}
    assert all(symbols[2 - i, top - j] == symbol for (i, j), symbol in symbols.items()), "weights off centre"

    counts, names = {}, {}
    for k, row in enumerate(rows):
        for i, symbol in enumerate(row):
            index = counts.get(symbol, 0)
            counts[symbol] = index + 1
            if symbol == "D":
                name = None
            elif symbol in "RFG":
                name = {"R": "ref", "F": "fix", "G": "gen"}[symbol] + str(index)
            else:
                name = f"bit{symbol}" + ("" if symbol == "0" else "abcdefgh"[index])
            names[i, top - k] = name
    return names


def cascode_slots():
    """Slot of every unit's cascode: upper row (1) or lower row (-1), and its index along the row.

    In each column the units whose cascode lies in the upper row fill the column's slots from the bottom
    row of the array up. References below the centre row take the lower row, each under the slot of one
    above the centre in its column, so that the two lines share an x without meeting."""
    slots = {}
    for i, reach in REACH.items():
        column = [(j, UNITS[i, j]) for j in range(CORE_ROWS) if UNITS[i, j] and not UNITS[i, j].startswith("gen")]
        upper = [(j, name) for j, name in column if not (name.startswith("ref") and j < CORE_ROWS // 2)]
        lower = [(j, name) for j, name in column if (j, name) not in upper]
        assert len(upper) == len(reach)
        for (j, name), slot in zip(upper, reach):
            slots[name] = (1, slot)
        shared = [slots[name][1] for j, name in upper if name.startswith("ref")]
        for (j, name), slot in zip(lower, shared):
            slots[name] = (-1, slot)
    return slots


UNITS = units()
SLOTS = cascode_slots()
GENERATOR_COLUMNS = {i for (i, j), name in UNITS.items() if name and name.startswith("gen")}


def at(offset, sign):
    """Height of an offset outward from the array's upper (sign 1) or lower (sign -1) edge."""
    return EDGE + offset if sign > 0 else -offset


def riser(x, y, net):
    """Metal1 to Metal4 at one point; the Metal2 and Metal3 pads stretched upright to their minimum area."""
    via(1, x, y, net)
    box("Metal2.drawing", x - 0.145, y - 0.25, x + 0.145, y + 0.25, net)
    via(2, x, y, net)
    box("Metal3.drawing", x - 0.145, y - 0.25, x + 0.145, y + 0.25, net)
    via(3, x, y, net)


def sink_array():
    """Sinks, rails, the gate lines and every unit's line to its cascode."""
    for r in range(ROWS + 1):
        tie("ptap", LEFT, RIGHT, r * ROW + 0.2, "vss")
    box("Metal1.drawing", LEFT - 0.4, 0, LEFT, EDGE, "vss")
    box("Metal1.drawing", RIGHT, 0, RIGHT + 0.4, EDGE, "vss")
    label("Metal1", LEFT - 0.2, EDGE / 2, "vss")

    for c in range(COLUMNS):
        for r in range(ROWS):
            x, y = c * PITCH, r * ROW + SINK
            rail = r * ROW + 0.4
            name = UNITS.get((c - 1, r - 1))
            if name is None:
                sink = mos("nmos", 0.5, 24, 1, x, y, ["vss", "vss"], ["vss"], "bottom")
                for column in sink.columns:
                    box("Metal1.drawing", column - 0.08, rail, column + 0.08, y, "vss")
                finger = sink.fingers[0]
                box("Metal1.drawing", finger - 0.16, rail, finger + 0.16, sink.bar, "vss")
                continue

            source = name + "_source"
            gate = "icas" if name.startswith("gen") else "iref"
            sink = mos("nmos", 0.5, 24, 1, x, y, ["vss", source], [gate], "bottom")
            box("Metal1.drawing", sink.columns[0] - 0.08, rail, sink.columns[0] + 0.08, y, "vss")
            finger, drain, level = sink.fingers[0], sink.columns[1], y + 0.25
            via(1, drain, level, source)
            if gate == "iref":
                stack(finger, sink.bar, "iref")
                sign, slot = SLOTS[name]
                target = slot * SLOT + 0.15
                wire("Metal3.drawing", target, level, target, at(LANDING, sign), source)
            else:
                # the generator's gate and drain both go to the icas line beside the iref line
                target = finger + 1.0
                via(1, finger, sink.bar, "icas")
                wire("Metal2.drawing", finger, sink.bar, target, sink.bar, "icas")
                via(2, target, sink.bar, "icas")
            wire("Metal2.drawing", target, level, drain, level, source)
            via(2, target, level, source)

    # gate lines through the array, from spine to spine
    for i in range(CORE_COLUMNS):
        finger = (i + 1) * PITCH + GATE
        lines = [(finger, "iref", IREF_SPINE)]
        if i in GENERATOR_COLUMNS:
            lines.append((finger + 1.0, "icas", ICAS_SPINE))
        for x, net, spine in lines:
            wire("Metal3.drawing", x, at(spine, -1), x, at(spine, 1), net)
            for sign in (1, -1):
                via(2, x, at(spine, sign), net)


def cascode_row(sign):
    """Cascodes over (sign 1) and under (sign -1) the array, the switches and the buses.

    The lower row mirrors the upper one: the INN dummy of each fixed or steered unit lies under it, so
    that inn's drains and wiring are inp's mirrored; the lower references sit under upper ones."""
    y = at(CASCODE, sign) if sign > 0 else at(CASCODE_END, sign)
    gate_side = "bottom" if sign > 0 else "top"
    switch_y = at(SWITCH, sign) if sign > 0 else at(SWITCH + 0.5, sign)
    switch_side = "top" if sign > 0 else "bottom"

    row = {slot: name for name, (row_sign, slot) in SLOTS.items() if row_sign == sign}
    if sign < 0:
        for name, (row_sign, slot) in SLOTS.items():
            if row_sign > 0 and name.startswith(("fix", "bit")):
                row[slot] = "d" + name
    for slot in range(-1, SLOTS_IN_ROW + 1):
        x, name = slot * SLOT, row.get(slot)
        if name is None:
            device = mos("nmos", 8, 4, 1, x, y, ["vss", "vss"], ["vss"], gate_side)
            for column in device.columns:
                box("Metal1.drawing", column - 0.08, at(-0.2, sign), column + 0.08, at(CASCODE, sign), "vss")
            finger = device.fingers[0]
            box("Metal1.drawing", finger - 0.16, at(-0.2, sign), finger + 0.16, device.bar, "vss")
            continue

        inn = name.startswith("d")
        drain_net = {"ref": "iref", "fix": "inp", "dfix": "inn"}.get(name.rstrip("0123456789"), name + "_drain")
        source_net = name + ("_open" if inn else "_source")
        device = mos("nmos", 8, 4, 1, x, y, [source_net, drain_net], ["vss" if inn else "icas"], gate_side)
        source, drain, finger = device.columns[0], device.columns[1], device.fingers[0]
        if inn:
            box("Metal1.drawing", finger - 0.16, at(-0.2, sign), finger + 0.16, device.bar, "vss")
        else:
            via(1, finger, device.bar, "icas")
            stack(source, at(LANDING, sign), source_net, upright=True)

        if drain_net == "iref":
            stack(drain, at(LANDING, sign), "iref", upright=True)
            wire("Metal3.drawing", drain, at(LANDING, sign), drain, at(IREF_SPINE, sign), "iref")
            via(2, drain, at(IREF_SPINE, sign), "iref")
        elif drain_net in ("inp", "inn"):
            box("Metal1.drawing", drain - 0.08, at(CASCODE_END, sign), drain + 0.08, at(OUT_BUS, sign), drain_net)
            via(1, drain, at(OUT_BUS, sign), drain_net)
        else:
            # the switch pair sits on the drain column's x: out, drain and dump columns, on and off gates
            on, off = SWITCHES[name] if not inn else (f"on{name[4]}", f"off{name[4]}")
            out = "inn" if inn else "inp"
            switch = mos("nmos", 1, 0.13, 2, drain - 0.66, switch_y, [out, drain_net, "vdd"], [on, off], switch_side)
            box("Metal1.drawing", drain - 0.08, at(CASCODE_END, sign), drain + 0.08, at(SWITCH, sign), drain_net)
            for column, net, level in ((switch.columns[0], out, OUT_BUS), (switch.columns[2], "vdd", VDD_BUS)):
                box("Metal1.drawing", column - 0.08, at(level, sign), column + 0.08, at(SWITCH, sign), net)
                via(1, column, at(level, sign), net)
            for finger, net in zip(switch.fingers, (on, off)):
                stub(finger, switch.bar, at(GATE_BUSES[net], sign), net)
                riser(finger, at(GATE_BUSES[net], sign), net)

    # buses and spines along the row
    start, end = -SLOT, (SLOTS_IN_ROW + 1) * SLOT
    out = "inp" if sign > 0 else "inn"
    wire("Metal2.drawing", start, at(OUT_BUS, sign), end, at(OUT_BUS, sign), out)
    label("Metal2", start + 0.3, at(OUT_BUS, sign), out)
    wire("Metal2.drawing", VDD_X, at(VDD_BUS, sign), end, at(VDD_BUS, sign), "vdd")
    for net, offset in GATE_BUSES.items():
        wire("Metal4.drawing", DRIVER_X, at(offset, sign), end, at(offset, sign), net)
    for net, offset, place in (("iref", IREF_SPINE, 0.3), ("icas", ICAS_SPINE, 4.0)):
        wire("Metal2.drawing", start, at(offset, sign), end, at(offset, sign), net)
        if sign > 0:
            label("Metal2", start + place, at(offset, sign), net)
    if sign > 0:
        label("Metal2", VDD_X + 0.3, at(VDD_BUS, sign), "vdd")


def drivers():
    """Per bit code to off and off to on, NMOS under PMOS; every output runs up and down to both switch rows."""
    right = DRIVER_X + 3 * DRIVER_PITCH + 1.32
    for bit in range(4):
        x = DRIVER_X + bit * DRIVER_PITCH
        code, off, on = f"code{bit}", f"off{bit}", f"on{bit}"
        n = mos("nmos", 1, 0.13, 2, x, N_ROW, [off, "vss", on], [code, off], "top")
        p = mos("pmos", 2, 0.13, 2, x, P_ROW, [off, "vdd", on], [code, off], "bottom")
        n.to_rail("vss", N_RAIL)
        p.to_rail("vdd", P_RAIL)
        for finger, net in zip(n.fingers, (code, off)):
            stub(finger, n.bar, p.bar, net)

        for column, net in ((n.columns[0], off), (n.columns[2], on)):
            stack(column, n.slot(), net, upright=True)
            stack(column, p.slot(), net, upright=True)
            wire("Metal3.drawing", column, at(GATE_BUSES[net], -1), column, at(GATE_BUSES[net], 1), net)
            for sign in (1, -1):
                via(3, column, at(GATE_BUSES[net], sign), net)

        via(1, n.fingers[1], JUMP, off)
        wire("Metal2.drawing", n.columns[0], JUMP, n.fingers[1], JUMP, off)
        via(2, n.columns[0], JUMP, off)
        via(1, n.fingers[0], CODE_LEVELS[bit], code)
        wire("Metal2.drawing", CODE_X, CODE_LEVELS[bit], n.fingers[0], CODE_LEVELS[bit], code)
        label("Metal2", CODE_X + 0.3, CODE_LEVELS[bit], code)

    # rails: the ptap joins an array rail, the ntap feeds both vdd buses
    tie("ptap", VDD_X - 0.4, LEFT, N_RAIL, "vss")
    tie("ntap", VDD_X - 0.4, right + 0.4, P_RAIL, "vdd")
    box("NWell.drawing", VDD_X - 0.8, P_ROW - 0.31, right + 0.8, P_RAIL + 0.6)
    box("pSD.drawing", DRIVER_X - 0.18, P_ROW - 0.3, right + 0.18, P_ROW + 1.3)
    stack(VDD_X, P_RAIL, "vdd")
    wire("Metal3.drawing", VDD_X, at(VDD_BUS, -1), VDD_X, at(VDD_BUS, 1), "vdd")
    for sign in (1, -1):
        via(2, VDD_X, at(VDD_BUS, sign), "vdd")


def build():
    sink_array()
    cascode_row(1)
    cascode_row(-1)
    drivers()
    drawing.write()


if __name__ == "__main__":
    build()
