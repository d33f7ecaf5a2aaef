"""Ophmix LNA layout from the kit's PCells."""

# npn13G2 row, left to right. The replica units are interleaved with the devices they
# set, so each group's two sides share one centroid: the four CE replicas sit between the
# five CE devices, and the CB replicas sit at 3, 7 and 11 of the CB group's 13 units.
ROW = [
    ("dummy_left", 1),
    ("xqce1", 6), ("xqrce1", 1), ("xqce2", 6), ("xqrce2", 1), ("xqce3", 6),
    ("xqrce3", 1), ("xqce4", 6), ("xqrce4", 1), ("xqce5", 6),
    ("xqcb1", 1), ("xqcb2", 1), ("xqrcb1", 1), ("xqcb3", 1), ("xqcb4", 1),
    ("xqcb5", 1), ("xqrcb2", 1), ("xqcb6", 1), ("xqcb7", 1), ("xqcb8", 1),
    ("xqrcb3", 1), ("xqcb9", 1), ("xqcb10", 1),
    ("dummy_right", 1),
]
CE_DEVICES = tuple(f"xqce{number}" for number in range(1, 6))
CE_REPLICAS = ("xqrce1", "xqrce2", "xqrce3", "xqrce4")
CB_DEVICES = tuple(f"xqcb{number}" for number in range(1, 11))
CB_REPLICAS = ("xqrcb1", "xqrcb2", "xqrcb3")
EMITTER_PITCH = 1.85

# Neighbours share one side of their substrate rings, which the PCell draws without
# contacts. We contact every side and strap it to the grounded emitters.
SIDE_OFFSET = 2.9
EMITTER_LOW, EMITTER_HIGH = -0.785, 0.77

# substrate tie ring
RING_LEFT, RING_RIGHT, RING_BOTTOM, RING_TOP = -9.0, 186.75, -62.0, 18.0
TIE = 0.78

# base buses
BASE_BOTTOM = -5.5
BASE_BUS_HIGH = -4.0

# Each output runs on a narrow Metal2 line, fed by narrow Metal1 risers from the collectors.
# Metal1 plates over the collectors added about 5 fF to gnd on out_cb and 8 fF on out_ce.
OUTPUT_LINE = (2.55, 3.15)
RISER = 0.6

# Replica collectors and bases rise to Metal3 next to the row and cross the output lines
# and base buses to lines beyond them. Lines along the outputs, on any layer, would load
# out_ce and out_cb.
REPLICA_STUB = 2.1
COLLECTOR_LINE = (6.0, 6.8)
BASE_LINE = (-7.0, -6.2)

# CB replica emitters to gnd on Metal4, above the ib_cb line
GROUND_LINE = (7.4, 9.4)

# loads
LOAD_Y = 7.0
LOAD_WIDTH = 2.0
LOAD_PITCH = 5.5
VCC_LOW, VCC_HIGH = 14.0, 16.0

# MIMs, by the lower left corner of the MIM layer
COUPLING = (72.0, -53.0)
DECOUPLING = (143.9, -39.0)

# rf_in strap and the bcb stack
RF_STRAP_X = 107.15
BCB_STACK_X = 156.9

# bias routes on Metal2
IB_CE_X = -5.5
IB_CB_X = 183.75
ROUTE = 0.8
BIAS_LINE_Y = -58.5
PULLDOWNS = (170.75, 174.75)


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


