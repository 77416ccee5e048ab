from draw import PAD, Drawing

drawing = Drawing("core")
box, square, wire, via, stack = drawing.box, drawing.square, drawing.wire, drawing.via, drawing.stack
stub, tie, label, mos = drawing.stub, drawing.tie, drawing.label, drawing.mos


# rows, tracks and rails (y, um)
BOTTOM_RAIL, MIDDLE_RAIL, VDD_RAIL, TOP_RAIL = -1.45, 5.55, 14.35, 20.3
N2_TOP, P_BOTTOM = 8.6, 11.76  # stage 2 and clock driver rows, gates facing each other
# outn and outp cross on either side of fn and fp, with the clock tracks one pitch further away
CHANNEL = [8.93, 9.43, 9.93, 10.93, 11.43]
SR_P_TOP, SR_N_BOTTOM = 16.95, 18.61  # SR latch rows, gates facing each other
SR_CHANNEL = [17.28, 17.78, 18.28]
OUTP_X, FN_X, TAIL_X, INP_X, VSS_X = 3.0, 0.44, 6.75, 7.4, 8.3


def quad():
    """Cross-quad: inp at bottom right and top left, inn at the other corners, dummies at the row ends."""
    pitch = 0.88
    column = lambda k: (k - 6) * pitch  # noqa: E731
    rows = [(0.0, "bottom", ["fp", "fn"], ["inn", "inp"], {"tail": 0.45, "fn": 1.0, "fp": 1.0}),
            (2.6, "top", ["fn", "fp"], ["inp", "inn"], {"tail": 4.15, "fn": 3.6, "fp": 3.6})]
    for y, side, drains, gates, slots in rows:
        left = mos("nmos", 12, 0.5, 6, column(0) - 0.15, y, ["tail", drains[0]] * 3 + ["tail"], [gates[0]] * 6, side)
        right = mos("nmos", 12, 0.5, 6, column(6) - 0.15, y, ["tail", drains[1]] * 3 + ["tail"], [gates[1]] * 6, side)
        for k in (-1, 12):
            # gate, source and drain on tail, so the dummy is dropped from LVS and draws nothing
            dummy = mos("nmos", 2, 0.5, 1, column(k) - 0.15, y, ["tail", "tail"], ["tail"], side)
            outer, finger = dummy.columns[0 if k < 0 else -1], dummy.fingers[0]
            edge = y + 2 if side == "top" else y
            box("Metal1.drawing", min(outer - 0.08, finger - 0.16), edge, max(outer + 0.08, finger + 0.16),
                edge + (0.48 if side == "top" else -0.48), "tail")

        # drains and sources onto Metal2 over the rows
        for device in (left, right):
            for x, net in zip(device.columns, device.nets):
                via(1, x, slots[net], net)
        for x in (column(-1), column(13)):
            via(1, x, slots["tail"], "tail")
        wire("Metal2.drawing", -TAIL_X, slots["tail"], column(13), slots["tail"], "tail")
        via(2, -TAIL_X, slots["tail"], "tail")
        for device, net, sign in ((left, drains[0], -1), (right, drains[1], 1)):
            wire("Metal2.drawing", sign * FN_X, slots[net], sign * 5 * pitch, slots[net], net)
            via(2, sign * FN_X, slots[net], net)

        # gates out to the input columns at the cell's sides
        for device, net, sign in ((left, gates[0], -1), (right, gates[1], 1)):
            x = sign * 3 * pitch
            side_x = -INP_X if net == "inp" else INP_X
            level = device.bar
            if side == "bottom" and net == "inp":
                level = device.bar - 0.5
                stub(x, device.bar, level, net)
            via(1, x, level, net)
            wire("Metal2.drawing", x, level, side_x, level, net)
            via(2, side_x, level, net)

    # fn and fp change sides between the rows: fn crosses on Metal3, fp on Metal4
    for x1, y1, x2, y2 in ((-FN_X, 3.6, -FN_X, 2.1), (-FN_X, 2.1, FN_X, 2.1), (FN_X, 2.1, FN_X, 1.0)):
        wire("Metal3.drawing", x1, y1, x2, y2, "fn")
    wire("Metal3.drawing", FN_X, 3.6, FN_X, 2.6, "fp")
    for x1, y1, x2, y2 in ((FN_X, 2.6, -FN_X, 2.6), (-FN_X, 2.6, -FN_X, 1.0)):
        wire("Metal4.drawing", x1, y1, x2, y2, "fp")
    via(3, FN_X, 2.6, "fp")
    via(3, -FN_X, 1.0, "fp")
    box("Metal3.drawing", -FN_X - PAD / 2, 0.75, -FN_X + PAD / 2, 1.25, "fp")  # M3.d

    wire("Metal3.drawing", -INP_X, -0.83, -INP_X, 4.93, "inp")
    wire("Metal3.drawing", INP_X, -0.33, INP_X, 4.93, "inn")
    wire("Metal3.drawing", -TAIL_X, 0.45, -TAIL_X, N2_TOP - 0.275, "tail")
    label("Metal3", -INP_X, 2.0, "inp")
    label("Metal3", INP_X, 2.0, "inn")


