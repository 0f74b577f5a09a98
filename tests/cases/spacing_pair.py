"""NMOS pairs at set drain spacings for the spacing tests"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sketch import Sketch  # noqa: E402

CELL = "spacing_pair"

# source 0.30 um, gate 0.13 um, drain 0.30 um, 0.50 um wide
SOURCE = 300
GATE = 130
DRAIN = 300
LENGTH = SOURCE + GATE + DRAIN
WIDTH = 500

# devices as (name, drain net, gate net, left edge of Activ in nm, drain side)
# In "above" P comes 0.800 um (first drawn) and 1.300 um from Q, and R
# 1.005 um from S. In "below" P comes 1.600 um (first drawn) and 1.100 um
# from Q, and R 0.995 um from S.
VARIANTS = {
    "above": [
        ("MP1", "P", "GA", 0, "right"),
        ("MQ", "Q", "GC", 1530, "left"),
        ("MP2", "P", "GB", 3130, "left"),
        ("MR", "R", "GD", 4500, "right"),
        ("MS", "S", "GE", 6235, "left"),
    ],
    "below": [
        ("MP2", "P", "GB", 0, "right"),
        ("MQ", "Q", "GC", 1900, "right"),
        ("MP1", "P", "GA", 3730, "left"),
        ("MR", "R", "GD", 5000, "right"),
        ("MS", "S", "GE", 6725, "left"),
    ],
}


def draw(variant, path):
    sketch = Sketch(CELL)
    box, label, contact = sketch.box, sketch.label, sketch.contact

    devices = VARIANTS[variant]
    right = max(left + LENGTH for _, _, _, left, _ in devices)

    # substrate tie and VSS bus below the devices
    sketch.substrate_tie(right)

    # one NMOS a device, drain to the named side
    middle = WIDTH // 2
    drains = {}
    for _, drain_net, gate_net, left, side in devices:
        box("Activ", left, 0, left + LENGTH, WIDTH)
        if side == "right":
            source_x, gate_x, drain_x = left + SOURCE // 2, left + SOURCE, left + SOURCE + GATE + DRAIN // 2
        else:
            drain_x, gate_x, source_x = left + DRAIN // 2, left + DRAIN, left + DRAIN + GATE + SOURCE // 2
        box("GatPoly", gate_x, -180, gate_x + GATE, 700)
        pad = gate_x + GATE // 2
        box("GatPoly", pad - 150, 700, pad + 150, 1000)
        contact(pad, 850)
        label(gate_net, pad - 150, 700, pad + 150, 1000)
        contact(source_x, middle)
        box("Metal1", source_x - 120, -700, source_x + 120, middle + 120)
        contact(drain_x, middle)
        label(drain_net, drain_x - 120, middle - 120, drain_x + 120, middle + 120)
        drains.setdefault(drain_net, []).append(drain_x)

    # join the drains of one net on Metal2
    for xs in drains.values():
        if len(xs) < 2:
            continue
        for x in xs:
            box("Via1", x - 95, middle - 95, x + 95, middle + 95)
        box("Metal2", min(xs) - 120, middle - 120, max(xs) + 120, middle + 120)
    sketch.write(path)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2])
    print(f"wrote {sys.argv[2]}, variant {sys.argv[1]}")
