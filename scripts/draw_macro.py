"""Ophmix hard macro ophmix_core: the drawn cells and the routed sequencer, wired and pinned."""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw_core import LAYERS, Drawing, nm  # noqa: E402

# The macro's outline. RF and LO enter on the south edge, the IF leaves on the north edge
# and the logic pins are on the east edge beside the sequencer.
WIDTH, HEIGHT = 396.0, 244.0

SEQUENCER_GDS = "build/flow/results/ihp-sg13g2/wake_sequencer/base/6_final.gds"

# Cell origins in the macro and their orientation: rotation in quarter turns, then a
# mirror about the cell's y axis.
PLACEMENT = {
    "lna": (18.65, 76.5, 0, False),
    "quad": (120.0, 120.03, 0, False),
    "if_load": (120.0, 203.83, 0, False),
    "ptat_bias": (372.83, 130.4, 2, False),
    "lsclamp": (264.0, 171.0, 0, False),
    "lsbias": (296.0, 171.0, 0, True),
    "lsgain": (280.0, 224.0, 2, False),
    "wake_sequencer": (385.895, 236.895, 2, False),
}

# the LNA's ring's right edge, in its own coordinates
LNA_RIGHT_LIMIT = 267.0

# LNA ports that the macro's wires end on, in the LNA's own coordinates: Metal2 stubs up
# from its south edge
LNA_PORTS = {
    "gl": (197.0, -61.0),
    "ib_cb": (201.4, -61.0),
    "en_b": (212.0, -61.0),
    "gl_b": (214.5, -61.0),
    "ib_ce": (223.4, -61.0),
}

# Pin layer and pin datatype
PIN_LAYER = "TopMetal1"
PIN_DATATYPE = 2

# Kit sheet resistance at the high corner (ohm/sq) and resistance per cut (ohm), for the
# supply drop table
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103,
         "TopMetal1": 0.021}
CUT = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}
ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4", "TopMetal1": "TopVia1"}


def local_to_macro(name, x, y):
    """A point of a placed cell in macro coordinates."""
    ox, oy, rotation, mirror = PLACEMENT[name]
    if mirror:
        x = -x
    for _turn in range(rotation % 4):
        x, y = -y, x
    return round(ox + x, 3), round(oy + y, 3)


class Macro(Drawing):
    def __init__(self):
        super().__init__("ophmix_core")
        self.pins = []
        self.drops = {}
        self.lengths = {}

    def add_cell(self, name, path):
        source = pya.Layout()
        source.read(path)
        tops = source.top_cells()
        if len(tops) != 1:
            raise RuntimeError(f"{path} has {len(tops)} top cells")
        cell = self.layout.create_cell(name)
        cell.copy_tree(tops[0])
        return cell

    def place_cell(self, instance, cell):
        ox, oy, rotation, mirror = PLACEMENT[instance]
        if mirror:
            transform = pya.Trans((rotation + 2) % 4, True, nm(ox), nm(oy))
        else:
            transform = pya.Trans(rotation % 4, False, nm(ox), nm(oy))
        self.top.insert(pya.CellInstArray(cell.cell_index(), transform))

    def wire(self, layer, points, width):
        """A Manhattan path through the points, each segment a box of the given width."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{layer} segment {points} is not Manhattan")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def stack(self, bottom, top, x, y, columns=1, rows=1, top_columns=None, top_rows=None):
        """A via stack; TopVia1 takes half the cuts a side unless told."""
        if bottom == top:
            return None
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        if top == "TopMetal1":
            params["vt1_columns"] = top_columns or max(1, columns // 2)
            params["vt1_rows"] = top_rows or max(1, rows // 2)

        # the stack's own landing pads between its ends are under the metals' least area
        for layer in ORDER[ORDER.index(bottom) + 1:ORDER.index(top)]:
            if layer != "Metal5" or top != "TopMetal1":
                self.box(layer, x - 0.24, y - 0.24, x + 0.24, y + 0.24)
        return self.place("via_stack", params, x, y)

    def pin(self, name, x1, y1, x2, y2):
        """A pin on the macro's edge: metal, pin shape and label on the pin layer."""
        self.box(PIN_LAYER, x1, y1, x2, y2)
        number = LAYERS[PIN_LAYER][0]
        self.top.shapes(self.layout.layer(number, PIN_DATATYPE)).insert(
            pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))
        self.top.shapes(self.layout.layer(number, PIN_DATATYPE)).insert(
            pya.Text(name, nm((x1 + x2) / 2), nm((y1 + y2) / 2)))
        self.label(PIN_LAYER, name, (x1 + x2) / 2, (y1 + y2) / 2)
        self.pins.append((name, x1, y1, x2, y2))