def stage_two():
    """Reset and latch pairs mirrored about x = 0, precharge and stage 2 tail above them."""
    for sign, out, other, f in ((-1, "outp", "outn", "fn"), (1, "outn", "outp", "fp")):
        def at(x, width):
            return x if sign < 0 else -x - width
        reset = mos("nmos", 5, 0.3, 2, at(-5.01, 1.66), N2_TOP - 2.5,
                    ["vss", out, "vss"], [f, f], "top")
        latch_n = mos("nmos", 0.5, 0.3, 1, at(-2.75, 0.98), N2_TOP - 0.5,
                      ["vss", out][::-sign], [other], "top")
        precharge = mos("pmos", 1, 0.13, 1, at(-5.52, 0.81), P_BOTTOM, ["vdd", f][::-sign], ["clki"], "bottom")
        latch_p = mos("pmos", 6, 0.3, 3, at(-4.11, 2.34), P_BOTTOM,
                      [out, "latch", out, "latch"][::-sign], [other] * 3, "bottom")
        for device in (reset, latch_n):
            device.to_rail("vss", MIDDLE_RAIL)
        precharge.to_rail("vdd", VDD_RAIL)

        # outputs: Metal2 over each row, one Metal3 column through both
        xo = sign * OUTP_X
        for device, y in ((reset, N2_TOP - 0.25), (latch_n, N2_TOP - 0.25), (latch_p, P_BOTTOM + 1.55)):
            for x in device.column(out):
                via(1, x, y, out)
        wire("Metal2.drawing", reset.column(out)[0], N2_TOP - 0.25, latch_n.column(out)[0], N2_TOP - 0.25, out)
        wire("Metal2.drawing", min(latch_p.column(out)), P_BOTTOM + 1.55, max(latch_p.column(out)), P_BOTTOM + 1.55, out)
        for y in (N2_TOP - 0.25, P_BOTTOM + 1.55):
            via(2, xo, y, out)

        # cross-coupled gates: one strap through both latch bars, fed by the other side's output
        xg = latch_n.fingers[0]
        stub(xg, latch_n.bar, latch_p.bar, other)
        level = CHANNEL[0] if other == "outn" else CHANNEL[2]
        via(1, xg, level, other)
        wire("Metal2.drawing", xg, level, -xo, level, other)
        via(2, -xo, level, other)

        # fn and fp: reset gates, precharge drains and the quad's drains on one column
        xf, xr = sign * FN_X, reset.fingers[-1 if sign < 0 else 0]
        stub(xr, reset.bar, CHANNEL[1], f)
        via(1, xr, CHANNEL[1], f)
        wire("Metal2.drawing", xr, CHANNEL[1], xf, CHANNEL[1], f)
        via(2, xf, CHANNEL[1], f)
        via(1, precharge.column(f)[0], P_BOTTOM + 1.0, f)
        wire("Metal2.drawing", precharge.column(f)[0], P_BOTTOM + 1.0, xf, P_BOTTOM + 1.0, f)
        via(2, xf, P_BOTTOM + 1.0, f)
        wire("Metal3.drawing", xf, 3.6, xf, P_BOTTOM + 1.0, f)

        # precharge gates on clki
        stub(precharge.fingers[0], precharge.bar, CHANNEL[3], "clki")
        via(1, precharge.fingers[0], CHANNEL[3], "clki")

    # stage 2 tail and the latch node, whose track lies between clkb and the fn and fp tracks
    tail = mos("pmos", 8, 0.13, 4, -1.17, P_BOTTOM, ["vdd", "latch"] * 2 + ["vdd"], ["clkb"] * 4, "bottom")
    tail.to_rail("vdd", VDD_RAIL)
    # clkb lands on a stretch of the bar left of the fingers, clear of the fn column
    box("Metal1.drawing", -1.35, P_BOTTOM - 0.48, -0.9, P_BOTTOM - 0.18, "clkb")
    via(1, -1.2, CHANNEL[4], "clkb")
    for device in drawing.mosfets:
        for x in device.column("latch"):
            via(1, x, P_BOTTOM + 0.45, "latch")
    wire("Metal2.drawing", -3.28, P_BOTTOM + 0.45, 3.28, P_BOTTOM + 0.45, "latch")
    wire("Metal3.drawing", -OUTP_X, N2_TOP - 0.25, -OUTP_X, SR_CHANNEL[0], "outp")
    wire("Metal3.drawing", OUTP_X, N2_TOP - 0.25, OUTP_X, SR_CHANNEL[0], "outn")
    label("Metal3", -OUTP_X, VDD_RAIL, "outp", port=False)
    label("Metal3", OUTP_X, VDD_RAIL, "outn", port=False)


