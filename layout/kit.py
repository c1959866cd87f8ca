import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
standard_cells = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

layers = {name: (gds, 0) for name, gds in [
    ("Activ", 1), ("GatPoly", 5), ("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
    ("TopMetal1", 126), ("NWell", 31)]}
stack = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def number(text):
    scale = {"n": 1e-3, "u": 1.0}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


class Drawing:
    """One cell of a layout, drawn with boxes, the kit's PCells and via stacks."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {layer: layout.layer(*pair) for layer, pair in layers.items()}
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, x, y)))

    def pcell(self, name, x, y, rotation=0, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.place(cell, x, y, rotation)
        return cell

    def via(self, x, y, bottom, upper, rotation=0):
        if stack.index(bottom) < stack.index(upper):
            self.pcell("via_stack", x, y, rotation, b_layer=bottom, t_layer=upper, vn_columns=1, vn_rows=1)

        # the pads between the ends of a stack are below the minimum metal area
        for middle in stack[stack.index(bottom) + 1:stack.index(upper)]:
            self.box(middle, x - 0.26, y - 0.15, x + 0.26, y + 0.15)

    def label(self, text, x, y, layer):
        self.labels.append((text, x, y, layer))

    def standard_cell(self, name):
        """A cell of the kit's standard cell library, copied under its own name so that LVS knows it."""
        library = db.Layout()
        library.read(standard_cells)
        cell = self.layout.create_cell(name)
        cell.copy_tree(library.cell(name))
        return cell

    def ring(self, bottom, margin=1.0, centred=False):
        """Substrate tie ring in pieces 0.4 um apart, because overlapping PCells break, joined on Metal1.
        A centred ring lies symmetrically about x = 0, a margin clear of the cell on both sides."""
        extent = self.cell.dbbox()
        x1, x2, y2 = extent.left - margin, extent.right + margin, extent.top + margin
        if centred:
            x2 = max(-extent.left, extent.right) + margin
            x1 = -x2 - 1.0
        self.pcell("ptap1", x1, bottom, w="1u", l=um(y2 + 1.0 - bottom))
        self.pcell("ptap1", x2, bottom, w="1u", l=um(y2 + 1.0 - bottom))
        self.pcell("ptap1", x2 - 0.4, bottom, 1, w="1u", l=um(x2 - x1 - 1.8))
        self.pcell("ptap1", x2 - 0.4, y2, 1, w="1u", l=um(x2 - x1 - 1.8))
        for y in (bottom, y2):
            self.box("Metal1", x1 + 0.5, y + 0.15, x2 + 0.5, y + 0.85)
        return x1, x2, y2

    def write(self, path, keep=()):
        """Flattens every instance but those of the cells in keep, drops the PCells' own texts ('well', 'sub!'),
        which would name nets, and writes the GDS with the labels."""
        if keep:
            for instance in list(self.cell.each_inst()):
                if self.layout.cell(instance.cell_index).name not in keep:
                    instance.flatten()
            spare = [cell.cell_index() for cell in self.layout.top_cells() if cell.name != self.cell.name]
            for index in spare:
                if self.layout.is_valid_cell_index(index):
                    self.layout.prune_cell(index, -1)
        else:
            self.cell.flatten(True)
        for layer_index in self.layout.layer_indexes():
            texts = [shape for shape in self.cell.shapes(layer_index).each() if shape.is_text()]
            for shape in texts:
                self.cell.shapes(layer_index).erase(shape)
        for text, x, y, layer in self.labels:
            self.cell.shapes(self.layout.layer(layers[layer][0], 25)).insert(db.DText(text, db.DTrans(x, y)))
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
