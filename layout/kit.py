import klayout.db as db

# SKY130 GDS LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def spread(low, high, size, pitch):
    """Centres of as many cuts of one size as fit between low and high, centred."""
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    first = (low + high) / 2 - (count - 1) * pitch / 2
    return [snap(first + k * pitch) for k in range(count)]


class Drawing:
    """One GDS library; coordinates are in um."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            base, _, purpose = name.partition(".")
            table = {"": LAYERS, "label": LABELS, "pin": PINS}[purpose]
            self._layers[name] = self.layout.layer(*table[base])
        return self._layers[name]

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, name, x1, y1, x2, y2):
        cell.shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def port(self, cell, metal, text, x, y, half=0.1):
        """A port label on metal with its small pin box, in the top cell."""
        cell.shapes(self.layer(metal + ".label")).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        self.box(cell, metal + ".pin", x - half, y - half, x + half, y + half)

    def place(self, parent, child, x=0.0, y=0.0, mirror_x=False, rotate=0):
        trans = db.DCplxTrans(1.0, rotate, mirror_x, db.DVector(x, y))
        parent.insert(db.DCellInstArray(child.cell_index(), trans))

    def write(self, path):
        self.layout.write(str(path))
