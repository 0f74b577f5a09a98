"""Two NMOS alike on one gate, drains unlabelled, for the spacing tests"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sketch import Sketch  # noqa: E402

CELL = "spacing_twin"


def draw(path):
    sketch = Sketch(CELL)
    box, label, contact = sketch.box, sketch.label, sketch.contact

    # substrate tie and VSS bus
    sketch.substrate_tie(3000)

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
    sketch.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
    print(f"wrote {sys.argv[1]}")
