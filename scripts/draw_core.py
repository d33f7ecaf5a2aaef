"""Draw the Ophmix cells from the kit's SG13_dev PCells, run by `make layout` under KLayout."""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import importlib  # noqa: E402

OUTPUT = "build/gds"

# layer, datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def nm(value):
    return int(round(value * 1000))


class Placed:
    """A placed PCell: its bounding box and shapes in the top cell's coordinates, in um."""

    def __init__(self, layout, cell, transform):
        self.layout = layout
        self.cell = cell
        self.transform = transform
        box = cell.bbox().transformed(transform)
        self.bbox = (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)

    def shapes(self, layer, purpose=0):
        index = self.layout.find_layer(LAYERS[layer][0], purpose)
        if index is None:
            return []
        boxes = []
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            box = shapes.shape().bbox().transformed(shapes.trans()).transformed(self.transform)
            boxes.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
            shapes.next()
        return sorted(boxes)


class Drawing:
    """One top cell, drawn by explicit coordinates in um."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.name = name
        self.top = self.layout.create_cell(name)

    def place(self, pcell, params, x, y, rotation=0, mirror=False):
        """A PCell of SG13_dev with its origin at (x, y); rotation in multiples of 90 degrees."""
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {pcell}")
        transform = pya.Trans(rotation % 4, mirror, nm(x), nm(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), transform))
        return Placed(self.layout, cell, transform)

    def box(self, layer, x1, y1, x2, y2):
        number, datatype = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, datatype)).insert(
            pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        )

    def via(self, bottom, top, x, y, columns=2, rows=2):
        """A via stack from bottom to top metal, centred on (x, y)."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        return self.place("via_stack", params, x, y)

    def ring_contacts(self, x, y1, y2, half_width=0.2):
        """Contacts up one side of an npn13G2 substrate ring, which the PCell leaves bare, under Metal1."""
        y = y1
        while y + 0.16 <= y2:
            self.box("Cont", x - 0.08, y, x + 0.08, y + 0.16)
            y += 0.34
        self.box("Metal1", x - half_width, y1 - 0.1, x + half_width, y2 + 0.1)

    def label(self, layer, text, x, y):
        """A port label; it must sit on metal of that layer in the top cell."""
        number, datatype = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, datatype)).insert(pya.Text(text, nm(x), nm(y)))

    def write(self, folder=OUTPUT):
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{self.name}.gds")
        self.layout.write(path)
        return path


def main(names):
    for name in names:
        drawing = Drawing(name)
        importlib.import_module(f"draw_{name}").draw(drawing)
        print(drawing.write())


# klayout -zz -r scripts/draw_core.py -rd cells=lna draws one cell alone
if __name__ == "__main__":
    main(globals().get("cells", "lna,quad,ptat_bias,if_load,level_shifter").split(","))
