"""Small test layouts by the kit's layer names"""

import klayout.db as db

from dnu.layout.rules import Rules

CONTACT = 160


class Sketch:
    def __init__(self, name):
        self.rules = Rules()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*self.rules.layer(name))).insert(db.Box(x0, y0, x1, y1))

    def label(self, net, x0, y0, x1, y1):
        """Metal1 with a pin shape and the net's label at its centre."""
        self.box("Metal1", x0, y0, x1, y1)
        self.box("Metal1.pin", x0, y0, x1, y1)
        self.cell.shapes(self.layout.layer(*self.rules.layer("Metal1.text"))).insert(
            db.Text(net, db.Trans((x0 + x1) // 2, (y0 + y1) // 2)))

    def contact(self, x, y):
        self.box("Cont", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)

    def substrate_tie(self, right):
        """Substrate tie at the lower left, with a VSS bus out to right."""
        self.box("Activ", -1500, -1000, -1200, -700)
        self.box("pSD", -1530, -1030, -1170, -670)
        self.contact(-1350, -850)
        self.label("VSS", -1500, -1000, right, -700)

    def write(self, path):
        self.layout.write(path)
