"""Ophmix LNA layout from the kit's PCells."""

# npn13G2 row, left to right
ROW = [
    ("dummy_left", 1),
    ("xqrce", 3),
    ("xqce1", 10),
    ("xqce2", 10),
    ("xqce3", 10),
    ("xqcb", 10),
    ("xqrcb", 1),
    ("dummy_right", 1),
]
EMITTER_PITCH = 1.85

# Neighbours share one side of their substrate rings, which the PCell draws without
# contacts. We contact every side and strap it to the grounded emitters.
SIDE_OFFSET = 2.9
EMITTER_LOW, EMITTER_HIGH = -0.785, 0.77

# substrate tie ring
RING_LEFT, RING_RIGHT, RING_BOTTOM, RING_TOP = -9.0, 118.0, -62.0, 18.0
TIE = 0.78

# collector and base plates
PLATE_TOP = 5.5
BUS_LOW = 4.0
BASE_BOTTOM = -5.5
BASE_BUS_HIGH = -4.0

# loads
LOAD_Y = 7.0
LOAD_WIDTH = 2.0
LOAD_PITCH = 5.5
VCC_LOW, VCC_HIGH = 14.0, 16.0

# MIMs, by the lower left corner of the MIM layer
COUPLING = (62.5, -53.0)
DECOUPLING = (22.0, -39.0)

# bias routes on Metal2
IB_CE_X = -5.5
IB_CB_X = 115.0
ROUTE = 0.8
BIAS_LINE_Y = -58.5