def replica_lines(drawing, devices, names):
    """Collector and base stubs of replica units, each taken on Metal3 to its line."""
    for name in names:
        device = devices[name]
        x = device["x"]
        collector, base = device["collector"], device["base"]
        drawing.box("Metal1", collector[0], collector[1], collector[2], REPLICA_STUB)
        drawing.via("Metal1", "Metal3", x, REPLICA_STUB - 0.4, 2, 2)
        drawing.box("Metal3", x - 0.35, REPLICA_STUB - 0.7, x + 0.35, COLLECTOR_LINE[1])
        drawing.box("Metal1", base[0], -REPLICA_STUB, base[2], base[3])
        drawing.via("Metal1", "Metal3", x, 0.4 - REPLICA_STUB, 2, 2)
        drawing.box("Metal3", x - 0.35, BASE_LINE[0], x + 0.35, 0.7 - REPLICA_STUB)
    first, last = devices[names[0]]["x"], devices[names[-1]]["x"]
    drawing.box("Metal3", first - 0.35, BASE_LINE[0], last + 0.35, BASE_LINE[1])
    return first, last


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
    names = [name for name, _ in ROW]
    cb_left = sides[names.index(CB_DEVICES[0])]
    cb_right = sides[names.index(CB_DEVICES[-1]) + 1]

    # ring sides, strapped to gnd wherever a grounded emitter is beside them
    for index, side in enumerate(sides):
        drawing.ring_contacts(side, -2.8, 3.2, half_width=0.18)
        neighbours = names[max(index - 1, 0):index + 1]
        if any(name not in CB_DEVICES for name in neighbours):
            via("Metal1", "Metal2", side, 0.0, 1, 3)

    # grounded emitters outside the CB group
    box("Metal2", sides[0] - 0.3, EMITTER_LOW, cb_left + 0.3, EMITTER_HIGH)
    box("Metal2", cb_right - 0.3, EMITTER_LOW, sides[-1] + 0.3, EMITTER_HIGH)
    for name, device in devices.items():
        if name in CB_DEVICES or name in CB_REPLICAS:
            continue
        emitter = device["emitter"]
        columns = int((emitter[2] - emitter[0] - 1.0) / 0.41)
        via("Metal2", "Metal3", center(emitter)[0], 0.0, columns, 3)
    box("Metal3", RING_LEFT, EMITTER_LOW, cb_left + 0.3, EMITTER_HIGH)
    box("Metal3", cb_right - 0.3, EMITTER_LOW, RING_RIGHT, EMITTER_HIGH)
    via("Metal1", "Metal3", left_tie, 0.0, 2, 3)
    via("Metal1", "Metal3", right_tie, 0.0, 2, 3)

    # CB replica emitters, to both ring sides and up to the gnd line
    for name in CB_REPLICAS:
        x = devices[name]["x"]
        box("Metal2", x - SIDE_OFFSET - 0.3, EMITTER_LOW, x + SIDE_OFFSET + 0.3, EMITTER_HIGH)
        via("Metal2", "Metal4", x, 0.0, 2, 3)
        box("Metal4", x - 0.5, -0.555, x + 0.5, GROUND_LINE[1])
    box("Metal4", devices[CB_REPLICAS[0]]["x"] - 0.5, GROUND_LINE[0], RING_RIGHT, GROUND_LINE[1])
    via("Metal1", "Metal4", right_tie, sum(GROUND_LINE) / 2, 2, 4)

    # row dummies tied to their outer ring sides
    for name, side in (("dummy_left", sides[0]), ("dummy_right", sides[-1])):
        for bar in (devices[name]["collector"], devices[name]["base"]):
            box("Metal1", min(side - 0.18, bar[0]), bar[1], max(side + 0.18, bar[2]), bar[3])

    # loads and their dummies
    ce_load = cb_left - 1.75 - LOAD_WIDTH
    cb_load = cb_left + 1.75
    loads = {}
    for name, x in (("dummy_load_left", ce_load - LOAD_PITCH), ("xrlce", ce_load),
                    ("xrlcb", cb_load), ("dummy_load_right", cb_load + LOAD_PITCH)):
        placed = drawing.place("rppd", {"w": "2u", "l": "5.8u", "b": 0}, x, LOAD_Y)
        loads[name] = pins(placed)
    for name in ("dummy_load_left", "dummy_load_right"):
        bottom, top = loads[name]
        box("Metal1", bottom[0], bottom[1], bottom[2], RING_TOP)

    # collectors to the output lines
    risers = {}
    for group in (CE_DEVICES, CB_DEVICES):
        for name in group:
            bar = devices[name]["collector"]
            x = center(bar)[0]
            box("Metal1", x - RISER / 2, bar[1], x + RISER / 2, OUTPUT_LINE[1])
            via("Metal1", "Metal2", x, sum(OUTPUT_LINE) / 2, 2, 1)
            risers[name] = x
    ce_riser = center(loads["xrlce"][0])[0]
    box("Metal2", risers[CE_DEVICES[0]] - 0.5, OUTPUT_LINE[0], ce_riser + 0.5, OUTPUT_LINE[1])
    box("Metal2", risers[CB_DEVICES[0]] - 0.5, OUTPUT_LINE[0], risers[CB_DEVICES[-1]] + 0.5,
        OUTPUT_LINE[1])

    # output lines up to the loads; xrlcb sits over xqcb1, whose riser carries on up
    via("Metal1", "Metal2", ce_riser, sum(OUTPUT_LINE) / 2, 2, 1)
    box("Metal1", ce_riser - RISER / 2, OUTPUT_LINE[0], ce_riser + RISER / 2,
        loads["xrlce"][0][3])
    cb_riser = risers[CB_DEVICES[0]]
    box("Metal1", cb_riser - RISER / 2, OUTPUT_LINE[1], cb_riser + RISER / 2,
        loads["xrlcb"][0][3])
    for name, net in (("xrlce", "out_ce"), ("xrlcb", "out_cb")):
        bottom, top = loads[name]
        label("Metal1", net, *center(bottom))
        box("Metal1", top[0], top[1], top[2], VCC_HIGH - 0.6)
        via("Metal1", "Metal2", center(top)[0], (VCC_LOW + VCC_HIGH) / 2, 4, 2)
    box("Metal2", ce_load - LOAD_PITCH, VCC_LOW, cb_load + LOAD_PITCH + LOAD_WIDTH, VCC_HIGH)
    label("Metal2", "vcc", cb_left, (VCC_LOW + VCC_HIGH) / 2)

    # bases and the bce and bcb buses
    for name in CE_DEVICES + CB_DEVICES:
        bar = devices[name]["base"]
        box("Metal1", bar[0], BASE_BOTTOM, bar[2], bar[3])
    box("Metal1", devices[CE_DEVICES[0]]["base"][0], BASE_BOTTOM,
        devices[CE_DEVICES[-1]]["base"][2], BASE_BUS_HIGH)
    box("Metal1", devices[CB_DEVICES[0]]["base"][0], BASE_BOTTOM,
        devices[CB_DEVICES[-1]]["base"][2], BASE_BUS_HIGH)

    # CE coupling MIM between the groups, bce on the bottom plate
    x, y = COUPLING
    drawing.place("cmim", {"w": "40u", "l": "40u"}, x, y)
    for strap in (x + 3.0, x + 8.0, x + 13.0):
        via("Metal1", "Metal5", strap, -4.75, 3, 3)
        box("Metal5", strap - 1.5, y + 40.5, strap + 1.5, -4.235)

    # rf_in over the CB emitters and down to the top plate
    for name in CB_DEVICES:
        via("Metal2", "TopMetal1", devices[name]["x"], 0.0, 2, 3)
    box("TopMetal1", devices[CB_DEVICES[0]]["x"] - 0.82, -0.9,
        devices[CB_DEVICES[-1]]["x"] + 0.82, 0.9)
    box("TopMetal1", RF_STRAP_X - 2.0, COUPLING[1] + 39.0, RF_STRAP_X + 2.0, 0.9)
    label("TopMetal1", "rf_in", RF_STRAP_X, -8.0)

    # CB base decoupling MIM, gnd on the bottom plate
    x, y = DECOUPLING
    drawing.place("cmim", {"w": "26u", "l": "26u"}, x, y)
    via("Metal1", "TopMetal1", BCB_STACK_X, -4.75, 3, 3)
    box("TopMetal1", BCB_STACK_X - 1.0, y + 25.5, BCB_STACK_X + 1.0, -4.75)
    box("Metal5", x + 25.5, y + 2.0, RING_RIGHT, y + 8.0)
    via("Metal1", "Metal5", right_tie, y + 5.0, 1, 3)

    # CB replica lines
    first, last = replica_lines(drawing, devices, CB_REPLICAS)
    box("Metal3", first - 0.35, COLLECTOR_LINE[0], IB_CB_X + ROUTE, COLLECTOR_LINE[1])
    via("Metal2", "Metal3", IB_CB_X + ROUTE / 2, sum(COLLECTOR_LINE) / 2, 1, 2)
    box("Metal2", IB_CB_X, BIAS_LINE_Y, IB_CB_X + ROUTE, COLLECTOR_LINE[1])
    label("Metal2", "ib_cb", IB_CB_X + ROUTE / 2, -40.0)

    # CB bias resistors
    bottom, top = pins(drawing.place("rppd", {"w": "1u", "l": "1.8u", "b": 0}, 170.9, -10.0))
    box("Metal1", top[0], top[1], top[2], BASE_BOTTOM + 0.1)
    box("Metal1", bottom[0], bottom[1] - 0.6, bottom[2], bottom[3])
    via("Metal1", "Metal2", center(bottom)[0], bottom[1] - 0.4, 2, 1)
    box("Metal2", bottom[0], bottom[1] - 0.75, IB_CB_X + ROUTE, bottom[1] - 0.05)

    bottom, top = pins(drawing.place("rppd", {"w": "1u", "l": "6.3u", "b": 0}, 177.9, -24.0))
    box("Metal1", top[0], top[1], top[2], BASE_LINE[1])
    via("Metal1", "Metal3", center(top)[0], sum(BASE_LINE) / 2, 2, 2)
    box("Metal3", last, BASE_LINE[0], top[2], BASE_LINE[1])
    via("Metal1", "Metal2", *center(bottom), 2, 1)
    box("Metal2", bottom[0], bottom[1], IB_CB_X + ROUTE, bottom[3])

    # CE replica lines
    first, last = replica_lines(drawing, devices, CE_REPLICAS)
    box("Metal3", IB_CE_X, COLLECTOR_LINE[0], last + 0.35, COLLECTOR_LINE[1])
    via("Metal2", "Metal3", IB_CE_X + ROUTE / 2, sum(COLLECTOR_LINE) / 2, 1, 2)
    box("Metal2", IB_CE_X, BIAS_LINE_Y, IB_CE_X + ROUTE, COLLECTOR_LINE[1])
    label("Metal2", "ib_ce", IB_CE_X + ROUTE / 2, -40.0)

    # CE bias resistors
    bottom, top = pins(drawing.place("rppd", {"w": "1u", "l": "19u", "b": 0}, 16.0, -26.0))
    box("Metal1", top[0], top[1], top[2], BASE_BOTTOM + 0.1)
    box("Metal1", bottom[0] - 2.0, bottom[1], bottom[2], bottom[3])
    via("Metal1", "Metal2", bottom[0] - 1.7, center(bottom)[1], 1, 1)
    box("Metal2", IB_CE_X, bottom[1] - 0.1, bottom[0] - 1.5, bottom[3] + 0.1)

    # The 37.5 kohm replica resistor is drawn straight, as in the schematic, so it runs
    # along the bottom and ib_ce comes back under it.
    placed = drawing.place("rppd", {"w": "0.5u", "l": "71.2u", "b": 0}, 2.0, -56.0, rotation=3)
    left_end, right_end = sorted(placed.shapes("Metal1", 2))
    box("Metal1", 5.0, -55.0, 6.0, BASE_LINE[1])
    via("Metal1", "Metal3", 5.5, sum(BASE_LINE) / 2, 2, 2)
    box("Metal3", 5.0, BASE_LINE[0], first, BASE_LINE[1])
    box("Metal1", left_end[0] - 0.4, -55.6, 6.0, -55.0)
    box("Metal1", left_end[0] - 0.4, left_end[1], left_end[2], -55.0)
    box("Metal1", right_end[0], BIAS_LINE_Y, right_end[2], right_end[3])
    via("Metal1", "Metal2", center(right_end)[0], BIAS_LINE_Y + 0.2, 1, 1)
    box("Metal2", IB_CE_X, BIAS_LINE_Y, PULLDOWNS[0] - 0.4, BIAS_LINE_Y + ROUTE)

    # sleep pull-downs, gates on en_b
    gates = []
    for x in PULLDOWNS:
        device = drawing.place("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, x, -60.0, rotation=1)
        source, drain = pins(device)
        box("Metal1", source[0], RING_BOTTOM + TIE - 0.1, source[2], source[3])
        box("Metal1", drain[0], drain[1], drain[0] + 0.5, BIAS_LINE_Y + 0.5)
        via("Metal1", "Metal2", drain[0] + 0.25, BIAS_LINE_Y + 0.3, 1, 1)
        gates.append(gate_contact(drawing, device))
    box("Metal2", PULLDOWNS[1] - 1.0, BIAS_LINE_Y, IB_CB_X + ROUTE, BIAS_LINE_Y + ROUTE)
    for x, y in gates:
        via("Metal1", "Metal2", x, y, 1, 1)
    box("Metal2", gates[0][0] - 0.145, gates[0][1] - 0.1, gates[1][0] + 0.145, gates[1][1] + 0.1)
    label("Metal2", "en_b", (gates[0][0] + gates[1][0]) / 2, gates[0][1])
