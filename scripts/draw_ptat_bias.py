"""Ophmix PTAT bias cell layout from the kit's PCells."""

import pya

# PMOS mirror rows of single 8 um fingers, one letter a finger:
# d xpd, l xpl, b xpcb, e xpce, o xplo, t xptail, x dummy.
# The diode and loop fingers alternate about the common centre and swap phase
# between the rows. The outputs sit either side, split as evenly as their counts allow.
ROWS = [
    (0.0, 0.0, "x" + "t" * 2 + "o" * 3 + "e" * 4 + "b" * 10 + "dl" * 5
     + "b" * 10 + "e" * 5 + "o" * 2 + "t" * 2 + "x"),
    (2.1, 17.0, "x" + "t" * 2 + "o" * 2 + "e" * 4 + "b" * 10 + "ld" * 5
     + "b" * 9 + "e" * 4 + "o" * 3 + "t" * 2 + "x"),
]
FINGERS = {
    "d": ("pgate", "pgate"),
    "l": ("pgate_loop", "base"),
    "b": ("pgate_loop", "ib_cb"),
    "e": ("pgate_loop", "ib_ce"),
    "o": ("pgate_loop", "ib_lo"),
    "t": ("pgate_loop", "ib_tail"),
}
PITCH = 2.1
FINGER_W = 8.0
TRACKS = ["pgate_loop", "pgate", "base", "ib_cb", "ib_ce", "ib_lo", "ib_tail"]
TRACK_LOW = 9.6
TRACK_PITCH = 0.8
JOIN_X = 105.8
TAP_LEFT = -1.9
PORT_X = 103.0

# npn13G2 row of unit devices, neighbours sharing ring sides as in the LNA:
# 1 xq1a or xq1b, 8 one of xq8a to xq8p, x dummy.
# The row is symmetric about its centre, so the xq1 and xq8 units share one centroid.
NPN_ROW = "x" + "8" * 4 + "1" + "8" * 8 + "1" + "8" * 4 + "x"
NPN_Y = -8.5
NPN_X = 2.0
SIDE_OFFSET = 2.9
STRAP = 0.4
PGATE_BUS = (-4.9, -4.3)
EMIT_BUS = (-11.4, -10.6)
BASE_BUS = (-13.3, -12.5)
BASE_DROP = 3.5

# substrate tie ring around the bipolars and the start-up devices
RING_LEFT, RING_RIGHT, RING_BOTTOM, RING_TOP = -3.0, 117.2, -32.2, -3.0
TIE = 0.8

# start-up and power-down devices under the bipolars, PMOS hung from their own n-well tie,
# NMOS on the bottom rail
PMOS_TOP = -16.3
ISLAND_TAP = (5.4, -15.3)
NMOS_BOTTOM = -30.0
BASE_LINE = -30.6
BAND = {"vcc": -21.8, "pgate_loop": -22.6, "en": -23.4, "sense": -24.2,
        "kick": -25.0, "en_b": -25.8, "pgate": -26.6}

# name, x, w, l, left strip, gate, right strip
# xpsense is drawn as four 4 um fingers, which LVS merges into the schematic's one.
LOGIC_PMOS = [
    ("xpoffd", 6.0, "1u", "0.45u", "vcc", "en", "pgate"),
    ("xpoffl", 8.0, "1u", "0.45u", "vcc", "en", "pgate_loop"),
    ("xpnor1", 10.0, "0.6u", "0.45u", "vcc", "en_b", "norint"),
    ("xpnor2", 12.0, "0.6u", "0.45u", "norint", "sense", "kick"),
    ("xpsense", 14.0, "4u", "0.45u", "vcc", "pgate_loop", "sense"),
    ("xpsense", 16.0, "4u", "0.45u", "vcc", "pgate_loop", "sense"),
    ("xpsense", 18.0, "4u", "0.45u", "vcc", "pgate_loop", "sense"),
    ("xpsense", 20.0, "4u", "0.45u", "vcc", "pgate_loop", "sense"),
]
# xnkick comes last, so that its channel length grows into the empty right half of the ring
LOGIC_NMOS = [
    ("xnoffb", 24.0, "1u", "0.45u", "gnd", "en_b", "base"),
    ("xnoffs", 26.0, "0.6u", "0.45u", "gnd", "en_b", "sense"),
    ("xnnor2", 28.0, "2u", "0.45u", "gnd", "en_b", "kick"),
    ("xnnor1", 30.0, "2u", "0.45u", "gnd", "sense", "kick"),
    ("xnkickb", 32.0, "1u", "0.45u", "base", "kick", "vcc"),
    ("xnhold", 34.0, "0.3u", "8u", "gnd", "pgate", "sense"),
    ("xnkick", 44.5, "2u", "0.45u", "pgate", "kick", "gnd"),
]

