"""Ophmix quad layout: cross-quad switches, interdigitated tails, coupling MIMs either side."""

# cross-quad, two rows sharing their middle substrate ring, dummies at the row ends
QUAD_Y = 50.0
COLUMN = 2.9
ROW = 2.88
PITCH = 5.8
OUTER_RING = COLUMN + 1.5 * PITCH
SWITCHES = [("xq1", -1, 1), ("xq3", 1, 1), ("xq4", -1, -1), ("xq2", 1, -1)]

# tail row, ep and en fingers interleaved about the mirror diode, dummies at the ends
TAIL_Y = 28.5
TAIL_PITCH = 2.0
GND_RAIL = (TAIL_Y + 0.2, TAIL_Y + 2.7)
EN_RAIL = (TAIL_Y + 3.4, TAIL_Y + 6.2)
EP_RAIL = (TAIL_Y + 6.9, TAIL_Y + 9.7)

# substrate tie ring and ground spines beside the middle column
RING_LEFT, RING_RIGHT, RING_BOTTOM, RING_TOP = -99.5, 99.5, -2.0, 60.2
TIE = 0.8
SPINE = 37.5


def tie(drawing, x1, y1, x2, y2):
    drawing.place("ptap1", {"w": f"{x2 - x1:.2f}u", "l": f"{y2 - y1:.2f}u"}, x1, y1)
    drawing.box("Metal1", x1, y1, x2, y2)


def gate_head(drawing, device, above, reach=0.75):
    """Poly head with a contact past the end of a one-finger gate, returning the contact centre."""
    x1, y1, x2, y2 = device.shapes("GatPoly")[0]
    middle = (x1 + x2) / 2
    if above:
        top = y2 - 0.18
        drawing.box("GatPoly", x1, top, x2, top + reach)
        y = top + reach - 0.2
    else:
        bottom = y1 + 0.18
        drawing.box("GatPoly", x1, bottom - reach, x2, bottom)
        y = bottom - reach + 0.2
    drawing.box("Cont", middle - 0.08, y - 0.08, middle + 0.08, y + 0.08)
    return middle, y


def via_column(drawing, x, y1, y2):
    rows = int((y2 - y1 - 0.3) / 0.41) + 1
    drawing.via("Metal1", "Metal2", x, (y1 + y2) / 2, 1, rows)


