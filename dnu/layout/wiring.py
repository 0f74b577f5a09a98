"""Metal1 and Metal2 wiring, pins and labels"""

import klayout.db as db

from .frame import CELL_HEIGHT, ROW_HEIGHT, LayoutError


def metal1(canvas, x0, y0, x1, y1, row=0):
    """A Metal1 wire of the least width between two points on one axis."""
    half = canvas.geometry.metal1_width // 2
    _wire(canvas, "Metal1", half, x0, y0, x1, y1, row)


def metal2(canvas, x0, y0, x1, y1, row=0):
    half = canvas.geometry.metal2_width // 2
    _wire(canvas, "Metal2", half, x0, y0, x1, y1, row)


def _wire(canvas, layer, half, x0, y0, x1, y1, row):
    if x0 != x1 and y0 != y1:
        raise LayoutError(f"{canvas.name}: {layer} wire from {x0},{y0} to {x1},{y1} is not straight")
    if x0 == x1:
        canvas.box(layer, x0 - half, min(y0, y1), x0 + half, max(y0, y1), row)
    else:
        canvas.box(layer, min(x0, x1), y0 - half, max(x0, x1), y0 + half, row)


def via1(canvas, x, y, row=0):
    """Via1 on vertical wires of both metals, with endcaps above and below."""
    g = canvas.geometry
    half = g.via1 // 2
    canvas.box("Via1", x - half, y - half, x + half, y + half, row)
    side = half + g.metal1_beside_via1
    cap = half + g.metal1_over_via1
    canvas.box("Metal1", x - side, y - cap, x + side, y + cap, row)
    side2 = max(half + g.metal2_beside_via1, g.metal2_width // 2)
    cap2 = half + g.metal2_over_via1
    canvas.box("Metal2", x - side2, y - cap2, x + side2, y + cap2, row)


def pin(canvas, net, x, y, row=0):
    """Label a net and mark as pin the whole Metal1 shape under the label."""
    y = canvas.flip(y, row)
    point = db.Box(x - 1, y - 1, x + 1, y + 1)
    metal = canvas.region("Metal1").merged()
    hits = [polygon for polygon in metal.each() if polygon.touches(point)]
    if len(hits) != 1:
        raise LayoutError(f"{canvas.name}: pin {net} at {x},{y} lies on {len(hits)} Metal1 shapes")
    canvas.cell.shapes(canvas.index("Metal1.pin")).insert(hits[0])
    canvas.text("Metal1.text", net, x, y)


def rail_pins(canvas):
    middle = canvas.width // 2
    pin(canvas, "VSS", middle, 0)
    pin(canvas, "VDD", middle, ROW_HEIGHT)
    pin(canvas, "VSS", middle, CELL_HEIGHT)
