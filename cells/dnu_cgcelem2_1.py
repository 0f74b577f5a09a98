"""Clock-gated C-element"""

from dnu.layout import (Canvas, Diff, Gate, LayoutError, Row, Schematic, draw_frame, draw_rings,
                        metal1, metal2, pin, rail_pins, via1)
from dnu.layout.frame import SITE_WIDTH, draw_band

NAME = "dnu_cgcelem2_1"
WIDTH = 4320

# channel heights of the crossing wires, lower-row y in nm
CLKB_WIRE = 1545
CLK_WIRE = 1885
CLK_VIA = 1950

# Clock inverter and gated stacks in the lower row; the upper row stays
# empty, so that no wire crosses the middle rail.  The inverter's heads sit on
# x = 1.44 um, where a short Metal2 lifts CLK over the clkb wire.  The clock
# gate's NMOS head (clkb) and PMOS head (CLK) stop short of each other.  The
# other heads and Y lie on the pin grid from x = 1.92 um, at least 0.48 um
# from that Metal2.  The clock gate stands 0.295 um from the source column
# that it shares with the narrower MPK, so that the wider MPC keeps Act.c.
STRIP = [
    Diff("clkb", "clkb", at=1075),
    Gate("MNK", "MPK", pad=110, ends={"nmos": 0, "pmos": CLK_VIA}),
    Diff("VSS", "VDD", at=1595),
    Gate("MNC", "MPC", pad=30, at=1890, ends={"nmos": CLKB_WIRE + 80, "pmos": CLK_WIRE - 80}),
    Diff("nc", "pc", contact=False),
    Gate("MNA", "MPA"),
    Diff("na", "pa", contact=False),
    Gate("MNB", "MPB", pad=-30),
    Diff("Y", "Y", at=3360),
]


def build(rules, schematic=f"cells/{NAME}.spice"):
    cells = Schematic(schematic)
    canvas = Canvas(rules, NAME, WIDTH)
    g = canvas.geometry
    draw_frame(canvas)
    row = Row(canvas, cells, STRIP)
    row.draw()
    draw_rings(canvas)

    # give the empty upper row its PMOS implant band
    draw_band(canvas, 1)

    # check the pin grid
    clock = row.pads["nmos"]["MNK"]
    gate = row.pads["nmos"]["MNC"]
    pins = [gate, row.pads["nmos"]["MNA"], row.pads["nmos"]["MNB"], STRIP[-1].x]
    if any(x % SITE_WIDTH for x in pins + [clock]) or gate - clock != SITE_WIDTH:
        raise LayoutError(f"{NAME}: heads at {[clock] + pins} nm are off the 0.48 um grid")

    # carry clkb from the inverter's drain to the clock gate's NMOS head
    metal1(canvas, STRIP[0].x, CLKB_WIRE, gate, CLKB_WIRE)

    # carry CLK from the inverter's PMOS head to the clock gate's PMOS head
    metal1(canvas, clock, CLK_WIRE, gate, CLK_WIRE)

    # lift CLK over the clkb wire on Metal2
    low = (g.n_pad_bottom + g.n_pad_top) // 2
    via1(canvas, clock, low)
    via1(canvas, clock, CLK_VIA)
    metal2(canvas, clock, low, clock, CLK_VIA)

    # widen the lower landing to the least Metal1 area (M1.d)
    cap = g.via1 // 2 + g.metal1_over_via1
    side = g.via1 // 2 + g.metal1_beside_via1
    width = g.grid_up(rules.um("M1_d") * 1e6 / (2 * cap))
    canvas.box("Metal1", clock - side, low - cap, clock - side + width, low + cap)

    # label the pins
    rail_pins(canvas)
    pin(canvas, "CLK", gate, (g.p_pad_bottom + g.p_pad_top) // 2)
    pin(canvas, "A", pins[1], g.channel_middle)
    pin(canvas, "B", pins[2], g.channel_middle)
    pin(canvas, "Y", pins[3], g.channel_middle)
    return canvas
