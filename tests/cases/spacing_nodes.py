"""One inverter a latch node, in a line, for the spacing command's test"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sketch import Sketch  # noqa: E402

CELL = "spacing_nodes"

# source 0.30 um, gate 0.13 um, drain 0.40 um; NMOS 0.50 um and PMOS 0.60 um wide
SOURCE = 300
GATE = 130
DRAIN = 400
LENGTH = SOURCE + GATE + DRAIN
NMOS = (0, 500)
PMOS = (2000, 2600)
NWELL = (1700, 3000)

# output nets left to right, and the Activ gap after each in nm
# The drains of two neighbours are the gap plus the source and gate apart,
# and n+ of one is 1.5 um below p+ of the other.
NODES = ("N1", "nq", "N4", "N2", "N7", "N3", "N5", "N6", "N8", "N9", "dn")
GAPS = (600, 650, 700, 750, 800, 850, 900, 950, 1000, 1050)


def draw(path):
    sketch = Sketch(CELL)
    box, label, contact = sketch.box, sketch.label, sketch.contact

    lefts = [0]
    for gap in GAPS:
        lefts.append(lefts[-1] + LENGTH + gap)
    right = lefts[-1] + LENGTH

    # rails with their ties
    sketch.substrate_tie(right)
    box("NWell", -1800, NWELL[0], right + 300, NWELL[1] + 900)
    box("Activ", -1500, 3300, -1200, 3600)
    contact(-1350, 3450)
    label("VDD", -1500, 3300, right, 3600)

    # one inverter a node, drains to the right
    for index, (node, left) in enumerate(zip(NODES, lefts)):
        gate_x = left + SOURCE
        source_x = left + SOURCE // 2
        drain_x = left + SOURCE + GATE + DRAIN // 2
        box("Activ", left, NMOS[0], left + LENGTH, NMOS[1])
        box("Activ", left, PMOS[0], left + LENGTH, PMOS[1])
        box("pSD", left - 200, PMOS[0] - 200, left + LENGTH + 200, PMOS[1] + 200)
        box("GatPoly", gate_x, NMOS[0] - 180, gate_x + GATE, PMOS[1] + 180)
        pad = gate_x + GATE // 2
        box("GatPoly", pad - 100, 1050, pad + 100, 1350)
        contact(pad, 1200)
        label(f"G{index}", pad - 100, 1050, pad + 100, 1350)
        for low, high, rail in ((NMOS[0], NMOS[1], (-700, NMOS[1])), (PMOS[0], PMOS[1], (PMOS[0], 3300))):
            middle = (low + high) // 2
            contact(source_x, middle)
            box("Metal1", source_x - 100, rail[0], source_x + 100, rail[1])
            contact(drain_x, middle)
        label(node, drain_x - 100, (NMOS[0] + NMOS[1]) // 2 - 100, drain_x + 100, (PMOS[0] + PMOS[1]) // 2 + 100)
    sketch.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
    print(f"wrote {sys.argv[1]}")
