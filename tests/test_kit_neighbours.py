"""Kit cells beside the library's sides"""

import os

import klayout.db as db
import pytest

from dnu.layout.build import load_recipe
from dnu.layout.frame import CELL_HEIGHT, NEIGHBOUR_BAND, NEIGHBOUR_IMPLANT, ROW_HEIGHT, Geometry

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


@pytest.fixture(scope="module")
def library(rules):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    drawn = []
    for name in ("dnu_tap", "dnu_inv_1", "dnu_celem2_1", "dnu_cgcelem2_1"):
        canvas = load_recipe(f"{root}/cells/{name}.py").build(rules, **({} if name == "dnu_tap" else
                                                                       {"schematic": f"{root}/cells/{name}.spice"}))
        drawn.append((name, canvas.width, regions(canvas.layout, canvas.cell, rules)))
    return drawn


def placements(outline, width):
    """Kit cell transforms beside a library cell: left and right, lower row and flipped upper row."""
    for side, x in (("left", -outline.width()), ("right", width)):
        yield side, "lower", db.ICplxTrans(1, 0, False, x - outline.left, 0)
        yield side, "upper", db.ICplxTrans(1, 0, True, x - outline.left, CELL_HEIGHT)


def near_side(shapes, side, width, reach=1000):
    x0, x1 = (0, reach) if side == "left" else (width - reach, width)
    return shapes & db.Region(db.Box(x0, -500, x1, CELL_HEIGHT + 500))


def junction_faults(kit_shapes, mine, side, width, g):
    """Spacings of four implant and Activ rules across one junction, in nm."""
    ties = db.Region()
    for rail in (0, ROW_HEIGHT, CELL_HEIGHT):
        ties.insert(db.Box(-10000, rail - g.tie_half, width + 10000, rail + g.tie_half))
    kit_activ = kit_shapes["Activ"] - ties
    # n+ Activ that abuts an implant is part of a tie, not an unrelated device
    kit_nplus = (kit_activ - kit_shapes["pSD"] - kit_shapes["NWell"]).not_interacting(kit_shapes["pSD"])
    my_psd = near_side(mine["pSD"], side, width)
    my_activ = near_side(mine["Activ"], side, width) - ties
    my_nplus_well = (my_activ - mine["pSD"]) & mine["NWell"]
    faults = {}
    for rule, first, second, space in (("pSD.d", my_psd, kit_nplus, g.psd_to_nactiv),
                                       ("Act.b", my_activ, kit_activ, g.activ_space),
                                       ("pSD.d1", kit_shapes["pSD"], my_nplus_well, g.psd_to_nactiv_nwell)):
        pairs = first.separation_check(second, space)
        if not pairs.is_empty():
            faults[rule] = min(pair.distance() for pair in pairs.each())
    return faults


def test_implant_band_as_assumed(kit, rules):
    g = Geometry(rules)
    print(f"checking that every kit cell's PMOS implant near a side starts at {NEIGHBOUR_BAND} nm "
          f"and reaches at most {NEIGHBOUR_IMPLANT} nm past it")
    for name, outline, shapes in kit:
        for side, sense, x in (("left", -1, outline.left), ("right", 1, outline.right)):
            window = db.Box(x - g.psd_space, 1400, x + g.psd_space, 2200)
            band = (shapes["pSD"] & db.Region(window)).bbox()
            reach = (x - band.left) if sense < 0 else (band.right - x)
            assert band.bottom >= NEIGHBOUR_BAND, (name, side, band)
            assert reach <= NEIGHBOUR_IMPLANT, (name, side, band)


def test_drawn_sides_clear_every_kit_cell(kit, library, rules):
    print("checking pSD.d, Act.b and pSD.d1 across every kit cell beside each drawn library cell, "
          "both sides, lower row and flipped upper row")
    g = Geometry(rules)
    junctions = 0
    failed = []
    for cell, width, mine in library:
        for name, outline, shapes in kit:
            for side, row, trans in placements(outline, width):
                moved = {layer: region.transformed(trans) for layer, region in shapes.items()}
                faults = junction_faults(moved, mine, side, width, g)
                junctions += 1
                if faults:
                    failed.append((cell, name, side, row, faults))
    print(f"{junctions} junctions, {len(failed)} with a fault")
    assert not failed, failed[:5]


def test_measurement_flags_a_lowered_tab(kit, library, rules):
    print("checking that the same measurement flags the implant tab drawn 0.1 um lower")
    g = Geometry(rules)
    cell, width, mine = library[1]
    lowered = dict(mine)
    lowered["pSD"] = (mine["pSD"] + db.Region(db.Box(0, g.tab_bottom - 100, g.tab_right, g.tab_top - 100))).merged()
    flagged = 0
    for name, outline, shapes in kit:
        for side, row, trans in placements(outline, width):
            if side == "left" and row == "lower":
                moved = {layer: region.transformed(trans) for layer, region in shapes.items()}
                flagged += "pSD.d" in junction_faults(moved, lowered, side, width, g)
    print(f"{flagged} kit cells flagged")
    assert flagged > 0