def inverter(finger, inputs, output, pmos_w, nmos_w, nmos_l=0.13):
    """A clock driver stage: NMOS under the stage 2 row's gates, PMOS over them, one gate strap."""
    n = mos("nmos", nmos_w, nmos_l, 1, finger - 0.34 - nmos_l / 2, N2_TOP - nmos_w, ["vss", output], [inputs], "top")
    p = mos("pmos", pmos_w, 0.13, 1, finger - 0.405, P_BOTTOM, ["vdd", output], [inputs], "bottom")
    n.to_rail("vss", MIDDLE_RAIL)
    p.to_rail("vdd", VDD_RAIL)
    stub(finger, n.bar, p.bar, inputs)
    xn, xp = n.column(output)[0], p.column(output)[0]
    yn, yp = n.slot(), P_BOTTOM + 0.25
    stack(xn, yn, output)
    stack(xp, yp, output)
    return xn, yn, xp, yp


def clock_driver():
    """clk to clkx, clki and clkb; the stage 1 tail sits beside them under clki."""
    xn, yn, xp, yp = inverter(-10.8, "clk", "clkx", 1, 0.5)
    wire("Metal3.drawing", xn, yn, xp, yp, "clkx")
    via(2, xn, CHANNEL[1], "clkx")
    via(1, -10.8, CHANNEL[0], "clk")
    wire("Metal2.drawing", -11.9, CHANNEL[0], -10.8, CHANNEL[0], "clk")
    label("Metal2", -11.75, CHANNEL[0], "clk")

    xn, yn, xp, yp = inverter(-9.4, "clkx", "clki", 2, 1)
    wire("Metal3.drawing", xn, yn, xp, yp, "clki")
    wire("Metal2.drawing", -10.545, CHANNEL[1], -9.4, CHANNEL[1], "clkx")
    via(1, -9.4, CHANNEL[1], "clkx")
    via(2, xn, CHANNEL[3], "clki")

    xn, yn, xp, yp = inverter(-8.0, "clki", "clkb", 2, 0.3, 0.7)
    wire("Metal3.drawing", xn, yn, xn, CHANNEL[4], "clkb")
    box("Metal3.drawing", xp - PAD / 2, CHANNEL[4] - PAD / 2, xn + PAD / 2, yp + PAD / 2, "clkb")
    via(2, xn, CHANNEL[4], "clkb")
    wire("Metal2.drawing", xn, CHANNEL[4], -1.2, CHANNEL[4], "clkb")
    via(1, -8.0, CHANNEL[3], "clki")

    tail = mos("nmos", 0.55, 0.13, 1, -TAIL_X - 0.15, N2_TOP - 0.55, ["tail", "vss"], ["clki"], "top")
    tail.to_rail("vss", MIDDLE_RAIL)
    stack(-TAIL_X, tail.slot(), "tail")
    stub(tail.fingers[0], tail.bar, CHANNEL[3], "clki")
    via(1, tail.fingers[0], CHANNEL[3], "clki")
    wire("Metal2.drawing", -9.145, CHANNEL[3], 5.115, CHANNEL[3], "clki")


