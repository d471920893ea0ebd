import os
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
    "met4_label": (71, 5), "met5_label": (72, 5),
}
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_CELLS = PDK / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def snap(value):
    return 5 * round(value / 5)


def contact_rows(width):
    """Bottom edges of the licon rows that fit a diffusion of this width."""
    count = max(1, (width - 290) // 340 + 1)
    first = snap((width - (340 * count - 170)) / 2)
    return [first + 340 * n for n in range(count)]


class Drawing:
    """Boxes in nm on one top cell. Local y maps to dy + sign * y, so a half can be drawn mirrored."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}
        self.dy = 0
        self.sign = 1
        self.kit = None

    def y(self, value):
        return self.dy + self.sign * value

    def box(self, layer, x0, y0, x1, y1):
        y0, y1 = self.y(y0), self.y(y1)
        self.cell.shapes(self.index[layer]).insert(
            db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, text, x, y, layer="met2"):
        self.cell.shapes(self.index[layer + "_label"]).insert(db.Text(text, x, self.y(y)))

    def labels(self):
        for layer, index in self.index.items():
            if layer.endswith("_label"):
                yield from (shape.text for shape in self.cell.shapes(index).each() if shape.is_text())

    def kit_cell(self, name):
        """A standard cell copied from the kit's GDS on first use."""
        if self.layout.has_cell(name):
            return self.layout.cell(name)
        if self.kit is None:
            self.kit = db.Layout()
            self.kit.read(str(KIT_CELLS))
        cell = self.layout.create_cell(name)
        cell.copy_tree(self.kit.cell(name))
        return cell

    def place(self, cell, x, y, mirror=False):
        """An instance at local (x, y); mirror flips it about its own x axis before the drawing's flip."""
        flip = mirror != (self.sign < 0)
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, flip, x, self.y(y))))


def picture(gds, png, size=900):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    props = PDK / "libs.tech/klayout/tech/sky130A.lyp"
    if props.exists():
        view.load_layer_props(str(props))
    view.zoom_fit()
    view.save_image(str(png), size, size)