def strip_labels(layout, names):
    """Drop the port labels of the placed blocks and standard cells, so that only the macro's
    pins name nets. The kit's device cells keep theirs, because DRC finds an npn13G2 by its
    text."""
    for cell in layout.each_cell():
        if cell.name in names or cell.name.startswith("sg13g2_"):
            for index in layout.layer_indexes():
                cell.shapes(index).clear(pya.Shapes.STexts)


def farm(macro, bottom, top, x1, y1, x2, y2, pitch=4.0, columns=6, rows=6, top_columns=None, top_rows=None):
    """Via stacks tiled over a box, for supply connections; returns the number of stacks."""
    count = 0
    x = x1 + pitch / 2
    while x + pitch / 2 <= x2 + 1e-6:
        y = y1 + pitch / 2
        while y + pitch / 2 <= y2 + 1e-6:
            macro.stack(bottom, top, x, y, columns, rows, top_columns, top_rows)
            count += 1
            y += pitch
        x += pitch
    return count


def draw(macro):
    box = macro.box
    wire = macro.wire
    stack = macro.stack
    at = local_to_macro

    # cells
    for name in ("lna", "quad", "if_load", "ptat_bias"):
        macro.place_cell(name, macro.add_cell(name, f"build/gds/{name}.gds"))
    shifter = macro.add_cell("level_shifter", "build/gds/level_shifter.gds")
    for name in ("lsclamp", "lsbias", "lsgain"):
        macro.place_cell(name, shifter)
    macro.place_cell("wake_sequencer", macro.add_cell("wake_sequencer", SEQUENCER_GDS))
    strip_labels(macro.layout, ("lna", "quad", "if_load", "ptat_bias", "level_shifter", "wake_sequencer"))

    # The blocks are flattened one level into the top cell, so that the kit's device cells
    # sit directly under it as they do in each block's own layout.
    macro.top.flatten(1, True)

    # RF input, on the coupling plate's south side below the LNA's own rf_in strap
    rf_x = at("lna", 107.15, 0)[0]
    box("TopMetal1", rf_x - 3.0, 0.0, rf_x + 3.0, 25.0)
    macro.pin("rf_in", rf_x - 3.0, 0.0, rf_x + 3.0, 3.0)

    # LNA outputs to the quad's coupling plates, mirror images about the quad's axis
    axis = PLACEMENT["quad"][0]
    rf_y = 108.5
    for name, local_x, plate_x in (("out_ce", 98.6, -68.5), ("out_cb", 104.1, 68.5)):
        x, y = at("lna", local_x, 6.72)
        stack("Metal1", "TopMetal1", x, y, 1, 1)
        plate = axis + plate_x
        wire("TopMetal1", [(x, y), (x, rf_y), (plate, rf_y), (plate, 120.55)], 2.0)

    # LO pins, each pair member around its own side of the quad. The returns run 114 um
    # out from the axis, so that lo_p clears the LNA's west ring. lo_n passes between the
    # LNA and the bias cell and comes down just east of the LNA's ring.
    lo_y = 185.0
    lo_n_y = 96.65
    lo_n_x = at("lna", LNA_RIGHT_LIMIT, 0)[0] + 5.0

    # lo_p takes a hairpin up the free corner west of the IF load, as long as lo_n's run
    # east of the quad's mirror image, so that the pair stays equal in length
    hairpin_x = 12.0
    hairpin_y = lo_y + (lo_n_x - axis - 114.0) / 2
    for name, local_x, edge_x in (("lo_p", -28.5, axis - 114.0), ("lo_n", 28.5, axis + 114.0)):
        x, y = at("quad", local_x, 57.0)
        if name == "lo_p":
            points = [(x, y), (x, lo_y), (hairpin_x, lo_y), (hairpin_x, hairpin_y), (edge_x, hairpin_y)]
        else:
            points = [(x, y), (x, lo_y), (edge_x, lo_y), (edge_x, lo_n_y), (lo_n_x, lo_n_y)]
            edge_x = lo_n_x
        points.append((edge_x, 1.0))
        wire("TopMetal1", points, 2.0)
        macro.pin(name, edge_x - 1.0, 0.0, edge_x + 1.0, 3.0)
        macro.lengths[name] = sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))

    # IF, quad collectors to the load and on to the north edge as a pair. The emitter
    # cross-overs fill Metal3 and Metal4 under the if_n bus, so if_n climbs to Metal5.
    for name, local_y, side, layer, jog_y in (("if_p", 57.4, -3.0, "Metal3", None),
                                             ("if_n", 42.6, 3.0, "Metal5", 183.0)):
        x, y = at("quad", 0.0, local_y)
        stack("Metal1", layer, x, y, 1, 1)
        load_x, load_y = at("if_load", side, 8.92)
        points = [(x, y), (load_x, y)] if jog_y is None else [(x, y), (x, jog_y), (load_x, jog_y)]
        wire(layer, points + [(load_x, load_y)], 0.4)
        stack("Metal2", layer, load_x, load_y, 1, 1)
        wire("Metal2", [(load_x, load_y), (load_x, HEIGHT - 3.0)], 1.0)
        stack("Metal2", "TopMetal1", load_x, HEIGHT - 3.0, 1, 1)
        box("TopMetal1", load_x - 0.82, HEIGHT - 3.0, load_x + 0.82, HEIGHT)
        macro.pin(name, load_x - 0.82, HEIGHT - 2.0, load_x + 0.82, HEIGHT)

    # Bias currents, each on its own Metal4 row along the bias cell's output tracks, where it
    # drops on Metal3 at its own x. The quad's rows come along the LNA-to-quad channel.
    row = {"ib_ce": 101.5, "ib_tail": 102.5, "en_b": 103.5, "ib_lo": 104.5, "ib_cb": 105.5}
    drop = {"ib_ce": 276.0, "ib_tail": 280.0, "ib_lo": 284.0, "ib_cb": 288.0}
    line = {"ib_tail": 31.4, "ib_lo": 30.6, "ib_ce": 29.8, "ib_cb": 29.0}
    spine = axis + 119.0

    # quad bias feeds and its sleep pull-down, straight down out of its centre column
    for name, local_x, local_y, layer in (("ib_tail", 0.49, 26.5, "Metal1"), ("en_b", 4.0, 19.35, "Metal2"),
                                          ("ib_lo", 18.5, 22.5, "Metal2")):
        x, y = at("quad", local_x, local_y)
        stack(layer, "Metal4", x, y, 1, 1)
        end = spine if name == "en_b" else drop[name]
        wire("Metal4", [(x, y), (x, row[name]), (end, row[name])], 0.4)

    for name, x in drop.items():
        stack("Metal3", "Metal4", x, row[name], 1, 1)
        line_y = at("ptat_bias", 0.0, line[name])[1]
        wire("Metal3", [(x, row[name]), (x, line_y)], 0.4)
        stack("Metal2", "Metal3", x, line_y, 1, 1)

    # the bias loop closes at the mirror gate
    gate_x = 292.0
    gate_y = at("ptat_bias", 0.0, 27.4)[1]
    loop_y = at("ptat_bias", 0.0, 26.6)[1]
    stack("Metal2", "Metal3", gate_x, gate_y, 1, 1)
    stack("Metal2", "Metal3", gate_x, loop_y, 1, 1)
    wire("Metal3", [(gate_x, gate_y), (gate_x, loop_y)], 0.4)

    # en_b: a Metal3 spine east of the LO return, with the quad's and the shifter's branches
    wire("Metal3", [(spine, row["en_b"]), (spine, 166.0)], 0.4)
    stack("Metal3", "Metal4", spine, row["en_b"], 1, 1)
    stack("Metal3", "Metal4", spine, 166.0, 1, 1)

    # bias enable from its shifter, over the bias cell's edge and straight down onto its
    # switch gates, clear of the cell's own Metal3
    en_x, en_y = at("lsbias", -9.18, 14.0)
    en_b_x, en_b_y = at("lsbias", 9.18, 14.0)
    bias_en = at("ptat_bias", 6.565, -23.4)
    bias_en_b = at("ptat_bias", 10.565, -25.8)
    for start, target, lane in (((en_x, en_y), bias_en, 166.5), ((en_b_x, en_b_y), bias_en_b, 163.5)):
        stack("Metal2", "Metal4", *start, 1, 1)
        wire("Metal4", [start, (start[0], lane), (target[0], lane), target], 0.4)
        stack("Metal2", "Metal4", *target, 1, 1)
    wire("Metal4", [(en_b_x, 166.0), (spine, 166.0)], 0.4)

    # The LNA's feeds from the east. Each runs on its own Metal4 row over the bias cell,
    # down its own Metal5 column past the cell's east side, and back west on a Metal3 row
    # under the LNA's south edge to a Metal2 riser onto its port.
    feeds = {"ib_cb": (row["ib_cb"], 378.0, 12.5), "gl_b": (145.0, 379.5, 11.5), "gl": (147.0, 381.0, 10.5),
             "en_b": (149.0, 382.5, 9.5)}
    starts = {"ib_cb": (drop["ib_cb"], row["ib_cb"]), "en_b": bias_en_b}

    # gl and gl_b from the gain shifter, down between the other two on Metal5
    gap = {"gl": 281.5, "gl_b": 276.5}
    for name, local_x in (("gl", -9.18), ("gl_b", 9.18)):
        x, y = at("lsgain", local_x, 14.0)
        stack("Metal2", "Metal5", x, y, 1, 1)
        starts[name] = (gap[name], feeds[name][0])
        wire("Metal5", [(x, y), (gap[name], y), starts[name]], 0.4)
        stack("Metal4", "Metal5", *starts[name], 1, 1)

    for name, (row_y, column_x, south_y) in feeds.items():
        start = starts[name]
        wire("Metal4", [start, (start[0], row_y), (column_x, row_y)], 0.4)
        stack("Metal4", "Metal5", column_x, row_y, 1, 1)
        wire("Metal5", [(column_x, row_y), (column_x, south_y)], 0.4)
        stack("Metal3", "Metal5", column_x, south_y, 1, 1)
        port_x, port_y = at("lna", *LNA_PORTS[name])
        wire("Metal3", [(column_x, south_y), (port_x, south_y)], 0.4)
        stack("Metal2", "Metal3", port_x, south_y, 1, 1)
        wire("Metal2", [(port_x, south_y), (port_x, port_y)], 0.4)

    # ib_ce comes straight down the LNA's east side on Metal4, between its ring and the
    # lo_n return, and along the top of the other feeds' rows to its port
    ce_x = at("lna", LNA_RIGHT_LIMIT, 0)[0] + 1.35
    ce_y = 13.5
    port_x, port_y = at("lna", *LNA_PORTS["ib_ce"])
    wire("Metal4", [(drop["ib_ce"], row["ib_ce"]), (ce_x, row["ib_ce"]), (ce_x, ce_y)], 0.4)
    stack("Metal3", "Metal4", ce_x, ce_y, 1, 1)
    wire("Metal3", [(ce_x, ce_y), (port_x, ce_y)], 0.4)
    stack("Metal2", "Metal3", port_x, ce_y, 1, 1)
    wire("Metal2", [(port_x, ce_y), (port_x, port_y)], 0.4)

    # clamp_off from its shifter to the IF load
    clamp_x, clamp_y = at("lsclamp", -9.18, 14.0)
    load_clamp = at("if_load", 0.0, -6.25)
    stack("Metal2", "Metal3", clamp_x, clamp_y, 1, 1)
    wire("Metal3", [(clamp_x, clamp_y), (clamp_x, load_clamp[1])], 0.4)
    stack("Metal3", "Metal4", clamp_x, load_clamp[1], 1, 1)
    wire("Metal4", [(clamp_x, load_clamp[1]), load_clamp], 0.4)
    stack("Metal1", "Metal4", *load_clamp, 1, 1)

    # Logic. The sequencer is turned half a turn, so that enable, rst_n, ref_clk and
    # bias_en face the east edge and ready and the count face the shifters.
    def sequencer_pin(local_x, local_y):
        return at("wake_sequencer", local_x, local_y)

    east_x = sequencer_pin(0.0, 0.0)[0]
    west_x = sequencer_pin(58.895, 0.0)[0]
    edge_pad = WIDTH - 1.8

    # inputs straight to the edge, enable lifted clear of rst_n
    for name, local_y, pin_y in (("ref_clk", 34.86, None), ("rst_n", 30.66, None), ("enable", 28.98, 211.0)):
        x, y = sequencer_pin(0.36, local_y)
        points = [(east_x, y)]
        if pin_y is not None:
            points += [(387.0, y), (387.0, pin_y)]
            y = pin_y
        points.append((edge_pad, y))
        wire("Metal3", points, 0.2)
        stack("Metal3", "TopMetal1", edge_pad, y, 1, 1)
        box("TopMetal1", edge_pad - 0.82, y - 0.82, WIDTH, y + 0.82)
        macro.pin(name, WIDTH - 1.64, y - 0.82, WIDTH, y + 0.82)

    # gain_low under ref_clk, on Metal5 under the sequencer's TopMetal1 to its shifter
    gain_y = 198.2
    gain_in = at("lsgain", -16.0, 8.8)
    stack("Metal5", "TopMetal1", edge_pad, gain_y, 1, 1)
    box("TopMetal1", edge_pad - 0.82, gain_y - 0.82, WIDTH, gain_y + 0.82)
    macro.pin("gain_low", WIDTH - 1.64, gain_y - 0.82, WIDTH, gain_y + 0.82)
    wire("Metal5", [(edge_pad, gain_y), (gain_in[0], gain_y), gain_in], 0.4)
    stack("Metal2", "Metal5", *gain_in, 1, 1)

    # bias_en back over the sequencer on TopMetal1 to its shifter
    x, y = sequencer_pin(0.36, 38.22)
    lane = 196.0
    wire("Metal3", [(east_x, y), (389.0, y), (389.0, lane)], 0.2)
    stack("Metal3", "TopMetal1", 389.0, lane, 1, 1)
    shifter_in = at("lsbias", -16.0, 8.8)
    wire("TopMetal1", [(389.0, lane), (shifter_in[0], lane)], 1.64)
    stack("Metal3", "TopMetal1", shifter_in[0], lane, 1, 1)
    wire("Metal3", [(shifter_in[0], lane), shifter_in], 0.2)
    stack("Metal2", "Metal3", *shifter_in, 1, 1)

    # ready to the clamp shifter, and with the count over the sequencer to the edge
    clamp_in = at("lsclamp", -16.0, 8.8)
    x, ready_y = sequencer_pin(58.535, 36.54)
    wire("Metal3", [(west_x, ready_y), (clamp_in[0], ready_y), clamp_in], 0.2)
    stack("Metal2", "Metal3", *clamp_in, 1, 1)
    outputs = (("ready", 36.54, 324.0, 214.5), ("count0", 31.5, 320.5, 218.0), ("count1", 26.46, 317.0, 221.5),
               ("count3", 25.62, 313.5, 225.0), ("count2", 24.78, 310.0, 228.5))
    for name, local_y, turn_x, lane in outputs:
        x, y = sequencer_pin(58.535, local_y)
        wire("Metal3", [(west_x, y), (turn_x, y)], 0.2)
        stack("Metal3", "TopMetal1", turn_x, y, 1, 1)
        wire("TopMetal1", [(turn_x, y), (turn_x, lane), (WIDTH - 0.82, lane)], 1.64)
        macro.pin(name, WIDTH - 1.64, lane - 0.82, WIDTH, lane + 0.82)

    # names of the inner nets that benches probe
    label = macro.label
    for name, local_x in (("out_ce", 98.6), ("out_cb", 104.1)):
        label("TopMetal1", name, at("lna", local_x, 0)[0], rf_y)
    label("Metal3", "en_b", spine, 130.0)
    label("Metal4", "en", 310.0, 166.5)
    label("Metal3", "bias_en", shifter_in[0], 188.0)
    label("Metal4", "clamp_off", 200.0, load_clamp[1])
    label("Metal3", "pgate", gate_x, (gate_y + loop_y) / 2)
    for name in ("ib_tail", "ib_lo"):
        label("Metal4", name, 212.0, row[name])
    label("Metal4", "ib_ce", ce_x, 50.0)
    for name in ("ib_cb", "gl", "gl_b"):
        label("Metal4", name, 330.0, feeds[name][0])

    supplies(macro)
    return macro


