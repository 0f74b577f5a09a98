"""Two NMOS alike on one gate, drains unlabelled, for the spacing tests"""

import sys

import klayout.db as db

from dnu.layout.rules import Rules

CELL = "spacing_twin"
CONTACT = 160


def draw(path):
    rules = Rules()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)

    def box(name, x0, y0, x1, y1):
        cell.shapes(layout.layer(*rules.layer(name))).insert(db.Box(x0, y0, x1, y1))

    def label(net, x0, y0, x1, y1):
        box("Metal1", x0, y0, x1, y1)
        box("Metal1.pin", x0, y0, x1, y1)
        cell.shapes(layout.layer(*rules.layer("Metal1.text"))).insert(
            db.Text(net, db.Trans((x0 + x1) // 2, (y0 + y1) // 2)))

    def contact(x, y):
        box("Cont", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)

    # substrate tie and VSS bus
    box("Activ", -1500, -1000, -1200, -700)
    box("pSD", -1530, -1030, -1170, -670)
    contact(-1350, -850)
    label("VSS", -1500, -1000, 3000, -700)

    # two devices 1.07 um apart with a common gate
    # Nothing but their place tells the drains apart, so the comparer must
    # pair P and Q by a guess.
    for left in (0, 1800):
        box("Activ", left, 0, left + 730, 500)
        box("GatPoly", left + 300, -180, left + 430, 1000)
        contact(left + 150, 250)
        box("Metal1", left + 30, -700, left + 270, 370)
        contact(left + 580, 250)
        box("Metal1", left + 460, 130, left + 700, 370)
    box("GatPoly", 300, 1000, 2230, 1300)
    contact(1200, 1150)
    label("GA", 1050, 1000, 1350, 1300)
    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
    print(f"wrote {sys.argv[1]}")
