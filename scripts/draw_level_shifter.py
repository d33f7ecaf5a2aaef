"""Ophmix level shifter layout: latch and output stages mirrored about x = 0, vdd side on the left."""

import pya

# NMOS tops and PMOS bottoms face the channel, where Metal1 drops meet Metal2 tracks.
# Nets that share a track height never overlap in x.
N_TOP = 7.3
P_BOTTOM = 11.6
TRACKS = {
    "in_b_latch": 8.3,
    "in": 8.8,
    "in_b_drive": 9.3,
    "asleep": 9.8,
    "out_b_pre": 9.8,
    "q": 10.3,
    "vdd": 10.3,
    "q_b": 10.8,
    "out_pre": 10.8,
}

# out and out_b drops meet here with no track
MEET = 9.55
TRACK_WIDTH = 0.24

# supply rails, and wells 2 um apart against the 1.8 um of NW.b1
RAIL = (19.2, 20.0)
VCC_WELL = (-17.92, 12.44)
VDD_WELL = (-25.05, -19.92)
WELL_BOTTOM = 10.9
WELL_TOP = 20.62
RING_LEFT, RING_RIGHT, RING_BOTTOM, RING_TOP = -26.5, 13.9, 0.0, 22.1
TIE = 0.8

# Positions count outward from the axis: even ones are diffusion columns, odd ones gates.
# name, model, total width, fingers, origin, mirrored, columns on the rail, drops into the channel
DEVICES = [
    # latch
    ("xnq", "nmosHV", 5, 1, -0.6, True, [0], {1: "in_b_latch", 2: "q"}),
    ("xnq_b", "nmosHV", 4, 1, 0.6, False, [0], {1: "in", 2: "q_b"}),
    ("xpq", "pmosHV", 0.5, 1, -0.6, True, [0], {1: "q_b", 2: "q"}),
    ("xpq_b", "pmosHV", 0.5, 1, 0.6, False, [0], {1: "q", 2: "q_b"}),

    # out stages
    ("xnhold", "nmosHV", 1, 1, -2.6, True, [0], {1: "asleep", 2: "q"}),
    ("xnout_in", "nmosHV", 5, 1, -5.4, True, [0], {1: "in", 2: "out_pre"}),
    ("xnout", "nmosHV", 10, 2, -8.2, True, [0, 4], {1: "out_pre", 2: "out"}),
    ("xpout_in", "pmosHV", 14, 2, -2.6, True, [0, 4], {3: "in"}),
    ("xpout_q", "pmosHV", 14, 2, -5.4, True, [], {2: "out_pre", 3: "q"}),
    ("xpout", "pmosHV", 20, 4, -8.2, True, [0, 4, 8], {1: "out_pre", 2: "out"}),

    # out_b stages
    ("xnout_b_q", "nmosHV", 1, 1, 2.6, False, [0], {1: "q_b", 2: "out_b_pre"}),
    ("xnout_b_in", "nmosHV", 6, 1, 5.4, False, [0], {1: "in_b_drive", 2: "out_b_pre"}),
    ("xnout_b", "nmosHV", 10, 2, 8.2, False, [0, 4], {1: "out_b_pre", 2: "out_b"}),
    ("xpout_b_in", "pmosHV", 14, 2, 2.6, False, [0, 4], {3: "in_b_drive"}),
    ("xpout_b_q", "pmosHV", 14, 2, 5.4, False, [], {2: "out_b_pre", 3: "q_b"}),
    ("xpout_b", "pmosHV", 20, 4, 8.2, False, [0, 4, 8], {1: "out_b_pre", 2: "out_b"}),

    # supply detector, xndet under the middle of the long xpdet gate
    ("xndet", "nmosHV", 0.3, 1, -15.525, False, [0], {1: "vdd", 2: "asleep"}),
    ("xpdet", "pmosHV", 0.3, 1, -17.3, False, [0], {1: "vdd", 2: "asleep"}),

    # vdd inverters
    ("xnin_b", "nmosHV", 1, 1, -24.43, False, [0], {1: "in", 2: "in_b_latch"}),
    ("xnin_d", "nmosHV", 5, 1, -22.5, False, [0], {1: "in", 2: "in_b_drive"}),
    ("xpin_b", "pmosHV", 4, 1, -24.43, False, [0], {1: "in", 2: "in_b_latch"}),
    ("xpin_d", "pmosHV", 10, 2, -22.5, False, [0, 4], {1: "in", 2: "in_b_drive", 4: "vdd"}),
]
LENGTHS = {"xpdet": 4}

# PMOS columns joined on Metal2 inside the row: net, height, device positions
ROW_JOINS = [
    ("out_pre_mid", 15.0, [("xpout_in", [2]), ("xpout_q", [0, 4])]),
    ("out_b_pre_mid", 15.0, [("xpout_b_in", [2]), ("xpout_b_q", [0, 4])]),
    ("out", 14.0, [("xpout", [2, 6])]),
    ("out_b", 14.0, [("xpout_b", [2, 6])]),
]


def well(drawing, x1, x2):
    """NWell is not among the core's layers, so it goes in by number."""
    layer = drawing.layout.layer(31, 0)
    drawing.top.shapes(layer).insert(pya.DBox(x1, WELL_BOTTOM, x2, WELL_TOP))


