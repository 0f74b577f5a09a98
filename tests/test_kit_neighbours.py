"""Kit cells at the library's sides"""

import math
import os

import klayout.db as db
import pytest

from dnu.layout.frame import NEIGHBOUR_BAND, NEIGHBOUR_IMPLANT, ROW_HEIGHT, Geometry

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
LAYERS = ("Activ", "pSD", "NWell", "prBoundary.boundary")


def regions(layout, cell, rules):
    found = {}
    for name in LAYERS:
        index = layout.find_layer(*rules.layer(name))
        found[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    return found


@pytest.fixture(scope="module")
def kit(rules):
    layout = db.Layout()
    layout.read(os.path.join(os.environ["PDK_ROOT"], KIT_GDS))
    cells = []
    for cell in layout.each_cell():
        shapes = regions(layout, cell, rules)
        outline = shapes["prBoundary.boundary"].bbox()
        if not outline.empty():
            cells.append((cell.name, outline, shapes))
    assert len(cells) > 80
    return cells


def n_activ(shapes, outline, g):
    """n+ Activ of devices, without the rail ties."""
    ties = db.Region()
    for rail in (0, ROW_HEIGHT):
        ties.insert(db.Box(outline.left - 1000, rail - g.tie_half, outline.right + 1000, rail + g.tie_half))
    activ = shapes["Activ"] - ties

    # n+ Activ that abuts an implant is part of a tie
    return (activ - shapes["pSD"] - shapes["NWell"]).not_interacting(shapes["pSD"])


def distance_to_side(region, x, bottom, top):
    """Least distance in nm from the region to the side x between heights bottom and top."""
    least = math.inf
    for piece in region.decompose_trapezoids_to_region().each():
        box = piece.bbox()
        across = max(box.left - x, x - box.right, 0)
        along = max(bottom - box.top, box.bottom - top, 0)
        least = min(least, math.hypot(across, along))
    return least


def um(value):
    return "-" if math.isinf(value) else f"{value / 1000:.3f}"


def test_implant_band_as_assumed(kit, rules):
    g = Geometry(rules)
    print(f"checking that every kit cell's PMOS implant near a side starts at {NEIGHBOUR_BAND} nm "
          f"and reaches at most {NEIGHBOUR_IMPLANT} nm past it")
    print(f"{'kit cell':20} side  band from  past side  n+ Activ from side  from side above tab")
    for name, outline, shapes in kit:
        nplus = n_activ(shapes, outline, g)
        for side, sense, x in (("left", -1, outline.left), ("right", 1, outline.right)):
            window = db.Box(x - g.psd_space, 1400, x + g.psd_space, 2200)
            band = (shapes["pSD"] & db.Region(window)).bbox()
            reach = (x - band.left) if sense < 0 else (band.right - x)

            # n+ Activ against the whole side and against the side beside the tab
            nearest = distance_to_side(nplus, x, -math.inf, math.inf)
            beside_tab = distance_to_side(nplus, x, g.tab_bottom, g.tab_top)
            print(f"{name:20} {side:5} {um(band.bottom):>9}  {um(reach):>9}  {um(nearest):>18}  "
                  f"{um(beside_tab):>19}")

            assert band.bottom >= NEIGHBOUR_BAND, (name, side, band)
            assert reach <= NEIGHBOUR_IMPLANT, (name, side, band)


def test_distance_to_side_takes_the_nearest():
    print("checking the least distance to a side, with the nearer piece first and last")
    near, far = db.Box(110, 0, 400, 500), db.Box(300, 0, 600, 500)
    for pieces in ((near, far), (far, near)):
        assert distance_to_side(db.Region(list(pieces)), 0, -math.inf, math.inf) == 110


def test_distance_to_side_between_heights():
    print("checking the distance to a stretch of side, from beside it and from below it")
    piece = db.Region(db.Box(130, 1000, 400, 1440))
    assert distance_to_side(piece, 0, 1400, 2000) == 130
    assert distance_to_side(piece, 0, 1600, 2000) == pytest.approx(math.hypot(130, 160))
    assert math.isinf(distance_to_side(db.Region(), 0, 1600, 2000))


def test_n_activ_leaves_out_ties_and_p_activ(rules):
    print("checking that rail ties, p+ Activ and Activ touching pSD are not counted as n+ Activ")
    g = Geometry(rules)
    outline = db.Box(0, 0, 1920, ROW_HEIGHT)
    device, butted = db.Box(300, 500, 700, 900), db.Box(1000, 500, 1400, 900)
    shapes = {"Activ": db.Region([db.Box(0, -g.tie_half, 1920, g.tie_half), device, butted,
                                  db.Box(300, 2500, 700, 3000)]),
              "pSD": db.Region([db.Box(1400, 400, 1600, 1000), db.Box(200, 2400, 800, 3100)]),
              "NWell": db.Region(db.Box(-300, 1750, 2220, 4100))}
    assert (n_activ(shapes, outline, g) ^ db.Region(device)).is_empty()