def draw(drawing):
    box = drawing.box
    via = drawing.via

    # substrate ring, ground spines
    tie(drawing, RING_LEFT, RING_BOTTOM, RING_RIGHT, RING_BOTTOM + TIE)
    tie(drawing, RING_LEFT, RING_TOP - TIE, RING_RIGHT, RING_TOP)
    tie(drawing, RING_LEFT, RING_BOTTOM + TIE, RING_LEFT + TIE, RING_TOP - TIE)
    tie(drawing, RING_RIGHT - TIE, RING_BOTTOM + TIE, RING_RIGHT, RING_TOP - TIE)
    for side in (-1, 1):
        box("Metal1", side * (SPINE - 0.5), RING_BOTTOM, side * (SPINE + 0.5), RING_TOP)
    drawing.label("Metal1", "gnd", 0.0, RING_BOTTOM + TIE / 2)

    # switches and dummies
    switches = {}
    for name, column, row in SWITCHES:
        placed = drawing.place("npn13G2", {"Nx": 1}, column * COLUMN, QUAD_Y + row * ROW,
                               mirror=row < 0)
        bars = sorted(placed.shapes("Metal1", 2), key=lambda b: row * b[1])
        switches[name] = {"base": bars[0], "collector": bars[1],
                          "emitter": placed.shapes("Metal2", 0)[0]}
    for side in (-1, 1):
        x = side * (COLUMN + PITCH)
        for row in (-1, 1):
            y = QUAD_Y + row * ROW
            drawing.place("npn13G2", {"Nx": 1}, x, y, mirror=row < 0)
            box("Metal1", x - 0.975, y - 1.26, x + 0.975, y + 1.26)
            box("Metal1", x, y - 0.5, side * OUTER_RING, y + 0.5)
        drawing.ring_contacts(side * OUTER_RING, QUAD_Y - 6.1, QUAD_Y + 6.1)
        box("Metal1", side * OUTER_RING - 0.2, QUAD_Y, side * OUTER_RING + 0.2, RING_TOP)

    # collectors to the IF buses, top row on if_p and bottom row on if_n
    for net, row, names in (("if_p", 1, ("xq1", "xq3")), ("if_n", -1, ("xq4", "xq2"))):
        bus = (QUAD_Y + row * 7.0, QUAD_Y + row * 7.8)
        for name in names:
            bar = switches[name]["collector"]
            box("Metal1", bar[0], bar[1], bar[2], bus[1])
        box("Metal1", -COLUMN - 0.925, bus[0], COLUMN + 0.925, bus[1])
        drawing.label("Metal1", net, 0.0, sum(bus) / 2)

    # bases joined down each column, out to the sides on Metal2
    for side in (-1, 1):
        x = side * COLUMN
        box("Metal1", x - 0.975, QUAD_Y - 1.86, x + 0.975, QUAD_Y + 1.86)
        via("Metal1", "Metal2", x, QUAD_Y)
        box("Metal2", x, QUAD_Y - 0.4, side * 19.25, QUAD_Y + 0.4)

    # ep diagonal on Metal3 and en diagonal on Metal4, down to the tail rails
    def emitter_centre(name):
        e = switches[name]["emitter"]
        return round((e[0] + e[2]) / 2, 2), round((e[1] + e[3]) / 2, 2)

    x, y = emitter_centre("xq1")
    via("Metal2", "Metal3", x, y, 3, 3)
    box("Metal3", x - 0.5, QUAD_Y + 0.4, x + 0.5, y)
    box("Metal3", -COLUMN - 0.5, QUAD_Y + 0.4, COLUMN + 0.5, QUAD_Y + 1.2)
    x, y = emitter_centre("xq2")
    via("Metal2", "Metal3", x, y, 3, 3)
    ep_middle = sum(EP_RAIL) / 2
    box("Metal3", x - 0.5, ep_middle, x + 0.5, QUAD_Y + 1.2)
    via("Metal2", "Metal3", x, ep_middle)

    x, y = emitter_centre("xq3")
    via("Metal2", "Metal4", x, y, 3, 3)
    box("Metal4", x - 0.5, QUAD_Y - 1.2, x + 0.5, y)
    box("Metal4", -COLUMN - 0.5, QUAD_Y - 1.2, COLUMN + 0.5, QUAD_Y - 0.4)
    x, y = emitter_centre("xq4")
    via("Metal2", "Metal4", x, y, 3, 3)
    en_middle = sum(EN_RAIL) / 2
    box("Metal4", x - 0.5, en_middle, x + 0.5, QUAD_Y - 0.4)
    via("Metal2", "Metal4", x, en_middle)

    # base feed resistors, each between two grounded dummies
    ib_lo_y = QUAD_Y - 9.0
    for side in (-1, 1):
        for offset, net in ((13.35, "dummy"), (14.75, "feed"), (16.15, "dummy")):
            x = side * offset - 0.25
            y = QUAD_Y - 4.28
            drawing.place("rppd", {"w": "0.5u", "l": "4u", "b": 0}, x, y)
            if net == "dummy":
                box("Metal1", x + 0.02, y - 0.43, x + 0.48, RING_TOP)
            else:
                via("Metal1", "Metal2", x + 0.25, QUAD_Y, 1, 1)
                box("Metal1", x + 0.02, ib_lo_y - 0.3, x + 0.48, y - 0.13)
                via("Metal1", "Metal2", x + 0.25, ib_lo_y, 1, 1)
    box("Metal2", -15.1, ib_lo_y - 0.4, 20.8, ib_lo_y + 0.4)

    # LO coupling capacitors, mirrored about the axis, bases on the bottom plates
    for side, net in ((-1, "lo_p"), (1, "lo_n")):
        drawing.place("cmim", {"w": "16u", "l": "16u"}, side * 20.5, QUAD_Y - 8.0,
                      rotation=2 if side < 0 else 0, mirror=side < 0)
        box("Metal5", side * 18.4, QUAD_Y - 0.7, side * 19.95, QUAD_Y + 0.7)
        via("Metal2", "Metal5", side * 18.9, QUAD_Y)
        drawing.label("TopMetal1", net, side * 28.5, QUAD_Y)

    # emitter coupling capacitors, mirrored about the axis, en on the left
    for side, net, rail in ((-1, "in_n", EN_RAIL), (1, "in_p", EP_RAIL)):
        drawing.place("cmim", {"w": "58u", "l": "58u"}, side * 39.5, 0.0,
                      rotation=2 if side < 0 else 0, mirror=side < 0)
        middle = sum(rail) / 2
        box("Metal5", side * 37.9, middle - 0.7, side * 39.2, middle + 0.7)
        via("Metal2", "Metal5", side * 38.35, middle)
        drawing.label("TopMetal1", net, side * 68.5, 29.0)

    # tail row
    gates = []
    for k in range(-8, 9):
        x = TAIL_PITCH * k - 0.64
        width = "7u" if k == 0 else "10u"
        device = drawing.place("nmosHV", {"w": width, "l": "0.6u", "ng": 1}, x, TAIL_Y)
        top = TAIL_Y + (7.0 if k == 0 else 10.0)
        box("Metal1", x, TAIL_Y, x + 0.3, top)
        box("Metal1", x + 0.98, TAIL_Y, x + 1.28, top)
        via_column(drawing, x + 0.15, *GND_RAIL)
        if abs(k) == 8:
            via_column(drawing, x + 1.13, *GND_RAIL)
            gx, gy = gate_head(drawing, device, above=False)
            box("Metal1", x, gy - 0.13, gx + 0.13, gy + 0.13)
            box("Metal1", x, gy - 0.13, x + 0.3, TAIL_Y)
        elif k == 0:
            gx, gy = gate_head(drawing, device, above=False)
            box("Metal1", gx - 0.13, gy - 0.13, x + 1.28, gy + 0.13)
            box("Metal1", x + 0.98, TAIL_Y - 4.0, x + 1.28, TAIL_Y)
            drawing.label("Metal1", "ib_tail", x + 1.13, TAIL_Y - 2.0)
        else:
            # pattern flipped at the diode to give each tail seven fingers
            positive = (k % 2 == 1) if k < 0 else (k % 2 == 0)
            via_column(drawing, x + 1.13, *(EP_RAIL if positive else EN_RAIL))
            gates.append(gate_head(drawing, device, above=True))
    # One box covers the row, because the PCells' own ThickGateOx boxes sit closer
    # than the 0.86 um space rule.
    edge = TAIL_PITCH * 8 + 0.91
    drawing.box("ThickGateOx", -edge, TAIL_Y - 0.52, edge, TAIL_Y + 10.52)
    ng_y = gates[0][1]
    box("Metal1", -19.8, ng_y - 0.18, gates[-1][0] + 0.4, ng_y + 0.18)
    for side in (-1, 1):
        x = side * 17.6 - 0.4
        tie(drawing, x, TAIL_Y, x + 0.8, TAIL_Y + 10.0)
        via_column(drawing, x + 0.4, *GND_RAIL)
    box("Metal2", -SPINE - 0.4, GND_RAIL[0], SPINE + 0.4, GND_RAIL[1])
    for side in (-1, 1):
        via_column(drawing, side * SPINE, *GND_RAIL)
    box("Metal2", -38.7, EN_RAIL[0], 16.7, EN_RAIL[1])
    box("Metal2", -16.7, EP_RAIL[0], 38.7, EP_RAIL[1])

    # tail gate filter, xrtg and xctg
    rtg = drawing.place("rppd", {"w": "0.5u", "l": "7.6u", "b": 0}, 0.2, 24.35, rotation=1)
    left, right = sorted(rtg.shapes("Metal1", 2))
    box("Metal1", 0.34, right[1], 0.64, TAIL_Y - 4.0)
    ng_line = 24.6
    via("Metal1", "Metal2", (left[0] + left[2]) / 2, ng_line, 1, 1)
    box("Metal1", -19.8, ng_line - 0.3, -19.4, ng_y)
    via("Metal1", "Metal2", -19.6, ng_line, 1, 1)
    box("Metal2", -19.95, ng_line - 0.4, left[2], ng_line + 0.4)

    drawing.place("cmim", {"w": "18u", "l": "18u"}, -36.0, 3.0)
    box("TopMetal1", -20.5, 19.0, -18.7, 25.4)
    via("Metal2", "TopMetal1", -19.6, ng_line)
    box("Metal5", -SPINE - 0.4, 11.3, -36.5, 12.7)
    via("Metal1", "Metal5", -SPINE, 12.0)

    # sleep pull-downs on en_b
    pulls = []
    for x, net in ((-12.0, "ng"), (16.0, "ib_lo")):
        device = drawing.place("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, x, 20.0)
        gx, gy = gate_head(drawing, device, above=False, reach=0.85)
        box("Metal1", gx - 0.15, gy - 0.16, gx + 0.15, gy + 0.16)
        via("Metal1", "Metal2", gx, gy, 1, 1)
        pulls.append((gx, gy))
        box("Metal1", x + 0.07, RING_BOTTOM, x + 0.23, 21.0)
        drain_top = ng_line if net == "ng" else 22.5
        box("Metal1", x + 0.9, 20.0, x + 1.06, drain_top + 0.3)
        via("Metal1", "Metal2", x + 0.98, drain_top, 1, 1)
    box("Metal2", pulls[0][0] - 0.2, pulls[0][1] - 0.3, pulls[1][0] + 0.2, pulls[0][1] + 0.3)
    drawing.label("Metal2", "en_b", 4.0, pulls[0][1])

    # LO bias replica, ib_lo down on Metal3
    via("Metal2", "Metal3", 20.4, ib_lo_y)
    box("Metal3", 20.0, 22.5, 20.8, ib_lo_y)
    via("Metal2", "Metal3", 20.4, 22.5)
    box("Metal2", 16.8, 22.1, 22.6, 22.9)
    drawing.label("Metal2", "ib_lo", 18.5, 22.5)
    rlo = drawing.place("rppd", {"w": "0.5u", "l": "17u", "b": 0}, 22.0, 2.0)
    bottom, top = sorted(rlo.shapes("Metal1", 2), key=lambda b: b[1])
    box("Metal1", top[0], top[1], top[2], 22.8)
    via("Metal1", "Metal2", 22.25, 22.5, 1, 1)
    drawing.place("npn13G2", {"Nx": 1}, 28.0, 8.0)
    box("Metal1", bottom[0], bottom[1], 28.2, bottom[3])
    box("Metal1", 27.8, bottom[1], 28.2, 6.98)
    box("Metal1", 28.6, 6.74, 28.925, 9.25)
    box("Metal2", 28.0, 7.4, SPINE + 0.35, 8.6)
    via("Metal1", "Metal2", SPINE, 8.0, 1, 2)

    # vcc pin only, no device here uses it
    box("Metal2", -1.0, RING_TOP - 0.4, 1.0, RING_TOP + 0.6)
    drawing.label("Metal2", "vcc", 0.0, RING_TOP + 0.1)