def stacked(count, bottom, cuts, top_cuts, top="TopMetal1"):
    """The via levels of count stacks in parallel from bottom up to top, for the drop table."""
    levels = [VIA_BELOW[layer] for layer in ORDER[ORDER.index(bottom) + 1:ORDER.index(top) + 1]]
    return [(via, count * (top_cuts if via == "TopVia1" else cuts)) for via in levels]


def resistance(elements):
    """Ohms of a path: (layer, length, width) runs of metal and (via, cuts) levels."""
    total = 0.0
    for element in elements:
        if len(element) == 3:
            layer, length, width = element
            total += SHEET[layer] * length / width
        else:
            via, cuts = element
            total += CUT[via] / cuts
    return total


def supplies(macro):
    """vcc and gnd pins beside the cells that draw their current, joined inside on wide metal.
    Each cell's path from its nearest pin of the net is kept for the drop table."""
    drops = macro.drops
    box = macro.box
    stack = macro.stack
    at = local_to_macro

    # gnd south, either side of rf_in: a Metal1 plate on the LNA's ring under two pins
    box("Metal1", 9.0, 1.0, 230.0, 15.0)
    south = 0
    for x1, x2 in ((9.0, 121.0), (131.0, 231.0)):
        south += farm(macro, "Metal1", "TopMetal1", x1, 1.0, x2, 9.0)
        box("TopMetal1", x1, 0.0, x2, 9.0)
        macro.pin("gnd", x1, 0.0, x2, 3.0)
    drops[("lna", "gnd")] = [*stacked(south, "Metal1", 36, 9), ("Metal1", 5.5, 221.0)]

    # gnd west, for the quad: a Metal1 plate on its ring, Metal5 under the lo_p return
    box("Metal1", 9.0, 111.0, 68.0, 118.4)
    west = farm(macro, "Metal1", "Metal5", 13.0, 111.0, 49.0, 118.0, pitch=3.5, columns=5, rows=5)
    box("Metal5", 0.0, 111.0, 49.0, 118.0)
    macro.stack("Metal5", "TopMetal1", 1.68, 114.5, 1, 1, 3, 7)
    drops[("quad", "gnd")] = [("TopVia1", 21), ("Metal5", 11.3, 7.0), *stacked(west, "Metal1", 25, 0, "Metal5")]
    box("TopMetal1", 0.0, 111.0, 3.36, 118.0)
    macro.pin("gnd", 0.0, 111.0, 3.36, 118.0)

    # gnd north, for the IF load, beside the IF pins
    box("Metal1", 77.17, 227.0, 162.83, 236.5)
    north = farm(macro, "Metal1", "TopMetal1", 129.0, 228.0, 161.0, 236.0)
    box("TopMetal1", 129.0, 228.0, 161.0, HEIGHT)
    drops[("if_load", "gnd")] = [("TopMetal1", 5.0, 32.0), *stacked(north, "Metal1", 36, 9)]
    macro.pin("gnd", 129.0, HEIGHT - 3.0, 161.0, HEIGHT)

    # gnd east, for the bias cell, the shifters and the sequencer
    box("Metal1", 219.0, 162.3, WIDTH, 171.3)
    box("Metal1", 375.5, 145.0, WIDTH, 171.3)
    east = farm(macro, "Metal1", "TopMetal1", 386.0, 145.0, WIDTH, 169.0)
    box("TopMetal1", 385.0, 145.0, WIDTH, 169.0)
    drops[("ptat_bias", "gnd")] = [*stacked(east, "Metal1", 36, 9), ("Metal1", 10.5, 26.3)]
    macro.pin("gnd", WIDTH - 3.0, 145.0, WIDTH, 169.0)
    # The sequencer's ground ring is reached on Metal3 under its vdd ring, and a TopMetal1
    # strap over the plate carries the shifters' and the sequencer's ground to the pin.
    box("Metal3", 322.0, 164.0, 326.5, 193.0)
    box("Metal3", 322.0, 185.0, 332.0, 193.0)
    for y in (186.5, 189.0, 191.5):
        stack("Metal3", "Metal4", 331.0, y, 3, 4)
    column = farm(macro, "Metal1", "Metal3", 322.0, 163.0, 326.5, 171.0, pitch=4.0, columns=6, rows=6)
    # The strap's stacks keep to one row along its north side, so that the bias enables
    # pass under it on Metal4.
    box("TopMetal1", 322.7, 163.0, 386.0, 171.0)
    strap = farm(macro, "Metal1", "TopMetal1", 334.0, 167.0, 384.0, 171.0)
    shared = [("TopMetal1", 51.0, 8.0), *stacked(strap, "Metal1", 36, 9)]
    drops[("lsbias", "gnd")] = shared + [("Metal1", 336.0 - at("lsbias", -26.77, 0)[0], 9.0)]
    drops[("lsclamp", "gnd")] = shared + [("Metal1", 336.0 - at("lsclamp", 14.17, 0)[0], 9.0)]
    # The gain shifter's ring is reached on a Metal1 strip between the other two, over
    # their facing ring sides.
    strip_left, strip_right = at("lsclamp", 13.1, 0)[0], at("lsbias", 13.1, 0)[0]
    gain_ring = at("lsgain", 0.0, 21.7)[1]
    box("Metal1", strip_left, 170.0, strip_right, gain_ring)
    drops[("lsgain", "gnd")] = shared + [("Metal1", 336.0 - strip_right, 9.0),
                                         ("Metal1", gain_ring - 171.3, strip_right - strip_left)]
    drops[("wake_sequencer", "gnd")] = shared + [
        ("Metal1", 9.5, 9.0), *stacked(column, "Metal1", 36, 0, "Metal3"), ("Metal3", 22.0, 4.5),
        ("Metal3", 5.0, 8.0), ("Via3", 36)]

    # gnd joined around the west side on the LNA's ring, and to the east plate through the
    # quad's ring. Nothing joins them east of the LNA, where ib_ce and lo_n come down.
    box("Metal1", 9.0, 1.0, 10.43, 236.5)
    box("Metal1", 9.0, 231.0, 77.5, 236.5)

    # vcc west, for the LNA: the west end of its Metal2 strip, beside out_ce, lifted to
    # TopMetal1 and out under lo_p
    lna_vcc_left, lna_vcc_right = at("lna", 92.1, 14.0)[0], at("lna", 95.9, 14.0)[0]
    lna_vcc_x = (lna_vcc_left + lna_vcc_right) / 2
    box("Metal2", lna_vcc_left, 92.0, lna_vcc_right, 100.2)
    for y in (95.0, 98.6):
        stack("Metal2", "TopMetal1", lna_vcc_x, y, 7, 6, 3, 3)
    box("TopMetal1", 8.64, 94.8, lna_vcc_right, 100.0)
    box("Metal5", 0.0, 94.8, 12.0, 100.0)
    stack("Metal5", "TopMetal1", 1.68, 97.4, 1, 1, 3, 5)
    stack("Metal5", "TopMetal1", 10.35, 97.4, 1, 1, 3, 5)
    drops[("lna", "vcc")] = [("TopVia1", 15), ("Metal5", 8.7, 5.2), ("TopVia1", 15),
                             ("TopMetal1", lna_vcc_x - 10.35, 5.2), *stacked(2, "Metal2", 42, 9)]
    box("TopMetal1", 0.0, 94.8, 3.36, 100.0)
    macro.pin("vcc", 0.0, 94.8, 3.36, 100.0)

    # vcc north: the IF load's top plate out to the edge
    box("TopMetal1", 83.0, 224.0, 108.0, HEIGHT)
    drops[("if_load", "vcc")] = [("TopMetal1", HEIGHT - 225.58, 25.0)]
    macro.pin("vcc", 83.0, HEIGHT - 3.0, 108.0, HEIGHT)

    # vcc east, for the bias cell, from the end of its mirror's source rail
    box("Metal1", 374.3, 122.9, WIDTH, 132.37)
    bias_vcc = farm(macro, "Metal1", "TopMetal1", 386.0, 122.4, WIDTH, 130.4)
    box("TopMetal1", 310.0, 122.4, WIDTH, 131.4)
    drops[("ptat_bias", "vcc")] = [*stacked(bias_vcc, "Metal1", 36, 9), ("Metal1", 11.7, 9.47)]
    macro.pin("vcc", WIDTH - 3.0, 122.4, WIDTH, 131.4)

    # The shifters' vcc rails, up from the bias's vcc and across to the IF load's plate.
    # The column keeps west of the bias cell's sense capacitor, which is on TopMetal1.
    box("TopMetal1", 310.0, 122.4, 318.0, 192.2)
    box("TopMetal1", 241.0, 189.0, 318.0, 192.2)
    box("TopMetal1", 160.0, 194.5, 245.0, 198.5)
    box("TopMetal1", 241.0, 189.0, 245.0, 198.5)
    # clamp_off climbs past the clamp shifter's rail at x = -9.18
    rails = (-14.0, -4.0, 1.0, 6.0, 10.0)
    pair_rail = [("TopMetal1", 76.0, 9.0), ("TopMetal1", 64.0, 8.0)]
    for name in ("lsclamp", "lsbias", "lsgain"):
        for local_x in rails:
            stack("Metal1", "TopMetal1", *at(name, local_x, 19.6), 6, 2)
    for name in ("lsclamp", "lsbias"):
        drops[(name, "vcc")] = pair_rail + [("TopMetal1", 314.0 - at(name, 0.0, 0)[0], 3.2),
                                            *stacked(len(rails), "Metal1", 12, 3)]

    # The gain shifter is turned over, so its rail faces the pair's. A strap of its own
    # comes up from the pair's rail west of the bias_en lane.
    gain_x, gain_rail = at("lsgain", 0.0, 19.6)
    box("TopMetal1", 300.0, 189.0, 306.0, gain_rail + 1.6)
    box("TopMetal1", at("lsgain", 12.0, 0)[0], gain_rail - 1.6, 306.0, gain_rail + 1.6)
    drops[("lsgain", "vcc")] = pair_rail + [("TopMetal1", 314.0 - 303.0, 3.2), ("TopMetal1", gain_rail - 190.6, 6.0),
                                            ("TopMetal1", 303.0 - gain_x, 3.2), *stacked(len(rails), "Metal1", 12, 3)]

    # vcc west joined to the north on a Metal3 link
    macro.wire("Metal3", [(1.7, 97.4), (1.7, 240.0), (95.0, 240.0)], 2.0)
    stack("Metal3", "Metal5", 1.7, 97.4, 2, 2)
    stack("Metal3", "TopMetal1", 95.0, 240.0, 2, 2)

    # vdd: the shifters to the sequencer's ring, and a pin over its north side
    for name in ("lsclamp", "lsbias"):
        x, y = at(name, -22.5, 19.6)
        stack("Metal1", "Metal3", x, y, 4, 2)
        macro.wire("Metal3", [(x, y), (x, 194.5)], 1.0)
        stack("Metal3", "Metal4", x, 194.5, 2, 2)
    macro.wire("Metal4", [(at("lsclamp", -22.5, 0)[0], 194.5), (328.6, 194.5)], 1.0)
    # the gain shifter's vdd comes down on Metal4, across the ready line
    x, y = at("lsgain", -22.5, 19.6)
    stack("Metal1", "Metal4", x, y, 4, 2)
    macro.wire("Metal4", [(x, y), (x, 194.5)], 1.0)
    for x in (357.0, 360.0, 363.0):
        stack("Metal5", "TopMetal1", x, 233.8, 1, 1)
    box("TopMetal1", 355.0, 232.9, 365.0, HEIGHT)
    macro.pin("vdd", 355.0, HEIGHT - 3.0, 365.0, HEIGHT)


def main():
    macro = draw(Macro())
    box = pya.Box(0, 0, nm(WIDTH), nm(HEIGHT))
    macro.top.shapes(macro.layout.layer(189, 4)).insert(box)
    path = macro.write()
    print(path)
    for name, x1, y1, x2, y2 in macro.pins:
        print(f"pin {name} {x1:.2f} {y1:.2f} {x2:.2f} {y2:.2f}")
    for name, length in macro.lengths.items():
        print(f"length {name} {length:.2f} um")

    # Supply drop from the nearest pin of the net to each cell, at the 2.5 mA that the
    # macro draws at ff_hot, from the kit's high-corner sheet and via resistances
    for (cell, net), elements in sorted(macro.drops.items()):
        ohms = resistance(elements)
        print(f"drop {cell} {net} {ohms:.3f} ohm {ohms * 2.5:.2f} mV")


main()
