"""Inner ring bars and diffusion breaks"""

import pytest

from dnu.layout import Bar, Canvas, Diff, Gate, LayoutError, Row, Schematic, draw_bars


def boxes(canvas, layer):
    return {(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in canvas.region(layer).each())}


@pytest.fixture
def strip(rules, case):
    canvas = Canvas(rules, "bar_break", 5760)
    items = [Diff("VSS", "VDD"), Gate("MN1", "MP1"), Diff("Y1", "Y1"),
             Diff("VSS", "VDD"), Gate("MN2", "MP2"), Diff("Y2", "Y2"), Bar(),
             Diff("VSS", None), Gate("MN3", None), Diff("Y3", None)]
    row = Row(canvas, Schematic(case("bar_break.spice")), items, stubs=True)
    row.draw()
    draw_bars(canvas, row.bars, row.bar_margin)
    return canvas, row


def test_columns_by_hand(strip):
    # First column at the ring's Activ edge 0.72 plus Cnt.c 0.07 and half a
    # contact 0.08.  Every contacted column and head keeps a stub pitch of
    # 0.365 um (V1.a / 2 + V1.c, M1.a / 2, M1.b) from the last one.  A break
    # is two Activ ends, 0.15 each, and Act.b 0.21.  A bar starts 0.26 past
    # the Activ (its implant margin 0.08 to keep pSD.a, plus pSD.d 0.18).
    _, row = strip
    xs = [item.x for item in row.items]
    print(f"columns at {xs}")
    assert xs == [870, 1125, 1600, 2110, 2365, 2840, 3250, 3810, 4065, 4540]
    pads = [item.x + item.pad for item in row.items if isinstance(item, Gate)]
    print(f"heads at {pads}")
    assert pads == [870 + 365, 2110 + 365, 3810 + 365]


def test_break_by_hand(strip):
    canvas, _ = strip
    activ = boxes(canvas, "Activ")
    print("checking NMOS fingers 0.30 um wide from the floor at 0.48 um, with Act.b 0.21 um at the break")
    for box in [(720, 480, 1750, 780), (1960, 480, 2990, 780), (3660, 480, 4690, 780)]:
        assert box in activ
    print("checking PMOS fingers hanging from the ceiling at 3.30 um, and none beside the NMOS-only column")
    assert {(720, 3000, 1750, 3300), (1960, 3000, 2990, 3300)} <= activ
    assert not [b for b in activ if b[1] == 3000 and b[0] > 3000]


def test_bar_by_hand(strip):
    canvas, _ = strip
    print("checking the p+ bar from the VSS tie to the ring and the n+ bar from the ring to the VDD tie")
    assert {(3250, 0, 3400, 1510), (3250, 1990, 3400, 3780)} <= boxes(canvas, "Activ")
    implant = boxes(canvas, "pSD")
    print("checking the bar implant 0.31 um wide, and the PMOS implant cut 0.31 um apart over the n+ bar")
    assert (3170, 0, 3480, 1960) in implant
    assert (540, 2280, 3170, 3600) in implant and (3480, 2280, 5220, 3600) in implant


def test_bar_into_side_ring_fails(rules):
    print("checking that a bar whose implant would reach the side ring stops the build")
    canvas = Canvas(rules, "edge", 2880)
    with pytest.raises(LayoutError, match="side rings"):
        draw_bars(canvas, [200], 80)