def center(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def pins(placed):
    """Metal1 pins of a PCell, lowest first."""
    return sorted(placed.shapes("Metal1", 2), key=lambda b: (b[1], b[0]))


def gate_contact(drawing, device):
    """Poly head and one contact beyond the gate's right end, for a rotated single finger."""
    gate = device.shapes("GatPoly")[0]
    y = (gate[1] + gate[3]) / 2
    drawing.box("GatPoly", gate[2], gate[1], gate[2] + 0.52, gate[3])
    x = gate[2] + 0.3
    drawing.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    drawing.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    return x, y


def tie_ring(drawing):
    width = RING_RIGHT - RING_LEFT
    height = RING_TOP - RING_BOTTOM - 2 * TIE
    for y in (RING_BOTTOM, RING_TOP - TIE):
        drawing.place("ptap1", {"w": f"{width:.2f}u", "l": f"{TIE}u"}, RING_LEFT, y)
        drawing.box("Metal1", RING_LEFT, y, RING_RIGHT, y + TIE)
    for x in (RING_LEFT, RING_RIGHT - TIE):
        drawing.place("ptap1", {"w": f"{TIE}u", "l": f"{height:.2f}u"}, x, RING_BOTTOM + TIE)
        drawing.box("Metal1", x, RING_BOTTOM, x + TIE, RING_TOP)


def draw(drawing):
    box = drawing.box
    via = drawing.via
    label = drawing.label
    tie_ring(drawing)
    left_tie = RING_LEFT + TIE / 2
    right_tie = RING_RIGHT - TIE / 2
    label("Metal1", "gnd", left_tie, -30.0)

    # npn13G2 row
    devices = {}
    sides = []
    x = 0.0
    for name, emitters in ROW:
        placed = drawing.place("npn13G2", {"Nx": emitters}, x, 0)
        base, collector = pins(placed)
        devices[name] = {"x": x, "collector": collector, "base": base,
                         "emitter": placed.shapes("Metal2")[0]}
        sides.append(x - SIDE_OFFSET)
        x += 2 * SIDE_OFFSET + EMITTER_PITCH * (emitters - 1)
    sides.append(x - SIDE_OFFSET)

    # ring sides and grounded emitters
    for side in sides:
        drawing.ring_contacts(side, -2.8, 3.2, half_width=0.18)
        via("Metal1", "Metal2", side, 0.0, 1, 3)
    cb_left, cb_right = sides[5], sides[6]
    box("Metal2", sides[0] - 0.3, EMITTER_LOW, cb_left + 0.3, EMITTER_HIGH)
    box("Metal2", cb_right - 0.3, EMITTER_LOW, sides[-1] + 0.3, EMITTER_HIGH)
    for name, device in devices.items():
        if name == "xqcb":
            continue
        emitter = device["emitter"]
        columns = int((emitter[2] - emitter[0] - 1.0) / 0.41)
        via("Metal2", "Metal3", center(emitter)[0], 0.0, columns, 3)
    box("Metal3", RING_LEFT, EMITTER_LOW, cb_left + 0.3, EMITTER_HIGH)
    box("Metal3", cb_right - 0.3, EMITTER_LOW, RING_RIGHT, EMITTER_HIGH)
    via("Metal1", "Metal3", left_tie, 0.0, 2, 3)
    via("Metal1", "Metal3", right_tie, 0.0, 2, 3)

    # row dummies tied to their outer ring sides
    for name, side in (("dummy_left", sides[0]), ("dummy_right", sides[-1])):
        for bar in (devices[name]["collector"], devices[name]["base"]):
            box("Metal1", min(side - 0.18, bar[0]), bar[1], max(side + 0.18, bar[2]), bar[3])

    # collectors and the out_ce bus
    ce_load = cb_left - 1.75 - LOAD_WIDTH
    cb_load = cb_left + 1.75
    for name in ("xqce1", "xqce2", "xqce3", "xqcb", "xqrce", "xqrcb"):
        bar = devices[name]["collector"]
        box("Metal1", bar[0], bar[1], bar[2], PLATE_TOP)
    box("Metal1", devices["xqce1"]["collector"][0], BUS_LOW, ce_load + LOAD_WIDTH, PLATE_TOP)
    box("Metal1", cb_load, BUS_LOW, devices["xqcb"]["collector"][2], PLATE_TOP)

    # loads and their dummies
    loads = {}
    for name, x in (("dummy_load_left", ce_load - LOAD_PITCH), ("xrlce", ce_load),
                    ("xrlcb", cb_load), ("dummy_load_right", cb_load + LOAD_PITCH)):
        placed = drawing.place("rppd", {"w": "2u", "l": "5.8u", "b": 0}, x, LOAD_Y)
        loads[name] = pins(placed)
    for name in ("dummy_load_left", "dummy_load_right"):
        bottom, top = loads[name]
        box("Metal1", bottom[0], bottom[1], bottom[2], RING_TOP)
    for name, net in (("xrlce", "out_ce"), ("xrlcb", "out_cb")):
        bottom, top = loads[name]
        box("Metal1", bottom[0], PLATE_TOP - 0.1, bottom[2], bottom[3])
        label("Metal1", net, center(bottom)[0], (PLATE_TOP + bottom[1]) / 2)
        box("Metal1", top[0], top[1], top[2], VCC_HIGH - 0.6)
        via("Metal1", "Metal2", center(top)[0], (VCC_LOW + VCC_HIGH) / 2, 4, 2)
    box("Metal2", ce_load - LOAD_PITCH, VCC_LOW, cb_load + LOAD_PITCH + LOAD_WIDTH, VCC_HIGH)
    label("Metal2", "vcc", cb_left, (VCC_LOW + VCC_HIGH) / 2)

    # bases and the bce bus
    for name in ("xqce1", "xqce2", "xqce3", "xqcb", "xqrce"):
        bar = devices[name]["base"]
        box("Metal1", bar[0], BASE_BOTTOM, bar[2], bar[3])
    box("Metal1", devices["xqce1"]["base"][0], BASE_BOTTOM, devices["xqce3"]["base"][2],
        BASE_BUS_HIGH)

    # CE coupling MIM under xqcb, bce on the bottom plate
    x, y = COUPLING
    drawing.place("cmim", {"w": "40u", "l": "40u"}, x, y)
    for strap in (x + 3.0, x + 8.0, x + 13.0):
        via("Metal1", "Metal5", strap, -4.75, 3, 3)
        box("Metal5", strap - 1.5, y + 40.5, strap + 1.5, -4.235)

    # rf_in along the xqcb emitter and down to the top plate
    emitter = devices["xqcb"]["emitter"]
    for x in (83.0, 87.0, 91.0, 95.0, 99.0):
        via("Metal2", "TopMetal1", x, 0.0, 3, 3)
    box("TopMetal1", emitter[0] - 0.7, -0.9, emitter[2] - 0.2, 0.9)
    box("TopMetal1", 85.0, COUPLING[1] + 39.0, 89.0, 0.9)
    label("TopMetal1", "rf_in", 87.0, -8.0)

    # CB base decoupling MIM, gnd on the bottom plate
    x, y = DECOUPLING
    drawing.place("cmim", {"w": "26u", "l": "26u"}, x, y)
    box("Metal1", 90.0, -7.2, 93.0, BASE_BOTTOM + 0.1)
    via("Metal1", "Metal3", 91.5, -6.6, 3, 1)
    box("Metal3", x + 11.0, -7.0, 92.1, -6.2)
    via("Metal3", "TopMetal1", x + 13.0, -6.6, 3, 1)
    box("TopMetal1", x + 12.0, y + 25.5, x + 14.0, -5.78)
    box("Metal5", RING_LEFT, y + 2.0, x + 0.5, y + 8.0)
    via("Metal1", "Metal5", left_tie, y + 5.0, 1, 3)

    # CB bias resistors
    bottom, top = pins(drawing.place("rppd", {"w": "1u", "l": "1.8u", "b": 0}, 97.0, -10.0))
    box("Metal1", top[0], top[1], top[2], BASE_BOTTOM + 0.1)
    box("Metal1", bottom[0], bottom[1] - 0.6, bottom[2], bottom[3])
    via("Metal1", "Metal2", center(bottom)[0], bottom[1] - 0.4, 2, 1)
    box("Metal2", bottom[0], bottom[1] - 0.75, IB_CB_X + ROUTE, bottom[1] - 0.05)

    bottom, top = pins(drawing.place("rppd", {"w": "1u", "l": "19u", "b": 0}, 108.0, -26.0))
    base = devices["xqrcb"]["base"]
    box("Metal1", base[0], -7.5, base[2], base[3])
    box("Metal1", base[0], -7.5, top[2], -6.5)
    box("Metal1", top[0], top[1], top[2], -6.5)
    via("Metal1", "Metal2", *center(bottom), 2, 1)
    box("Metal2", bottom[0], bottom[1], IB_CB_X + ROUTE, bottom[3])

    collector = devices["xqrcb"]["collector"]
    via("Metal1", "Metal2", devices["xqrcb"]["x"], PLATE_TOP - 0.4, 2, 2)
    box("Metal2", collector[0], PLATE_TOP - ROUTE, IB_CB_X + ROUTE, PLATE_TOP)
    box("Metal2", IB_CB_X, BIAS_LINE_Y, IB_CB_X + ROUTE, PLATE_TOP)
    label("Metal2", "ib_cb", IB_CB_X + ROUTE / 2, -40.0)

    # CE bias resistors
    collector = devices["xqrce"]["collector"]
    via("Metal1", "Metal2", devices["xqrce"]["x"] + EMITTER_PITCH, PLATE_TOP - 0.4, 2, 2)
    box("Metal2", IB_CE_X, PLATE_TOP - ROUTE, collector[2], PLATE_TOP)
    box("Metal2", IB_CE_X, BIAS_LINE_Y, IB_CE_X + ROUTE, PLATE_TOP)
    label("Metal2", "ib_ce", IB_CE_X + ROUTE / 2, -40.0)

    bottom, top = pins(drawing.place("rppd", {"w": "1u", "l": "19u", "b": 0}, 16.0, -26.0))
    box("Metal1", top[0], top[1], top[2], BASE_BOTTOM + 0.1)
    box("Metal1", bottom[0] - 2.0, bottom[1], bottom[2], bottom[3])
    via("Metal1", "Metal2", bottom[0] - 1.7, center(bottom)[1], 1, 1)
    box("Metal2", IB_CE_X, bottom[1] - 0.1, bottom[0] - 1.5, bottom[3] + 0.1)

    # The 50 kohm replica resistor is drawn straight, as in the schematic, so it runs
    # along the bottom and ib_ce comes back under it.
    placed = drawing.place("rppd", {"w": "0.5u", "l": "95u", "b": 0}, 2.0, -56.0, rotation=3)
    left_end, right_end = sorted(placed.shapes("Metal1", 2))
    box("Metal1", 5.0, -55.0, 6.0, BASE_BOTTOM + 0.1)
    box("Metal1", left_end[0] - 0.4, -55.6, 6.0, -55.0)
    box("Metal1", left_end[0] - 0.4, left_end[1], left_end[2], -55.0)
    box("Metal1", right_end[0], BIAS_LINE_Y, right_end[2], right_end[3])
    via("Metal1", "Metal2", center(right_end)[0], BIAS_LINE_Y + 0.2, 1, 1)
    box("Metal2", IB_CE_X, BIAS_LINE_Y, 101.6, BIAS_LINE_Y + ROUTE)

    # sleep pull-downs, gates on en_b
    gates = []
    for x in (102.0, 106.0):
        device = drawing.place("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, x, -60.0, rotation=1)
        source, drain = pins(device)
        box("Metal1", source[0], RING_BOTTOM + TIE - 0.1, source[2], source[3])
        box("Metal1", drain[0], drain[1], drain[0] + 0.5, BIAS_LINE_Y + 0.5)
        via("Metal1", "Metal2", drain[0] + 0.25, BIAS_LINE_Y + 0.3, 1, 1)
        gates.append(gate_contact(drawing, device))
    box("Metal2", 105.0, BIAS_LINE_Y, IB_CB_X + ROUTE, BIAS_LINE_Y + ROUTE)
    for x, y in gates:
        via("Metal1", "Metal2", x, y, 1, 1)
    box("Metal2", gates[0][0] - 0.145, gates[0][1] - 0.1, gates[1][0] + 0.145, gates[1][1] + 0.1)
    label("Metal2", "en_b", (gates[0][0] + gates[1][0]) / 2, gates[0][1])
