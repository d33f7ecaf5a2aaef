"""Ophmix IF load layout: loads and clamp on the IF axis, filter MIMs either side."""

import pya

# The IF axis is x = 0, with if_p on the left and if_n on the right.

# clamp halves, fingers along x, upper above the axis row and lower below
CLAMP_HALF = 5.0
UPPER_Y = 0.3
LOWER_Y = -5.58
SPINE = (5.8, 6.3)
GATE_BAR = (6.5, 7.0)
GATE_METAL = (6.6, 6.9)
CLAMP_OFF_LINE = (-6.4, -6.1)
WELL = (-7.5, -6.2, 7.5, 7.84)
THICK_OXIDE = (-7.5, -6.2, 7.5, 6.2)
WELL_TIE_Y = 6.6

# loads and their dummies, one orientation, vcc at the top
LOAD_Y = 9.2
LOAD_PITCH = 3.0
IF_LINE = LOAD_Y - 0.28
VCC_RAIL = (LOAD_Y + 4.53, LOAD_Y + 5.45)
VCC_TAP_Y = 14.3

# MIMs, inner edges on the axis's either side
MIM_X = 9.0
MIM_Y = -10.0
MIM_SIZE = 32.0
IF_TAP_X = 7.9

# substrate tie ring
RING_LEFT, RING_RIGHT, RING_BOTTOM, RING_TOP = -42.8, 42.8, -11.8, 23.8
TIE = 0.8


def tie(drawing, x1, y1, x2, y2):
    drawing.place("ptap1", {"w": f"{x2 - x1:.2f}u", "l": f"{y2 - y1:.2f}u"}, x1, y1)
    drawing.box("Metal1", x1, y1, x2, y2)


def implant(drawing, number, x1, y1, x2, y2):
    """A box on a layer that draw_core does not name (NWell 31, pSD 14)."""
    drawing.top.shapes(drawing.layout.layer(number, 0)).insert(
        pya.Box(*(round(value * 1000) for value in (x1, y1, x2, y2))))


def centre(box):
    return round((box[0] + box[2]) / 2, 3), round((box[1] + box[3]) / 2, 3)


