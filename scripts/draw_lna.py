"""Ophmix LNA layout from the kit's PCells."""

import pya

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

# substrate tie ring and a tie column at the east edge of the high-gain part
RING_LEFT, RING_RIGHT, RING_BOTTOM, RING_TOP = -9.0, 267.0, -62.0, 18.0
TIE = 0.78
COLUMN_RIGHT = 186.75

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

# CB replica emitters to gnd on Metal4, above the cb_feed line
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

# bias feeds on Metal2
CE_FEED_X = -5.5
CB_FEED_X = 183.75
ROUTE = 0.8
BIAS_LINE_Y = -58.5
PULLDOWNS = (170.75, 174.75)

# low-gain unit wiring, a base strap at the right of the base bar and the emitter down the middle
BASE_STRIP = 0.4
EMITTER_WIRE = 0.3

# Low-gain CE row under the CE group. Its coupling MIM sits near the main one, so the two
# top plates share rf_in through a short TopMetal1 bridge, and out_ce climbs straight up
# through the main row to its line. In high gain bcel hangs on rf_in behind 1 pF with only
# 5 kohm to ground, so its metal is kept to the plate, one stack a base and a narrow
# Metal5 bus.
CE_LOW_ROW = ("dummy_ce_left", "xqcel1", "xqcel2", "xqrcel", "xqcel3", "xqcel4", "dummy_ce_right")
CE_LOW_X, CE_LOW_Y = 21.5, -12.5
CE_LOW_OUTPUT = (-8.6, -8.0)
CEL_FEED_LINE = (-10.3, -9.7)
NRCEL_LINE = (-14.9, -14.3)
BCEL_BUS = (-15.8, -15.2)
CE_LOW_RESISTOR_Y = -21.8
CE_LOW_GROUND = (-22.5, -21.8)
OUT_CE_RISER = 38.8
CE_LOW_GROUND_RISERS = (24.4, 59.2)
CE_LOW_COUPLING = (42.0, -49.5)
CE_LOW_STRAP = 52.3

# replica base pair along the bottom, the base feed resistor under the replica's
CE_LOW_CHAIN = (8.5, -54.5, -52.9)
CE_LOW_BASE_FEED = (38.4, -48.5)
CEL_FEED_X = 6.5
NRCEL_X = 10.0
CEL_TRUNK = (-60.6, -60.2)

# Low-gain CB row east of the tie column. Its emitter resistors hang just under the bcbl
# bus and meet rf_in on a narrow Metal5 line from the end of the CB strap. The emitter
# nodes load rf_in too, behind 750 ohm, so their wires are kept short and clear of bcbl.
CB_LOW_ROW = ("dummy_cb_left", "xqcbl1", "xqcbl2", "xqrcbl", "xqcbl3", "xqcbl4", "xqcbl5",
              "dummy_cb_right")
CB_LOW_X = 190.2
CB_LOW_BUS = (-4.0, -3.4)
NRCBL_LINE = (-5.7, -5.2)
CB_LOW_RESISTOR_Y = -7.38
RF_LINE = 0.8
OUT_CB_HOP = (182.9, 185.4)
CB_LOW_FEEDS = (231.5, 228.5)
CBL_FEED_X = 235.0
CB_LOW_GROUND = (-16.6, -16.0)
DECOUPLING_LOW = (238.0, -36.0)
BCBL_STACK_X = 240.0

# vcc reaches the switch well on a thin line, which carries only the well's leakage
VCC_LINE = (14.6, 15.4)
VCC_X = 236.0

# shunt resistor under the rf_in line, its switch below with sources on the tie column
SHUNT = (187.8, -9.6)
SHUNT_SWITCH = (199.8, -14.8)
SHUNT_TAPS = (189.3, 192.8, 196.3)
GL_RISER_X = 201.0

# bias steering switches in one well, gates on the south side
SWITCHES = (("xscb", 12, 189.5, "gl"), ("xscbl", 12, 203.0, "gl_b"),
            ("xsce", 6, 216.5, "gl"), ("xscel", 6, 225.0, "gl_b"))
SWITCH_Y = -50.0
SWITCH_GATE_TAPS = {"xscb": 195.0, "xscbl": 209.5, "xsce": 217.2, "xscel": 226.0}
SOURCE_STRAP = -48.0
DRAIN_STRAP = -42.0
WELL = (188.3, -50.62, 231.5, -37.3)
WELL_TAP = (188.6, -38.6, 231.2, -37.8)
CE_FEED_LINE = (-58.3, -57.9)
GATE_LINES = {"gl": -52.2, "gl_b": -53.4, "en_b": -54.6}

# mode and sleep pull-downs: name, width, left edge of diffusion, gate, drain
PULLDOWN_Y = -58.0
FEED_PULLDOWNS = (("xmgcb", 2, 188.2, "gl", "cb_feed"), ("xmgce", 2, 191.0, "gl", "ce_feed"),
                  ("xmpcel", 1, 204.5, "en_b", "cel_feed"), ("xmgcel", 2, 207.0, "gl_b", "cel_feed"),
                  ("xmgcbl", 2, 231.0, "gl_b", "cbl_feed"), ("xmpcbl", 1, 233.0, "en_b", "cbl_feed"))