# sense capacitor, by the lower left corner of the MIM layer
SENSE_CAP = (50.0, -17.6)

# xr1 upright in the right end of the ring, emit at its top
RESISTOR = (108.0, -30.2)

# Metal3 drops from the first row's tracks
DROPS = {"base": 31.0, "pgate": 20.0, "pgate_band": 23.0, "pgate_loop_band": 23.8, "vcc": 5.8}


def snap(value):
    return round(value * 200) / 200


def center(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def raw_box(drawing, layer, datatype, x1, y1, x2, y2):
    """A box on a layer that the core's table lacks (NWell, pSD)."""
    drawing.top.shapes(drawing.layout.layer(layer, datatype)).insert(
        pya.Box(*(int(round(v * 1000)) for v in (x1, y1, x2, y2)))
    )


def stack(drawing, bottom, top, x, y):
    """A one-cut via stack, its middle metals widened past the 0.144 um2 minimum area."""
    drawing.via(bottom, top, x, y, 1, 1)
    names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    for layer in names[names.index(bottom) + 1:min(names.index(top), 4)]:
        drawing.box(layer, x - 0.4, y - 0.1, x + 0.4, y + 0.1)


def tie(drawing, x1, y1, x2, y2):
    drawing.place("ptap1", {"w": f"{x2 - x1:.2f}u", "l": f"{y2 - y1:.2f}u"}, x1, y1)
    drawing.box("Metal1", x1, y1, x2, y2)


def track_y(row_y, net):
    return snap(row_y + TRACK_LOW + TRACK_PITCH * TRACKS.index(net))


def mirror_row(drawing, x0, y0, pattern, drops):
    box = drawing.box
    track_x = {net: [drops[net]] if net in drops else [] for net in TRACKS}
    last = x0 + PITCH * (len(pattern) - 1)
    for index, letter in enumerate(pattern):
        x = snap(x0 + PITCH * index)
        device = drawing.place("pmosHV", {"w": "8u", "l": "1u", "ng": 1}, x, y0)
        source, drain = sorted(device.shapes("Metal1", 2))
        gate = device.shapes("GatPoly")[0]
        gate_x = center(gate)[0]
        drain_x = snap(drain[0] - 0.07 + 0.15)

        box("Metal1", source[0], y0 - 1.5, source[2], y0)
        box("GatPoly", gate[0], y0 + FINGER_W, gate[2], y0 + FINGER_W + 0.75)
        box("Cont", gate_x - 0.08, y0 + 8.42, gate_x + 0.08, y0 + 8.58)
        if letter == "x":
            box("Metal1", drain[0], y0 - 1.5, drain[2], y0)
            box("Metal1", gate_x - 0.15, y0 + 8.35, drain_x + 0.15, y0 + 8.65)
            box("Metal1", drain_x - 0.15, y0 + 7.8, drain_x + 0.15, y0 + 8.65)
            continue
        gate_net, drain_net = FINGERS[letter]
        for net, x_via, bottom in ((gate_net, gate_x, y0 + 8.35), (drain_net, drain_x, y0 + 7.8)):
            y = track_y(y0, net)
            box("Metal1", x_via - 0.15, bottom, x_via + 0.15, y + 0.105)
            drawing.via("Metal1", "Metal2", x_via, y, 1, 1)
            track_x[net].append(x_via)

    # tracks, out to their Metal3 joins
    for k, net in enumerate(TRACKS):
        y = track_y(y0, net)
        box("Metal2", min(track_x[net]) - 0.3, y - 0.2, JOIN_X + TRACK_PITCH * k + 0.2, y + 0.2)
        drawing.via("Metal2", "Metal3", JOIN_X + TRACK_PITCH * k, y, 1, 1)

    # n-well tie under the row, one implant and oxide box over it
    drawing.place("ntap1", {"w": f"{last + 2.6 - TAP_LEFT:.2f}u", "l": "1u"}, TAP_LEFT, y0 - 2.0)
    raw_box(drawing, 14, 0, x0 - 0.18, y0 - 0.4, last + 1.86, y0 + 8.4)
    box("ThickGateOx", x0 - 0.62, y0 - 0.62, last + 2.3, y0 + 8.9)
    return last + 2.6


def logic_device(drawing, kind, x, w, l, left, gate_net, right, vias):
    """One finger, NMOS standing on the bottom rail and PMOS hanging from their tie,
    with gate and signal strips reaching into the band between them."""
    box = drawing.box
    if kind == "nmosHV":
        placed = drawing.place(kind, {"w": w, "l": l, "ng": 1}, x, NMOS_BOTTOM)
        toward = 1
    else:
        placed = drawing.place(kind, {"w": w, "l": l, "ng": 1}, x, PMOS_TOP, mirror=True)
        toward = -1
    strips = sorted(placed.shapes("Metal1", 2))
    gate = placed.shapes("GatPoly")[0]
    active = sorted(placed.shapes("Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))[-1]
    near = active[3] if toward > 0 else active[1]

    # gate head at the fixed end of the gate
    head_x = snap(gate[0] + 0.225)
    box("GatPoly", gate[0], near, gate[0] + 0.45, near + toward * 0.65)
    contact_y = snap(near + toward * 0.45)
    box("Cont", head_x - 0.08, contact_y - 0.08, head_x + 0.08, contact_y + 0.08)
    y = BAND[gate_net]
    box("Metal1", head_x - 0.15, contact_y - toward * 0.15, head_x + 0.15, y + toward * 0.105)
    drawing.via("Metal1", "Metal2", head_x, y, 1, 1)
    vias.setdefault(gate_net, []).append(head_x)

    # Vias on the strips sit 65 nm outward, clear of the gate stub.
    for strip, net, outward in ((strips[0], left, -1), (strips[1], right, 1)):
        middle = (strip[1] + strip[3]) / 2
        if net == "gnd":
            box("Metal1", strip[0], RING_BOTTOM + TIE, strip[2], middle)
        elif net == "vcc" and kind == "pmosHV":
            box("Metal1", strip[0], ISLAND_TAP[1] + 0.1, strip[2], middle)
        elif net == "base":
            box("Metal1", strip[0], BASE_LINE - 0.105, strip[2], middle)
            drawing.via("Metal1", "Metal2", center(strip)[0], BASE_LINE, 1, 1)
        elif net == "norint":
            continue
        else:
            y = BAND[net]
            box("Metal1", strip[0], middle, strip[2], y + toward * 0.105)
            x_via = snap(center(strip)[0] + outward * 0.065)
            drawing.via("Metal1", "Metal2", x_via, y, 1, 1)
            vias.setdefault(net, []).append(x_via)
    return strips


def npn_row(drawing):
    box = drawing.box
    via = drawing.via
    devices = []
    for index, letter in enumerate(NPN_ROW):
        x = snap(NPN_X + 2 * SIDE_OFFSET * index)
        placed = drawing.place("npn13G2", {"Nx": 1}, x, NPN_Y)
        base, collector = sorted(placed.shapes("Metal1", 2), key=lambda b: (b[1], b[0]))
        devices.append({"letter": letter, "x": x, "base": base, "collector": collector})
    sides = [snap(NPN_X + SIDE_OFFSET * (2 * index - 1)) for index in range(len(NPN_ROW) + 1)]

    # ring sides
    for side in sides:
        drawing.ring_contacts(side, NPN_Y - 2.8, NPN_Y + 3.2, half_width=0.18)
    for side in (sides[0], sides[-1]):
        box("Metal1", side - 0.18, NPN_Y + 3.3, side + 0.18, RING_TOP)

    # grounded emitters on Metal2 to the ring sides either side
    low, high = NPN_Y - 0.785, NPN_Y + 0.77
    grounded = set()
    for index, device in enumerate(devices):
        if device["letter"] != "8":
            box("Metal2", sides[index] - 0.3, low, sides[index + 1] + 0.3, high)
            grounded.update((sides[index], sides[index + 1]))
    for side in sorted(grounded):
        via("Metal1", "Metal2", side, NPN_Y, 1, 3)

    # row dummies tied to their outer ring sides
    for device, side in ((devices[0], sides[0]), (devices[-1], sides[-1])):
        for bar in (device["collector"], device["base"]):
            box("Metal1", min(side - 0.18, bar[0]), bar[1], max(side + 0.18, bar[2]), bar[3])

    # straps to the pgate bus above, the emit bus and the base bus below
    units = [device for device in devices if device["letter"] != "x"]
    for device in units:
        x = device["x"]
        box("Metal1", x - STRAP, BASE_BUS[0], x + STRAP, device["base"][3])
        if device["letter"] == "1":
            # diode strap, 0.25 um clear of the 0.7 um wide emitter metal over their 1.5 um
            # run, where M1.e asks 0.22 um
            box("Metal1", x + 0.6, device["base"][1], x + 0.925, device["collector"][3])
            continue
        box("Metal1", x - STRAP, device["collector"][1], x + STRAP, PGATE_BUS[1])
        box("Metal2", x - 0.3, EMIT_BUS[0], x + 0.3, low)
    cores = [device["x"] for device in units if device["letter"] == "8"]
    box("Metal1", min(cores) - STRAP, PGATE_BUS[0], max(cores) + STRAP, PGATE_BUS[1])
    box("Metal2", min(cores) - 0.3, EMIT_BUS[0], RESISTOR[0] + 1.0, EMIT_BUS[1])
    box("Metal1", BASE_DROP - 0.4, BASE_BUS[0], units[-1]["x"] + STRAP, BASE_BUS[1])

    # The start-up bench probes base, so it is labelled although no port.
    drawing.label("Metal1", "base", 30.0, sum(BASE_BUS) / 2)
    return units


def draw(drawing):
    box = drawing.box
    via = drawing.via
    label = drawing.label

    # PMOS mirror rows and their track joins
    first_row_drops = {"base": DROPS["base"], "pgate": DROPS["pgate"]}
    ends = [mirror_row(drawing, x0, y0, pattern, first_row_drops if y0 == ROWS[0][1] else {})
            for x0, y0, pattern in ROWS]
    low_row, high_row = ROWS[0][1], ROWS[1][1]
    for k, net in enumerate(TRACKS):
        x = JOIN_X + TRACK_PITCH * k
        box("Metal3", x - 0.2, track_y(low_row, net), x + 0.2, track_y(high_row, net))
        if net != "base":
            label("Metal2", net, PORT_X, track_y(high_row, net))
    raw_box(drawing, 31, 0, TAP_LEFT - 0.3, low_row - 2.3, max(ends) + 0.3, high_row + FINGER_W + 0.62)

    # vcc rails joined at the left end
    for y in (low_row - 1.5, high_row - 1.5):
        stack(drawing, "Metal1", "Metal3", TAP_LEFT + 0.5, y)
    box("Metal3", TAP_LEFT + 0.3, low_row - 1.5, TAP_LEFT + 0.7, high_row - 1.5)
    label("Metal1", "vcc", 20.0, low_row - 1.5)

    # substrate tie ring
    tie(drawing, RING_LEFT, RING_BOTTOM, RING_RIGHT, RING_BOTTOM + TIE)
    tie(drawing, RING_LEFT, RING_TOP - TIE, RING_RIGHT, RING_TOP)
    tie(drawing, RING_LEFT, RING_BOTTOM + TIE, RING_LEFT + TIE, RING_TOP - TIE)
    tie(drawing, RING_RIGHT - TIE, RING_BOTTOM + TIE, RING_RIGHT, RING_TOP - TIE)
    label("Metal1", "gnd", RING_LEFT + TIE / 2, -12.0)

    # dVbe core
    units = npn_row(drawing)

    # base and pgate down from the first row
    first_diode = next(device for device in units if device["letter"] == "1")
    x = DROPS["base"]
    y = center(first_diode["collector"])[1]
    stack(drawing, "Metal1", "Metal3", x, y)
    box("Metal3", x - 0.2, y, x + 0.2, track_y(low_row, "base"))
    via("Metal2", "Metal3", x, track_y(low_row, "base"), 1, 1)
    x = DROPS["pgate"]
    y = sum(PGATE_BUS) / 2
    stack(drawing, "Metal1", "Metal3", x, y)
    box("Metal3", x - 0.2, y, x + 0.2, track_y(low_row, "pgate"))
    via("Metal2", "Metal3", x, track_y(low_row, "pgate"), 1, 1)

    # xr1, emit at the top on Metal2
    x, y = RESISTOR
    placed = drawing.place("rppd", {"w": "2u", "l": "10.55u", "b": 0}, x, y)
    gnd_end, emit_end = sorted(placed.shapes("Metal1", 2), key=lambda b: b[1])
    x, y = center(emit_end)
    via("Metal1", "Metal2", x, y, 3, 1)
    box("Metal2", x - 0.3, y - 0.2, x + 0.3, EMIT_BUS[1])
    box("Metal1", gnd_end[0], RING_BOTTOM + TIE, gnd_end[2], gnd_end[3])

    # base to the start-up devices on Metal2
    via("Metal1", "Metal2", BASE_DROP, sum(BASE_BUS) / 2, 2, 1)
    box("Metal2", BASE_DROP - 0.4, BASE_LINE - 0.2, BASE_DROP + 0.4, BASE_BUS[1])
    base_right = max(x for name, x, *rest in LOGIC_NMOS if "base" in rest) + 1.4
    box("Metal2", BASE_DROP - 0.4, BASE_LINE - 0.2, base_right, BASE_LINE + 0.2)

    # start-up and power-down devices
    vias = {}
    pmos = {}
    for name, x, w, l, left, gate, right in LOGIC_PMOS:
        pmos[name] = logic_device(drawing, "pmosHV", x, w, l, left, gate, right, vias)
    for name, x, w, l, left, gate, right in LOGIC_NMOS:
        logic_device(drawing, "nmosHV", x, w, l, left, gate, right, vias)

    # norint between the NOR's PMOS pair
    first, second = pmos["xpnor1"][1], pmos["xpnor2"][0]
    box("Metal1", first[0], PMOS_TOP, second[2], PMOS_TOP + 0.3)

    # PMOS well, tie and oxide, NMOS oxide
    pmos_left = LOGIC_PMOS[0][1]
    pmos_right = LOGIC_PMOS[-1][1] + 1.13
    deepest = PMOS_TOP - max(float(w[:-1]) for name, x, w, *rest in LOGIC_PMOS)
    x, y = ISLAND_TAP
    drawing.place("ntap1", {"w": f"{pmos_right + 0.5 - x:.2f}u", "l": "1u"}, x, y)
    raw_box(drawing, 31, 0, pmos_left - 0.62, deepest - 0.62, pmos_right + 0.62, y + 1.24)
    box("ThickGateOx", pmos_left - 0.62, deepest - 0.62, pmos_right + 0.62, PMOS_TOP + 0.62)
    nmos_left = LOGIC_NMOS[0][1]
    nmos_right = LOGIC_NMOS[-1][1] + 1.13
    tallest = NMOS_BOTTOM + max(float(w[:-1]) for name, x, w, *rest in LOGIC_NMOS)
    box("ThickGateOx", nmos_left - 0.27, NMOS_BOTTOM - 0.52, nmos_right + 0.27, tallest + 0.52)

    # vcc down to the PMOS tie and the band
    x = DROPS["vcc"]
    stack(drawing, "Metal1", "Metal3", x, low_row - 1.5)
    stack(drawing, "Metal1", "Metal3", x, y + 0.5)
    via("Metal2", "Metal3", x, BAND["vcc"], 1, 1)
    box("Metal3", x - 0.2, BAND["vcc"], x + 0.2, low_row - 1.5)
    vias["vcc"].append(x)

    # pgate and pgate_loop down to the band
    for net, x in (("pgate", DROPS["pgate_band"]), ("pgate_loop", DROPS["pgate_loop_band"])):
        via("Metal2", "Metal3", x, BAND[net], 1, 1)
        via("Metal2", "Metal3", x, track_y(low_row, net), 1, 1)
        box("Metal3", x - 0.2, BAND[net], x + 0.2, track_y(low_row, net))
        vias[net].append(x)

    # sense capacitor, gnd on the bottom plate
    x, y = SENSE_CAP
    drawing.place("cmim", {"w": "3u", "l": "3u"}, x, y)
    box("Metal5", x + 1.0, y + 3.6, x + 2.0, RING_TOP - 0.4)
    via("Metal1", "Metal5", x + 1.5, RING_TOP - 0.4, 2, 2)
    stack(drawing, "Metal2", "TopMetal1", x + 1.5, BAND["sense"])
    box("TopMetal1", x + 0.68, BAND["sense"], x + 2.32, y + 2.5)
    vias["sense"].append(x + 1.5)

    # band tracks
    for net, xs in vias.items():
        y = BAND[net]
        box("Metal2", min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)
    label("Metal2", "en", vias["en"][0], BAND["en"])
    label("Metal2", "en_b", vias["en_b"][0], BAND["en_b"])
