"""Drawing primitives shared by the layout scripts: layers, boxes, via stacks, kit PCells and pins.

Run inside KLayout (klayout -zz -r SCRIPT) with KLAYOUT_PATH set to the kit's klayout folder, so that the
SG13_dev PCell library is loaded.
"""
import os

import pya

ROOT = os.getcwd()
OUTPUT = os.path.join(ROOT, "build", "layout")

# LAYERS (layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# RULES USED BY THE DRAWINGS (um; the kit's layout rules)
GRID = 0.005
VIA = 0.19              # Via1 to Via4 side (V1.a, Vn.a)
VIA_SPACE = 0.22        # Vn.b
PAD = 0.40              # a via landing on Metal2 to Metal4, above their least area (Mn.d 0.144 um2)
METAL_WIDTH = 0.20      # Mn.a, Metal2 to Metal5
METAL_SPACE = 0.21      # Mn.b
WIDE_SPACE = 0.24       # Mn.e, beside metal wider than 0.39 um over more than 1 um (our layout/rules.py)
TOPVIA = 0.42           # TopVia1 side (TV1.a), Metal5 enclosure 0.1 (TV1.c), TopMetal1 enclosure 0.42 (TV1.d)
TOPMETAL_WIDTH = 1.64   # TM1.a and TM1.b


class LayoutError(RuntimeError):
    pass


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One layout with the kit's PCell library, and the primitives that the scripts draw with."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise LayoutError("the SG13_dev PCell library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}

    def layer(self, name, datatype=None):
        spec = LAYERS[name]
        return self.layout.layer(spec[0], spec[1] if datatype is None else datatype)

    def box(self, cell, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
        cell.shapes(self.layers[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, cell, x, y, bottom, top, width=PAD, height=PAD):
        """Metal pads from bottom to top at (x, y) with one via between each pair."""
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last + 1):
            self.box(cell, METALS[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        for level in range(first, last):
            self.square(cell, VIAS[level], x, y, VIA)

    def pcell(self, cell, name, params, x, y, rotation=0, mirror=False):
        """One instance of a kit PCell; returns the variant's cell, whose geometry is in its own frame."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            pid = self.library.layout().pcell_id(name)
            if pid is None:
                raise LayoutError(f"the kit has no PCell {name}")
            self.variants[key] = self.layout.add_pcell_variant(self.library, pid, params)
        index = self.variants[key]
        cell.insert(pya.DCellInstArray(index, pya.DTrans(rotation, mirror, x, y)))
        return self.layout.cell(index)

    def extent(self, child, layer):
        return child.dbbox_per_layer(self.layers[layer])

    def pin(self, cell, layer, net, x0, y0, x1, y1):
        """A labelled pin: the metal, the same box on the pin datatype and the net's name at its centre."""
        self.box(cell, layer, x0, y0, x1, y1)
        spec = LAYERS[layer]
        box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        cell.shapes(self.layout.layer(spec[0], PIN_DATATYPE)).insert(box)
        cell.shapes(self.layout.layer(spec[0], TEXT_DATATYPE)).insert(pya.DText(net, box.center().x, box.center().y))

    def write(self, top, path):
        """Writes top and what it holds, after dropping cells that no instance reaches."""
        for cell in list(self.layout.each_cell()):
            if cell.cell_index() != top.cell_index() and cell.parent_cells() == 0:
                cell.delete()
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path, options)


def pins(cell, layout):
    """Pins of a drawn cell as {net: [(layer name, DBox), ...]}, read from its labels and pin boxes."""
    found = {}
    for name, spec in LAYERS.items():
        if name not in METALS + ["TopMetal1"]:
            continue
        text_layer = layout.find_layer(spec[0], TEXT_DATATYPE)
        pin_layer = layout.find_layer(spec[0], PIN_DATATYPE)
        if text_layer is None or pin_layer is None:
            continue
        boxes = [shape.dbbox() for shape in cell.shapes(pin_layer).each()]
        for shape in cell.shapes(text_layer).each():
            if not shape.is_text():
                continue
            point = pya.DPoint(shape.text.x * layout.dbu, shape.text.y * layout.dbu)
            hits = [box for box in boxes if box.contains(point)]
            if not hits:
                raise LayoutError(f"{cell.name}: label {shape.text.string} on {name} lies on no pin box")
            found.setdefault(shape.text.string, []).append((name, hits[0]))
    return found