# south ports on Metal2
PORTS = {"gl": 197.0, "ib_cb": 201.4, "en_b": 212.0, "gl_b": 214.5, "ib_ce": 223.4}
PORT_LABEL_Y = -61.0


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
    for x in (RING_LEFT, COLUMN_RIGHT - TIE, RING_RIGHT - TIE):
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
    right_tie = COLUMN_RIGHT - TIE / 2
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
    box("Metal3", cb_right - 0.3, EMITTER_LOW, COLUMN_RIGHT, EMITTER_HIGH)
    via("Metal1", "Metal3", left_tie, 0.0, 2, 3)
    via("Metal1", "Metal3", right_tie, 0.0, 2, 3)

    # CB replica emitters, to both ring sides and up to the gnd line
    for name in CB_REPLICAS:
        x = devices[name]["x"]
        box("Metal2", x - SIDE_OFFSET - 0.3, EMITTER_LOW, x + SIDE_OFFSET + 0.3, EMITTER_HIGH)
        via("Metal2", "Metal4", x, 0.0, 2, 3)
        box("Metal4", x - 0.5, -0.555, x + 0.5, GROUND_LINE[1])
    box("Metal4", devices[CB_REPLICAS[0]]["x"] - 0.5, GROUND_LINE[0], COLUMN_RIGHT, GROUND_LINE[1])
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
    box("Metal5", x + 25.5, y + 2.0, COLUMN_RIGHT, y + 8.0)
    via("Metal1", "Metal5", right_tie, y + 5.0, 1, 3)

    # CB replica lines
    first, last = replica_lines(drawing, devices, CB_REPLICAS)
    box("Metal3", first - 0.35, COLLECTOR_LINE[0], CB_FEED_X + ROUTE, COLLECTOR_LINE[1])
    via("Metal2", "Metal3", CB_FEED_X + ROUTE / 2, sum(COLLECTOR_LINE) / 2, 1, 2)
    box("Metal2", CB_FEED_X, BIAS_LINE_Y, CB_FEED_X + ROUTE, COLLECTOR_LINE[1])

    # CB bias resistors
    bottom, top = pins(drawing.place("rppd", {"w": "1u", "l": "1.8u", "b": 0}, 170.9, -10.0))
    box("Metal1", top[0], top[1], top[2], BASE_BOTTOM + 0.1)
    box("Metal1", bottom[0], bottom[1] - 0.6, bottom[2], bottom[3])
    via("Metal1", "Metal2", center(bottom)[0], bottom[1] - 0.4, 2, 1)
    box("Metal2", bottom[0], bottom[1] - 0.75, CB_FEED_X + ROUTE, bottom[1] - 0.05)

    bottom, top = pins(drawing.place("rppd", {"w": "1u", "l": "6.3u", "b": 0}, 177.9, -24.0))
    box("Metal1", top[0], top[1], top[2], BASE_LINE[1])
    via("Metal1", "Metal3", center(top)[0], sum(BASE_LINE) / 2, 2, 2)
    box("Metal3", last, BASE_LINE[0], top[2], BASE_LINE[1])
    via("Metal1", "Metal2", *center(bottom), 2, 1)
    box("Metal2", bottom[0], bottom[1], CB_FEED_X + ROUTE, bottom[3])

    # CE replica lines
    first, last = replica_lines(drawing, devices, CE_REPLICAS)
    box("Metal3", CE_FEED_X, COLLECTOR_LINE[0], last + 0.35, COLLECTOR_LINE[1])
    via("Metal2", "Metal3", CE_FEED_X + ROUTE / 2, sum(COLLECTOR_LINE) / 2, 1, 2)
    box("Metal2", CE_FEED_X, BIAS_LINE_Y, CE_FEED_X + ROUTE, COLLECTOR_LINE[1])

    # CE bias resistors
    bottom, top = pins(drawing.place("rppd", {"w": "1u", "l": "19u", "b": 0}, 16.0, -26.0))
    box("Metal1", top[0], top[1], top[2], BASE_BOTTOM + 0.1)
    box("Metal1", bottom[0] - 2.0, bottom[1], bottom[2], bottom[3])
    via("Metal1", "Metal2", bottom[0] - 1.7, center(bottom)[1], 1, 1)
    box("Metal2", CE_FEED_X, bottom[1] - 0.1, bottom[0] - 1.5, bottom[3] + 0.1)

    # The 37.5 kohm replica resistor is drawn straight, as in the schematic, so it runs
    # along the bottom and ce_feed comes back under it.
    placed = drawing.place("rppd", {"w": "0.5u", "l": "71.2u", "b": 0}, 2.0, -56.0, rotation=3)
    left_end, right_end = sorted(placed.shapes("Metal1", 2))
    box("Metal1", 5.0, -55.0, 6.0, BASE_LINE[1])
    via("Metal1", "Metal3", 5.5, sum(BASE_LINE) / 2, 2, 2)
    box("Metal3", 5.0, BASE_LINE[0], first, BASE_LINE[1])
    box("Metal1", left_end[0] - 0.4, -55.6, 6.0, -55.0)
    box("Metal1", left_end[0] - 0.4, left_end[1], left_end[2], -55.0)
    box("Metal1", right_end[0], BIAS_LINE_Y, right_end[2], right_end[3])
    via("Metal1", "Metal2", center(right_end)[0], BIAS_LINE_Y + 0.2, 1, 1)
    box("Metal2", CE_FEED_X, BIAS_LINE_Y, PULLDOWNS[0] - 0.4, BIAS_LINE_Y + ROUTE)

    # sleep pull-downs, gates on en_b
    gates = []
    for x in PULLDOWNS:
        device = drawing.place("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, x, -60.0, rotation=1)
        source, drain = pins(device)
        box("Metal1", source[0], RING_BOTTOM + TIE - 0.1, source[2], source[3])
        box("Metal1", drain[0], drain[1], drain[0] + 0.5, BIAS_LINE_Y + 0.5)
        via("Metal1", "Metal2", drain[0] + 0.25, BIAS_LINE_Y + 0.3, 1, 1)
        gates.append(gate_contact(drawing, device))
    box("Metal2", PULLDOWNS[1] - 1.0, BIAS_LINE_Y, CB_FEED_X + ROUTE, BIAS_LINE_Y + ROUTE)
    for x, y in gates:
        via("Metal1", "Metal2", x, y, 1, 1)
    box("Metal2", gates[0][0] - 0.145, gates[0][1] - 0.1, gates[1][0] + 0.145, gates[1][1] + 0.1)

    low_gain_ce(drawing)
    low_gain_cb(drawing, risers[CB_DEVICES[-1]], devices[CB_DEVICES[-1]]["x"] + 0.82,
                cb_load + LOAD_PITCH + LOAD_WIDTH)
    shunt(drawing)
    steering(drawing, gates[1])


METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


def stack(drawing, bottom, top, x, y):
    """A single-cut via stack, its inner pads grown to the minimum metal area."""
    drawing.via(bottom, top, x, y, 1, 1)
    for layer in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        drawing.box(layer, x - 0.25, y - 0.2, x + 0.25, y + 0.2)


def layer_box(drawing, number, x1, y1, x2, y2):
    """A box on a layer that draw_core does not name (NWell 31, pSD 14, ThickGateOx 44)."""
    drawing.top.shapes(drawing.layout.layer(number, 0)).insert(pya.DBox(x1, y1, x2, y2))


def unit_row(drawing, names, x, y):
    """Nx=1 units at the pitch of shared ring sides, every side contacted."""
    devices = {}
    sides = []
    for name in names:
        placed = drawing.place("npn13G2", {"Nx": 1}, x, y)
        base, collector = pins(placed)
        devices[name] = {"x": x, "collector": collector, "base": base,
                         "emitter": placed.shapes("Metal2")[0]}
        sides.append(x - SIDE_OFFSET)
        x += 2 * SIDE_OFFSET
    sides.append(x - SIDE_OFFSET)
    for side in sides:
        drawing.ring_contacts(side, y - 2.8, y + 3.2, half_width=0.18)
    return devices, sides


def tie_dummy(drawing, device, side, y):
    """A row-end unit with all its terminals on a contacted ring side."""
    for bar in (device["collector"], device["base"]):
        drawing.box("Metal1", min(side - 0.18, bar[0]), bar[1], max(side + 0.18, bar[2]), bar[3])
    emitter = device["emitter"]
    drawing.box("Metal2", min(side, emitter[0]), emitter[1], max(side, emitter[2]), emitter[3])
    drawing.via("Metal1", "Metal2", side, y, 1, 3)


def emitter_resistor(drawing, device, length, y):
    """A unit's emitter resistor straight under it, joined on Metal2; returns its lower pin."""
    x = device["x"]
    bottom, top = pins(drawing.place("rppd", {"w": "1u", "l": length, "b": 0}, x - 0.5, y))
    drawing.via("Metal1", "Metal2", x, center(top)[1], 1, 1)
    drawing.box("Metal2", x - EMITTER_WIRE / 2, top[1], x + EMITTER_WIRE / 2, device["emitter"][1])
    return bottom


def base_strip(drawing, device, y):
    """A narrow strap from the right end of a unit's base bar down to y."""
    base = device["base"]
    drawing.box("Metal1", base[2] - BASE_STRIP, y, base[2], base[3])
    return base[2] - BASE_STRIP / 2


def replica_base_tap(drawing, device):
    """The replica base taken out beside its emitter wire, up to Metal3; returns the via centre."""
    x = device["x"]
    base = device["base"]
    drawing.box("Metal1", x + 0.4, base[1] - 1.15, x + 1.85, base[3])
    tap = (x + 1.5, base[1] - 0.84)
    drawing.via("Metal1", "Metal3", *tap, 2, 2)
    return tap


def gate_bar(drawing, device):
    """Poly bar under the finger ends with a contact on each finger; returns its height."""
    gates = sorted(device.shapes("GatPoly"))
    y1, y2 = gates[0][1] - 0.52, gates[0][1]
    drawing.box("GatPoly", gates[0][0], y1, gates[-1][2], y2)
    y = (y1 + y2) / 2
    for gate in gates:
        x = (gate[0] + gate[2]) / 2
        drawing.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    first, last = (gates[0][0] + gates[0][2]) / 2, (gates[-1][0] + gates[-1][2]) / 2
    drawing.box("Metal1", first - 0.15, y - 0.15, last + 0.15, y + 0.15)
    return y


def low_gain_ce(drawing):
    box = drawing.box
    via = drawing.via
    devices, _ = unit_row(drawing, CE_LOW_ROW, CE_LOW_X, CE_LOW_Y)
    units = [name for name in CE_LOW_ROW[1:-1] if name != "xqrcel"]
    replica = devices["xqrcel"]
    left_riser, right_riser = CE_LOW_GROUND_RISERS

    # dummies and the gnd risers, which join the main row's emitter ground
    tie_dummy(drawing, devices[CE_LOW_ROW[0]], left_riser, CE_LOW_Y)
    tie_dummy(drawing, devices[CE_LOW_ROW[-1]], right_riser, CE_LOW_Y)
    for x in CE_LOW_GROUND_RISERS:
        via("Metal1", "Metal4", x, CE_LOW_Y, 1, 3)
        via("Metal2", "Metal4", x, sum(CE_LOW_GROUND) / 2, 2, 2)
        via("Metal3", "Metal4", x, 0.0, 2, 3)
        box("Metal4", x - 0.5, CE_LOW_GROUND[0], x + 0.5, 0.55)
    box("Metal2", left_riser - 0.5, CE_LOW_GROUND[0], right_riser + 0.5, CE_LOW_GROUND[1])

    # collectors to out_ce
    for name in units:
        x = devices[name]["x"]
        box("Metal1", x - RISER / 2, devices[name]["collector"][1], x + RISER / 2, CE_LOW_OUTPUT[1])
        via("Metal1", "Metal2", x, sum(CE_LOW_OUTPUT) / 2, 2, 1)
    box("Metal2", devices[units[0]]["x"] - 0.5, CE_LOW_OUTPUT[0], devices[units[-1]]["x"] + 0.5,
        CE_LOW_OUTPUT[1])
    via("Metal2", "Metal4", OUT_CE_RISER, sum(CE_LOW_OUTPUT) / 2, 2, 2)
    via("Metal2", "Metal4", OUT_CE_RISER, sum(OUTPUT_LINE) / 2, 2, 2)
    box("Metal4", OUT_CE_RISER - 0.3, CE_LOW_OUTPUT[0], OUT_CE_RISER + 0.3, OUTPUT_LINE[1])

    # bases up to the bcel bus on Metal5, emitters through their resistors to gnd
    bases = []
    for name in units:
        device = devices[name]
        x = base_strip(drawing, device, BCEL_BUS[0])
        stack(drawing, "Metal1", "Metal5", x, sum(BCEL_BUS) / 2)
        bases.append(x)
        bottom = emitter_resistor(drawing, device, "2.05u", CE_LOW_RESISTOR_Y)
        via("Metal1", "Metal2", device["x"], center(bottom)[1], 2, 1)
    box("Metal5", bases[0] - 0.3, BCEL_BUS[0], CE_LOW_STRAP + 0.5, BCEL_BUS[1])

    # replica collector on cel_feed, base on nrcel, emitter resistor longer than the others'
    x = replica["x"]
    collector = replica["collector"]
    box("Metal1", x - 0.35, collector[1], x + 0.35, CEL_FEED_LINE[1])
    via("Metal1", "Metal3", x, sum(CEL_FEED_LINE) / 2, 2, 2)
    box("Metal3", CEL_FEED_X - 0.2, CEL_FEED_LINE[0], x + 0.35, CEL_FEED_LINE[1])
    tap = replica_base_tap(drawing, replica)
    box("Metal3", NRCEL_X - 0.2, NRCEL_LINE[0], tap[0] + 0.2, NRCEL_LINE[1])
    bottom = emitter_resistor(drawing, replica, "7.59u", CE_LOW_RESISTOR_Y + 2.05 - 7.59)
    via("Metal1", "Metal2", x, center(bottom)[1], 2, 1)
    box("Metal2", x - 0.3, bottom[1] - 0.18, x + 0.3, CE_LOW_GROUND[1])

    # coupling MIM, bcel on the bottom plate and rf_in bridged to the main top plate
    x, y = CE_LOW_COUPLING
    drawing.place("cmim", {"w": "26u", "l": "26u"}, x, y)
    box("Metal5", CE_LOW_STRAP - 0.5, y + 26.0, CE_LOW_STRAP + 0.5, BCEL_BUS[1])
    bridge = y + 13.0
    box("TopMetal1", x + 25.0, bridge - 0.82, COUPLING[0] + 1.0, bridge + 0.82)

    # base feed resistor under the replica's, its upper end on the plate, its lower end
    # straight down to the cel_feed trunk
    bottom, top = pins(drawing.place("rppd", {"w": "1u", "l": "19u", "b": 0}, *CE_LOW_BASE_FEED))
    stack(drawing, "Metal1", "Metal5", *center(top))
    box("Metal5", center(top)[0] - 0.3, top[1] - 0.1, x + 0.5, top[3] + 0.1)
    stack(drawing, "Metal1", "Metal3", *center(bottom))
    box("Metal3", center(bottom)[0] - 0.2, CEL_TRUNK[0], center(bottom)[0] + 0.2, center(bottom)[1])

    # Two 27.5 kohm replica base resistors, drawn straight and stacked above the CE
    # replica resistor, joined at their east ends.
    x, lower_y, upper_y = CE_LOW_CHAIN
    lower = sorted(drawing.place("rppd", {"w": "0.5u", "l": "53.9u", "b": 0}, x, lower_y,
                                 rotation=3).shapes("Metal1", 2))
    upper = sorted(drawing.place("rppd", {"w": "0.5u", "l": "53.9u", "b": 0}, x, upper_y,
                                 rotation=3).shapes("Metal1", 2))
    box("Metal1", lower[1][0], lower[1][1], lower[1][2], upper[1][3])
    stack(drawing, "Metal1", "Metal3", *center(lower[0]))
    box("Metal3", CEL_FEED_X - 0.2, center(lower[0])[1] - 0.1, lower[0][2], center(lower[0])[1] + 0.1)
    stack(drawing, "Metal1", "Metal3", *center(upper[0]))
    box("Metal3", upper[0][0], center(upper[0])[1] - 0.15, NRCEL_X + 0.2, center(upper[0])[1] + 0.15)
    box("Metal3", NRCEL_X - 0.2, center(upper[0])[1] - 0.15, NRCEL_X + 0.2, NRCEL_LINE[1])

    # cel_feed down the west side to its trunk along the bottom
    box("Metal3", CEL_FEED_X - 0.2, CEL_TRUNK[0], CEL_FEED_X + 0.2, CEL_FEED_LINE[1])


def low_gain_cb(drawing, out_cb_end, rf_end, vcc_end):
    box = drawing.box
    via = drawing.via
    devices, sides = unit_row(drawing, CB_LOW_ROW, CB_LOW_X, 0.0)
    units = [name for name in CB_LOW_ROW[1:-1] if name != "xqrcbl"]
    replica = devices["xqrcbl"]
    left, right = sides[0], sides[-1]

    # row-end dummies, the west one on the tie column and the east one on the gnd line
    tie_dummy(drawing, devices[CB_LOW_ROW[0]], left, 0.0)
    box("Metal1", COLUMN_RIGHT, -2.9, left + 0.18, 3.3)
    layer_box(drawing, 14, COLUMN_RIGHT - 0.1, -3.33, left - 0.3, 3.78)
    tie_dummy(drawing, devices[CB_LOW_ROW[-1]], right, 0.0)
    box("Metal1", right - 0.18, 3.0, right + 0.18, GROUND_LINE[1] - 0.5)
    via("Metal1", "Metal4", right, sum(GROUND_LINE) / 2, 1, 3)
    box("Metal4", COLUMN_RIGHT, GROUND_LINE[0], right + 0.5, GROUND_LINE[1])

    # collectors to out_cb, which hops the cb_feed line on Metal3
    for name in units:
        x = devices[name]["x"]
        box("Metal1", x - RISER / 2, devices[name]["collector"][1], x + RISER / 2, OUTPUT_LINE[1])
        via("Metal1", "Metal2", x, sum(OUTPUT_LINE) / 2, 2, 1)
    west, east = OUT_CB_HOP
    box("Metal2", out_cb_end, OUTPUT_LINE[0], west + 0.3, OUTPUT_LINE[1])
    for x in OUT_CB_HOP:
        via("Metal2", "Metal3", x, sum(OUTPUT_LINE) / 2, 1, 2)
    box("Metal3", west - 0.15, OUTPUT_LINE[0], east + 0.15, OUTPUT_LINE[1])
    box("Metal2", east - 0.3, OUTPUT_LINE[0], devices[units[-1]]["x"] + 0.5, OUTPUT_LINE[1])

    # bases on the bcbl bus, emitters through their resistors to the rf_in line, which
    # leaves the CB strap's last stack on Metal5
    for name in units:
        device = devices[name]
        base_strip(drawing, device, CB_LOW_BUS[0])
        bottom = emitter_resistor(drawing, device, "2.65u", CB_LOW_RESISTOR_Y)
        stack(drawing, "Metal1", "Metal5", device["x"], center(bottom)[1])
    box("Metal1", devices[units[0]]["base"][2] - BASE_STRIP, CB_LOW_BUS[0], BCBL_STACK_X + 0.555,
        CB_LOW_BUS[1])
    rf_y = center(bottom)[1]
    rf_x = rf_end - 0.82
    box("Metal5", rf_x - RF_LINE / 2, rf_y - RF_LINE / 2, rf_x + RF_LINE / 2, 0.0)
    box("Metal5", rf_x - RF_LINE / 2, rf_y - RF_LINE / 2, devices[units[-1]]["x"] + 0.3,
        rf_y + RF_LINE / 2)

    # replica collector up to the cbl_feed line, base down to the nrcbl line
    x = replica["x"]
    collector = replica["collector"]
    box("Metal1", collector[0], collector[1], collector[2], REPLICA_STUB)
    via("Metal1", "Metal3", x, REPLICA_STUB - 0.4, 2, 2)
    box("Metal3", x - 0.35, REPLICA_STUB - 0.7, x + 0.35, COLLECTOR_LINE[1])
    box("Metal3", x - 0.35, COLLECTOR_LINE[0], CBL_FEED_X + 0.2, COLLECTOR_LINE[1])
    tap = replica_base_tap(drawing, replica)
    box("Metal3", tap[0] - 0.2, NRCBL_LINE[0], tap[0] + 0.2, tap[1] + 0.1)
    bottom = emitter_resistor(drawing, replica, "2.65u", CB_LOW_RESISTOR_Y)
    via("Metal1", "Metal2", x, center(bottom)[1], 2, 1)
    box("Metal2", x - 0.3, CB_LOW_GROUND[0], x + 0.3, bottom[3])
    box("Metal2", COLUMN_RIGHT - 0.6, CB_LOW_GROUND[0], x + 0.3, CB_LOW_GROUND[1])
    via("Metal1", "Metal2", COLUMN_RIGHT - TIE / 2, sum(CB_LOW_GROUND) / 2, 1, 2)

    # base feed and replica resistors, their lower ends on cbl_feed
    base_feed, replica_feed = CB_LOW_FEEDS
    bottom, top = pins(drawing.place("rppd", {"w": "1u", "l": "1.8u", "b": 0}, base_feed, -6.53))
    box("Metal1", top[0], top[1], top[2], CB_LOW_BUS[0])
    stack(drawing, "Metal1", "Metal3", *center(bottom))
    box("Metal3", center(bottom)[0] - 0.15, bottom[1], CBL_FEED_X + 0.2, bottom[3])
    bottom, top = pins(drawing.place("rppd", {"w": "1u", "l": "9.46u", "b": 0}, replica_feed, -16.99))
    stack(drawing, "Metal1", "Metal3", *center(top))
    box("Metal3", center(top)[0] - 0.35, top[1], center(top)[0] + 0.35, NRCBL_LINE[1])
    box("Metal3", tap[0] - 0.2, NRCBL_LINE[0], center(top)[0] + 0.35, NRCBL_LINE[1])
    stack(drawing, "Metal1", "Metal3", *center(bottom))
    box("Metal3", center(bottom)[0] - 0.15, bottom[1], CBL_FEED_X + 0.2, bottom[3])
    box("Metal3", CBL_FEED_X - 0.2, PULLDOWN_Y + 0.35, CBL_FEED_X + 0.2, COLLECTOR_LINE[1])

    # CB base decoupling MIM, gnd on the bottom plate out to the ring
    x, y = DECOUPLING_LOW
    drawing.place("cmim", {"w": "26u", "l": "26u"}, x, y)
    via("Metal1", "TopMetal1", BCBL_STACK_X, sum(CB_LOW_BUS) / 2, 3, 3)
    box("TopMetal1", BCBL_STACK_X - 1.0, y + 25.5, BCBL_STACK_X + 1.0, sum(CB_LOW_BUS) / 2)
    box("Metal5", x + 25.5, y + 2.0, RING_RIGHT, y + 8.0)
    via("Metal1", "Metal5", RING_RIGHT - TIE / 2, y + 5.0, 1, 3)

    # vcc from the load strip to the switch well
    box("Metal2", vcc_end - 0.5, VCC_LINE[0], VCC_X + 0.2, VCC_LINE[1])
    via("Metal2", "Metal3", VCC_X, sum(VCC_LINE) / 2, 1, 2)
    box("Metal3", VCC_X - 0.2, WELL_TAP[1] - 0.2, VCC_X + 0.2, VCC_LINE[1])


def shunt(drawing):
    box = drawing.box
    via = drawing.via

    # 20 ohm resistor, rf_in on its upper end
    x, y = SHUNT
    bottom, top = pins(drawing.place("rppd", {"w": "10u", "l": "0.5u", "b": 0}, x, y))
    rf_y = CB_LOW_RESISTOR_Y - 0.28
    for tap in SHUNT_TAPS:
        stack(drawing, "Metal1", "Metal5", tap, center(top)[1])
        box("Metal5", tap - 0.3, center(top)[1] - 0.2, tap + 0.3, rf_y)
        via("Metal1", "Metal2", tap, center(bottom)[1], 1, 1)

    # Switch turned so that its fingers run along the resistor. Its outer strips are the
    # sources, on the tie column, and the inner two take nsh up to the resistor on Metal2.
    x, y = SHUNT_SWITCH
    device = drawing.place("nmosHV", {"w": "48u", "l": "0.45u", "ng": 4}, x, y, rotation=1)
    strips = sorted(device.shapes("Metal1"), key=lambda b: b[1])
    box("Metal1", COLUMN_RIGHT, strips[0][1], COLUMN_RIGHT + 0.75, strips[-1][3])
    for strip in strips[0::2]:
        box("Metal1", COLUMN_RIGHT + 0.75, strip[1], strip[0] + 0.1, strip[3])
    for tap in SHUNT_TAPS:
        for strip in strips[1::2]:
            via("Metal1", "Metal2", tap, center(strip)[1], 1, 1)
        box("Metal2", tap - 0.15, center(strips[1])[1] - 0.105, tap + 0.15, center(bottom)[1] + 0.1)
    gates = sorted(device.shapes("GatPoly"), key=lambda b: b[1])
    box("GatPoly", gates[0][2], gates[0][1], gates[0][2] + 0.52, gates[-1][3])
    contact_x = gates[0][2] + 0.26
    for gate in gates:
        y = (gate[1] + gate[3]) / 2
        box("Cont", contact_x - 0.08, y - 0.08, contact_x + 0.08, y + 0.08)
    low = (gates[0][1] + gates[0][3]) / 2 - 0.15
    high = (gates[-1][1] + gates[-1][3]) / 2 + 0.15
    box("Metal1", contact_x - 0.15, low, contact_x + 0.15, high)
    middle = (low + high) / 2
    stack(drawing, "Metal1", "Metal4", contact_x, middle)
    box("Metal4", contact_x - 0.15, middle - 0.3, GL_RISER_X + 0.3, middle + 0.3)
    box("Metal4", GL_RISER_X - 0.3, GATE_LINES["gl"] - 0.2, GL_RISER_X + 0.3, middle + 0.3)


def steering(drawing, sleep_gate):
    box = drawing.box
    via = drawing.via
    spans = {name: [] for name in GATE_LINES}

    # switches, sources and drains on Metal2 straps across their strips
    extent = {}
    for name, fingers, x, gate_net in SWITCHES:
        params = {"w": f"{10 * fingers}u", "l": "0.45u", "ng": fingers}
        device = drawing.place("pmosHV", params, x, SWITCH_Y)
        strips = sorted(device.shapes("Metal1"))
        for index, strip in enumerate(strips):
            y = SOURCE_STRAP if index % 2 == 0 else DRAIN_STRAP
            via("Metal1", "Metal2", center(strip)[0], y, 1, 2)
        right = x + 0.83 * fingers + 0.3
        box("Metal2", x, DRAIN_STRAP - 0.3, right, DRAIN_STRAP + 0.3)
        extent[name] = (x, right)
        y = gate_bar(drawing, device)
        tap = SWITCH_GATE_TAPS[name]
        stack(drawing, "Metal1", "Metal3", tap, y)
        box("Metal3", tap - 0.15, GATE_LINES[gate_net] - 0.1, tap + 0.15, y + 0.1)
        via("Metal3", "Metal4", tap, GATE_LINES[gate_net], 1, 1)
        spans[gate_net].append(tap)
    ib_cb = (extent["xscb"][0], extent["xscbl"][1])
    ib_ce = (extent["xsce"][0], extent["xscel"][1])
    for left, right in (ib_cb, ib_ce):
        box("Metal2", left, SOURCE_STRAP - 0.3, right, SOURCE_STRAP + 0.3)

    # one well with its tie on vcc
    layer_box(drawing, 31, *WELL)
    x1, y1, x2, y2 = WELL_TAP
    box("Activ", x1, y1, x2, y2)
    count = int((x2 - x1 - 0.3) / 0.36) + 1
    start = (x1 + x2) / 2 - 0.18 * (count - 1)
    for index in range(count):
        x = start + 0.36 * index
        box("Cont", x - 0.08, (y1 + y2) / 2 - 0.08, x + 0.08, (y1 + y2) / 2 + 0.08)
    box("Metal1", x1, y1 - 0.1, x2, y2 + 0.1)
    stack(drawing, "Metal1", "Metal4", x2 - 0.7, (y1 + y2) / 2)
    via("Metal3", "Metal4", VCC_X, (y1 + y2) / 2, 1, 1)
    box("Metal4", x2 - 0.9, (y1 + y2) / 2 - 0.2, VCC_X + 0.2, (y1 + y2) / 2 + 0.2)

    # Drains to the feeds. cb_feed goes west on Metal2, cbl_feed east on Metal4, and ce_feed
    # and cel_feed drop on Metal3 to their lines along the bottom, ce_feed from the end of
    # the high-gain part's bias line.
    box("Metal2", CB_FEED_X, DRAIN_STRAP - 0.3, extent["xscb"][0], DRAIN_STRAP + 0.3)
    x = extent["xscbl"][1] - 0.35
    stack(drawing, "Metal2", "Metal4", x, DRAIN_STRAP)
    via("Metal3", "Metal4", CBL_FEED_X, DRAIN_STRAP, 1, 1)
    box("Metal4", x - 0.15, DRAIN_STRAP - 0.3, CBL_FEED_X + 0.2, DRAIN_STRAP + 0.3)
    feeds = {"ce_feed": (extent["xsce"][0] + 2.5, CE_FEED_LINE),
             "cel_feed": (extent["xscel"][0] + 3.0, CEL_TRUNK)}
    for x, line in feeds.values():
        via("Metal2", "Metal3", x, DRAIN_STRAP, 1, 1)
        box("Metal3", x - 0.2, line[0], x + 0.2, DRAIN_STRAP + 0.1)
    x = feeds["ce_feed"][0]
    box("Metal3", PULLDOWNS[0] - 1.4, CE_FEED_LINE[0], x + 0.2, CE_FEED_LINE[1])
    via("Metal2", "Metal3", PULLDOWNS[0] - 1.15, sum(CE_FEED_LINE) / 2, 1, 1)
    x = feeds["cel_feed"][0]
    box("Metal3", CEL_FEED_X - 0.2, CEL_TRUNK[0], x + 0.2, CEL_TRUNK[1])

    # Thick oxide is joined over pull-downs closer than TGO.e allows.
    for (_, width, x, *_), (_, next_width, next_x, *_) in zip(FEED_PULLDOWNS, FEED_PULLDOWNS[1:]):
        if (next_x - 0.27) - (x + 1.4) < 0.86:
            layer_box(drawing, 44, x - 0.27, PULLDOWN_Y - 0.52, next_x + 1.4,
                      PULLDOWN_Y + max(width, next_width) + 0.52)

    # pull-downs, sources on the ring and gates up to their lines on Metal3
    for name, width, x, gate_net, feed in FEED_PULLDOWNS:
        device = drawing.place("nmosHV", {"w": f"{width}u", "l": "0.45u", "ng": 1}, x, PULLDOWN_Y)
        source, drain = sorted(device.shapes("Metal1"))
        box("Metal1", source[0], RING_BOTTOM + TIE - 0.1, source[2], source[1])
        drain_x = center(drain)[0]
        if feed == "cb_feed":
            via("Metal1", "Metal2", drain_x, PULLDOWN_Y + 1.0, 1, 1)
            box("Metal2", CB_FEED_X, PULLDOWN_Y + 0.85, drain_x + 0.15, PULLDOWN_Y + 1.15)
        elif feed == "ce_feed":
            box("Metal1", drain[0], CE_FEED_LINE[0], drain[2], drain[1])
            stack(drawing, "Metal1", "Metal3", drain_x, sum(CE_FEED_LINE) / 2)
        elif feed == "cel_feed":
            box("Metal1", drain[0], CEL_TRUNK[0], drain[2], drain[1])
            stack(drawing, "Metal1", "Metal3", drain_x, sum(CEL_TRUNK) / 2)
        else:
            stack(drawing, "Metal1", "Metal3", drain_x, PULLDOWN_Y + 0.5)
            box("Metal3", drain_x - 0.15, PULLDOWN_Y + 0.35, CBL_FEED_X + 0.2, PULLDOWN_Y + 0.65)
        gate = device.shapes("GatPoly")[0]
        box("GatPoly", gate[0], gate[3], gate[2], gate[3] + 0.5)
        x, y = (gate[0] + gate[2]) / 2, gate[3] + 0.26
        box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        stack(drawing, "Metal1", "Metal3", x, y)
        box("Metal3", x - 0.15, y - 0.1, x + 0.15, GATE_LINES[gate_net] + 0.1)
        via("Metal3", "Metal4", x, GATE_LINES[gate_net], 1, 1)
        spans[gate_net].append(x)

    # the sleep pull-downs of cb_feed and ce_feed join en_b here
    x = sleep_gate[0] - 0.1
    stack(drawing, "Metal2", "Metal4", x, sleep_gate[1])
    box("Metal4", x - 0.15, sleep_gate[1] - 0.1, x + 0.15, GATE_LINES["en_b"])
    spans["en_b"].append(x)
    spans["gl"].append(GL_RISER_X)

    # gate lines and the south ports
    for net, y in GATE_LINES.items():
        xs = spans[net] + [PORTS[net]]
        box("Metal4", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
        stack(drawing, "Metal2", "Metal4", PORTS[net], y)
        box("Metal2", PORTS[net] - 0.3, RING_BOTTOM, PORTS[net] + 0.3, y + 0.1)
    for net in ("ib_cb", "ib_ce"):
        box("Metal2", PORTS[net] - 0.3, RING_BOTTOM, PORTS[net] + 0.3, SOURCE_STRAP + 0.3)
    for net, x in PORTS.items():
        drawing.label("Metal2", net, x, PORT_LABEL_Y)