def draw(drawing):
    box = drawing.box
    via = drawing.via
    label = drawing.label

    # substrate ring
    tie(drawing, RING_LEFT, RING_BOTTOM, RING_RIGHT, RING_BOTTOM + TIE)
    tie(drawing, RING_LEFT, RING_TOP - TIE, RING_RIGHT, RING_TOP)
    tie(drawing, RING_LEFT, RING_BOTTOM + TIE, RING_LEFT + TIE, RING_TOP - TIE)
    tie(drawing, RING_RIGHT - TIE, RING_BOTTOM + TIE, RING_RIGHT, RING_TOP - TIE)
    label("Metal1", "gnd", 0.0, RING_BOTTOM + TIE / 2)

    # Clamp, split into two six-finger halves stacked across the axis row. The upper
    # half has if_p on its outer strips and the lower half if_n, so each net gets seven
    # strips, if_p tapped on the left and if_n on the right.
    strips = {-1: [], 1: []}
    gates = []
    for y, outer in ((UPPER_Y, -1), (LOWER_Y, 1)):
        half = drawing.place("pmosHV", {"w": "60u", "l": "0.45u", "ng": 6}, CLAMP_HALF, y, rotation=1)
        for index, strip in enumerate(sorted(half.shapes("Metal1"), key=lambda b: b[1])):
            strips[outer if index % 2 == 0 else -outer].append(strip)
        gates += half.shapes("GatPoly")
    implant(drawing, 31, *WELL)
    # The halves' own pSD boxes leave a 0.24 um notch on the axis row, so fill it.
    implant(drawing, 14, -CLAMP_HALF - 0.4, -UPPER_Y, CLAMP_HALF + 0.4, UPPER_Y)
    box("ThickGateOx", *THICK_OXIDE)

    # strips to the spines
    for side in (-1, 1):
        inner, outer = side * SPINE[0], side * SPINE[1]
        for strip in strips[side]:
            box("Metal1", side * CLAMP_HALF, strip[1], inner, strip[3])
        bottom = min(strip[1] for strip in strips[-1] + strips[1])
        box("Metal1", inner, bottom, outer, IF_LINE + 0.2)

    # gate bars either side, joined below on clamp_off
    bottom = min(gate[1] for gate in gates)
    top = max(gate[3] for gate in gates)
    for side in (-1, 1):
        bar = side * GATE_BAR[0], side * GATE_BAR[1]
        box("GatPoly", bar[0], bottom, bar[1], top)
        x = side * sum(GATE_BAR) / 2
        for gate in gates:
            box("GatPoly", side * (CLAMP_HALF + 0.18), gate[1], bar[0], gate[3])
            y = round((gate[1] + gate[3]) / 2, 3)
            box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        contact_top = max(round((gate[1] + gate[3]) / 2, 3) for gate in gates) + 0.15
        box("Metal1", side * GATE_METAL[0], CLAMP_OFF_LINE[0], side * GATE_METAL[1], contact_top)
    box("Metal1", -GATE_METAL[1], CLAMP_OFF_LINE[0], GATE_METAL[1], CLAMP_OFF_LINE[1])
    label("Metal1", "clamp_off", 0.0, sum(CLAMP_OFF_LINE) / 2)

    # n-well tie on vcc
    well_tie = drawing.place("ntap1", {"w": f"{2 * CLAMP_HALF:.2f}u", "l": "1u"}, -CLAMP_HALF, WELL_TIE_Y)
    tie_metal = well_tie.shapes("Metal1")[0]
    box("Metal1", -0.2, tie_metal[1], 0.2, VCC_RAIL[0])

    # loads between dummies, the dummies shorted on vcc
    for index, name in enumerate(("dummy_left", "xrp", "xrn", "dummy_right")):
        x = (index - 2) * LOAD_PITCH + 0.5
        bottom_pin, top_pin = sorted(
            drawing.place("rppd", {"w": "2u", "l": "4.4u", "b": 0}, x, LOAD_Y).shapes("Metal1"),
            key=lambda b: b[1])
        if name.startswith("dummy"):
            box("Metal1", bottom_pin[0], bottom_pin[1], bottom_pin[2], VCC_RAIL[1])
        else:
            via("Metal1", "Metal2", centre(bottom_pin)[0], IF_LINE, 2, 1)
    box("Metal1", -2 * LOAD_PITCH + 0.52, VCC_RAIL[0], 2 * LOAD_PITCH - 0.52, VCC_RAIL[1])

    # IF lines to the MIM bottom plates
    for side, net in ((-1, "if_p"), (1, "if_n")):
        via("Metal1", "Metal2", side * sum(SPINE) / 2, IF_LINE, 1, 1)
        box("Metal2", side * (LOAD_PITCH / 2 - 0.35), IF_LINE - 0.3, side * (IF_TAP_X + 0.35), IF_LINE + 0.3)
        via("Metal2", "Metal5", side * IF_TAP_X, IF_LINE, 2, 2)
        box("Metal5", side * (IF_TAP_X - 0.35), IF_LINE - 0.5, side * (MIM_X - 0.4), IF_LINE + 0.5)
        label("Metal2", net, side * 3.0, IF_LINE)

    # filter MIMs, mirrored about the axis, top plates on vcc
    for side in (-1, 1):
        drawing.place("cmim", {"w": f"{MIM_SIZE}u", "l": f"{MIM_SIZE}u"}, side * MIM_X, MIM_Y,
                      rotation=2 if side < 0 else 0, mirror=side < 0)
    via("Metal1", "TopMetal1", 0.0, VCC_TAP_Y, 2, 2)
    box("TopMetal1", -(MIM_X + 1.0), VCC_TAP_Y - 0.82, MIM_X + 1.0, VCC_TAP_Y + 0.82)
    label("TopMetal1", "vcc", 0.0, VCC_TAP_Y)
