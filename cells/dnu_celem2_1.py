"""Two-input C-element with keeper"""

from dnu.layout import (Canvas, Diff, Gate, LayoutError, Row, Schematic, draw_frame, draw_rings,
                        metal1, metal2, pin, rail_pins, via1)
from dnu.layout.frame import CELL_HEIGHT

NAME = "dnu_celem2_1"
WIDTH = 4800

# Keeper and input stacks in the lower row, keeper on the left.  The keeper
# head and the input heads sit on the pin grid, 0.48 um apart, and the X
# column between them carries a Metal2 wire on the same grid, so that a
# router's via may shift a little on any pin.  The row ends 0.57 um past the
# A head to keep the A pin's reach clear of the VSS column.
LOWER = [
    Diff("VSS", "VDD"),
    Gate("MNK", "MPK", pad=-190, grid=True),
    Diff("X", "X", at=2400),
    Gate("MNB", "MPB", pad=30, grid=True),
    Diff("mn", "mp", contact=False),
    Gate("MNA", "MPA", grid=True),
    Diff("VSS", "VDD", at=3930),
]

# Small inverter X -> XB and output inverter in the upper row.  Both are gated
# by X, and their heads share one contact over the common source column.
UPPER = [
    Diff("XB", "XB"),
    Gate("MNI", "MPI", pad=285),
    Diff("VSS", "VDD"),
    Gate("MNO", "MPO", pad=-225),
    Diff("Y", "Y"),
    Gate("MNO", "MPO"),
    Diff("VSS", "VDD"),
]


def build(rules, schematic=f"cells/{NAME}.spice"):
    cells = Schematic(schematic)
    canvas = Canvas(rules, NAME, WIDTH)
    g = canvas.geometry
    draw_frame(canvas)
    lower = Row(canvas, cells, LOWER, row=0)

    # place the output inverter's head above the X column
    # A first placement from x = 0 gives the head's offset from the row start.
    x_net = LOWER[2].x
    Row(canvas, cells, UPPER, row=1, start=0)
    upper = Row(canvas, cells, UPPER, row=1, start=x_net - UPPER[3].x - UPPER[3].pad)
    for row, strips in enumerate((lower, upper)):
        strips.draw()
        draw_rings(canvas, row)

    # X up to the inverters' gates on Metal2
    # The lower via sits at the NMOS head row, below most of the B pin, so
    # that a router's via on B has room beside it.
    middle = g.channel_middle
    if upper.pads["nmos"]["MNO"] != x_net:
        raise LayoutError("output inverter head is not above the X column")
    if upper.pads["nmos"]["MNI"] != x_net:
        raise LayoutError("small inverter head does not share the output inverter's contact")
    low = (g.n_head_bottom + g.n_head_top) // 2
    via1(canvas, x_net, low, row=0)
    via1(canvas, x_net, middle, row=1)
    metal2(canvas, x_net, low, x_net, CELL_HEIGHT - middle)

    # XB down to the keeper's gates on Metal2
    keeper = lower.pads["nmos"]["MNK"]
    metal1(canvas, UPPER[0].x, middle, keeper, middle, row=1)
    via1(canvas, keeper, middle, row=1)
    via1(canvas, keeper, middle, row=0)
    metal2(canvas, keeper, middle, keeper, CELL_HEIGHT - middle)

    # pins
    rail_pins(canvas)
    pin(canvas, "A", lower.pads["nmos"]["MNA"], middle)
    pin(canvas, "B", lower.pads["nmos"]["MNB"], middle)
    pin(canvas, "Y", UPPER[4].x, middle, row=1)
    return canvas