def sr_latch():
    """Input inverters on outp (left) and outn (right), the NOR pair, and the flag buffer in the middle."""
    def pair(x, w_p, w_n, ng, p_nets, n_nets, gates):
        p = mos("pmos", w_p, 0.13, ng, x, SR_P_TOP - w_p / ng, p_nets, gates, "top")
        n = mos("nmos", w_n, 0.13, ng, x, SR_N_BOTTOM, n_nets, gates, "bottom")
        p.to_rail("vdd", VDD_RAIL)
        n.to_rail("vss", TOP_RAIL)
        for finger, gate in zip(p.fingers, gates):
            stub(finger, p.bar, n.bar, gate)
        return p, n

    pair(-4.205, 1, 0.5, 1, ["vdd", "sb"], ["vss", "sb"], ["outp"])
    pair(-3.155, 1, 0.5, 1, ["vdd", "set"], ["vss", "set"], ["sb"])
    pair(-2.105, 3, 1, 2, ["vdd", "qbmid", "qb"], ["vss", "qb", "vss"], ["set", "q"])
    pair(-0.405, 2, 1, 1, ["vdd", "flag"], ["vss", "flag"], ["qb"])
    pair(0.785, 3, 1, 2, ["q", "qmid", "vdd"], ["vss", "q", "vss"], ["qb", "reset"])
    pair(2.345, 1, 0.5, 1, ["reset", "vdd"], ["reset", "vss"], ["rb"])
    pair(3.395, 1, 0.5, 1, ["rb", "vdd"], ["rb", "vss"], ["outn"])

    # each output: a Metal3 column from the PMOS drain to the NMOS drain, tapped at its track
    p_slot, n_slot = SR_P_TOP - 0.25, SR_N_BOTTOM + 0.25
    t1, t2, t3 = SR_CHANNEL
    outputs = [("sb", -3.545, -3.545, t2), ("set", -2.495, -2.495, t1), ("qb", -0.935, -1.445, t3),
               ("q", 0.935, 1.445, t2), ("reset", 2.495, 2.495, t1), ("rb", 3.545, 3.545, t2)]
    for net, xp, xn, track in outputs:
        stack(xp, p_slot, net)
        stack(xn, n_slot, net)
        wire("Metal3.drawing", xp, p_slot, xp, track, net)
        wire("Metal3.drawing", xn, track, xn, n_slot, net)
        via(2, xp, track, net)
        if xn != xp:
            via(2, xn, track, net)

    # inputs: via onto the gate bar or strap at the track
    for net, x_from, x_to, track in (("outp", -OUTP_X, -3.8, t1), ("outn", OUTP_X, 3.8, t1),
                                     ("sb", -3.545, -2.75, t2), ("rb", 3.545, 2.75, t2),
                                     ("set", -2.495, -1.7, t1), ("reset", 2.495, 1.7, t1),
                                     ("q", 1.445, -1.19, t2), ("qb", -1.445, 1.19, t3)):
        wire("Metal2.drawing", x_from, track, x_to, track, net)
        via(1, x_to, track, net)
    for x in (-OUTP_X, OUTP_X):
        via(2, x, t1, "outp" if x < 0 else "outn")
    via(1, 0, t3, "qb")

    # flag
    stack(0.255, p_slot, "flag", upright=True)
    stack(0.255, n_slot, "flag")
    wire("Metal3.drawing", 0.255, p_slot, 0.255, TOP_RAIL + 0.7, "flag")
    label("Metal3", 0.255, TOP_RAIL + 0.55, "flag")


def rails():
    """Substrate ties above and below the quad and over the SR latch, the NWell tie between the PMOS rows."""
    tie("ptap", -7.7, VSS_X + 0.2, BOTTOM_RAIL, "vss")
    tie("ptap", -11.9, VSS_X + 0.2, MIDDLE_RAIL, "vss")
    tie("ptap", -4.6, VSS_X + 0.2, TOP_RAIL, "vss")
    tie("ntap", -11.3, 5.6, VDD_RAIL, "vdd")
    box("NWell.drawing", -11.7, P_BOTTOM - 0.31, 5.9, SR_P_TOP + 0.31)
    box("pSD.drawing", -11.505, P_BOTTOM - 0.3, 5.82, P_BOTTOM + 2.3)
    box("pSD.drawing", -4.505, SR_P_TOP - 2.3, 4.505, SR_P_TOP + 0.3)
    for y in (BOTTOM_RAIL, MIDDLE_RAIL, TOP_RAIL):
        stack(VSS_X, y, "vss")
    wire("Metal3.drawing", VSS_X, BOTTOM_RAIL, VSS_X, TOP_RAIL, "vss")
    label("Metal1", VSS_X - 0.6, MIDDLE_RAIL, "vss")
    label("Metal1", 5.2, VDD_RAIL, "vdd")


def build():
    quad()
    stage_two()
    clock_driver()
    sr_latch()
    rails()
    drawing.write()


if __name__ == "__main__":
    build()