def tie(drawing, x1, y1, x2, y2):
    drawing.place("ptap1", {"w": f"{x2 - x1:.2f}u", "l": f"{y2 - y1:.2f}u"}, x1, y1)
    drawing.box("Metal1", x1, y1, x2, y2)


def well_tap(drawing, x1, x2):
    """N+ strip with one row of contacts, drawn by hand because the ntap1 PCell adds nBuLay."""
    bottom, top = RAIL
    drawing.box("Activ", x1, bottom, x2, top)
    middle = (bottom + top) / 2
    count = int((x2 - x1 - 0.3) / 0.36) + 1
    start = round((x1 + x2) / 2 - 0.18 * (count - 1), 3)
    for index in range(count):
        x = start + 0.36 * index
        drawing.box("Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    drawing.box("Metal1", x1, bottom - 0.1, x2, top + 0.1)


def positions(device, mirrored):
    """Diffusion column and gate centres, nearest the axis first."""
    columns = sorted(round((b[0] + b[2]) / 2, 3) for b in device.shapes("Metal1"))
    gates = sorted(round((b[0] + b[2]) / 2, 3) for b in device.shapes("GatPoly"))
    if mirrored:
        columns.reverse()
        gates.reverse()
    merged = []
    for index, column in enumerate(columns):
        merged.append(column)
        if index < len(gates):
            merged.append(gates[index])
    return merged


def draw(drawing):
    box = drawing.box
    via = drawing.via

    # substrate ring
    tie(drawing, RING_LEFT, RING_BOTTOM, RING_RIGHT, RING_BOTTOM + TIE)
    tie(drawing, RING_LEFT, RING_TOP - TIE, RING_RIGHT, RING_TOP)
    tie(drawing, RING_LEFT, RING_BOTTOM + TIE, RING_LEFT + TIE, RING_TOP - TIE)
    tie(drawing, RING_RIGHT - TIE, RING_BOTTOM + TIE, RING_RIGHT, RING_TOP - TIE)
    drawing.label("Metal1", "gnd", 0.0, RING_BOTTOM + TIE / 2)

    # wells, their ties and one thick-oxide box over the whole cell
    for left, right in (VCC_WELL, VDD_WELL):
        well(drawing, left, right)
        well_tap(drawing, left + 0.62, right - 0.62)
    drawing.label("Metal1", "vcc", 0.0, sum(RAIL) / 2)
    drawing.label("Metal1", "vdd", -22.5, sum(RAIL) / 2)
    box("ThickGateOx", RING_LEFT - 0.27, RING_BOTTOM - 0.27, RING_RIGHT + 0.27, RING_TOP + 0.27)

    # devices, gate straps and drops
    lines = {}
    placed = {}
    for name, model, width, fingers, x, mirrored, rail, drops in DEVICES:
        finger = width / fingers
        length = LENGTHS.get(name, 0.45)
        nmos = model == "nmosHV"
        y = N_TOP - finger if nmos else P_BOTTOM
        params = {"w": f"{width}u", "l": f"{length}u", "ng": fingers}
        device = drawing.place(model, params, x, y, rotation=2 if mirrored else 0, mirror=mirrored)
        spots = positions(device, mirrored)
        placed[name] = spots

        gates = device.shapes("GatPoly")
        left = min(g[0] for g in gates)
        right = max(g[2] for g in gates)
        if nmos:
            strap = (N_TOP + 0.18, N_TOP + 0.52)
        else:
            strap = (P_BOTTOM - 0.52, P_BOTTOM - 0.18)
        box("GatPoly", left, strap[0], right, strap[1])
        contact = sum(strap) / 2

        for index in rail:
            column = spots[index]
            if nmos:
                box("Metal1", column - 0.08, RING_BOTTOM + TIE / 2, column + 0.08, y)
            else:
                box("Metal1", column - 0.08, y + finger, column + 0.08, RAIL[0])

        for index, net in drops.items():
            column = spots[index]
            if index % 2:
                box("Cont", column - 0.08, contact - 0.08, column + 0.08, contact + 0.08)
                start = contact - 0.13 if nmos else contact + 0.13
            else:
                start = N_TOP if nmos else P_BOTTOM
            end = TRACKS.get(net, MEET)
            box("Metal1", column - 0.08, min(start, end), column + 0.08, max(start, end))
            lines.setdefault(net, set()).add(column)

    # channel tracks
    for net, xs in lines.items():
        if net not in TRACKS:
            continue
        y = TRACKS[net]
        for x in sorted(xs):
            via("Metal1", "Metal2", x, y, 1, 1)
        half = TRACK_WIDTH / 2
        box("Metal2", min(xs) - 0.2, y - half, max(xs) + 0.2, y + half)
    drawing.label("Metal2", "in", -16.0, TRACKS["in"])

    # in-row joins, the outputs labelled there
    for net, y, members in ROW_JOINS:
        xs = [placed[name][index] for name, indices in members for index in indices]
        for x in xs:
            via("Metal1", "Metal2", x, y, 1, 1)
        box("Metal2", min(xs) - 0.2, y - TRACK_WIDTH / 2, max(xs) + 0.2, y + TRACK_WIDTH / 2)
        if net in ("out", "out_b"):
            drawing.label("Metal2", net, xs[0], y)
