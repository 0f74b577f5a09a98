"""LEF abstract against its GDS"""

import os
import re
import shutil

import klayout.db as db
import pytest

from dnu.layout.build import load_recipe
from dnu.layout import LayoutError
from dnu.layout.lef import LefError, write_lef


def built(rules, root, tmp_path, name="dnu_inv_1"):
    canvas = load_recipe(f"{root}/cells/{name}.py").build(rules)
    gds = str(tmp_path / f"{name}.gds")
    canvas.write(gds)
    return canvas, gds


def read_lef(path):
    text = open(path).read()
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    pins = {}
    for name, body in re.findall(r"PIN (\w+)\n(.*?)END \1\n", text, re.S):
        region = db.Region()
        for rect in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", body):
            left, bottom, right, top = (round(float(value) * 1000) for value in rect)
            region.insert(db.Box(left, bottom, right, top))
        pins[name] = region.merged()
    return (round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000)), pins


@pytest.mark.parametrize("name", ["dnu_inv_1", "dnu_celem2_1", "dnu_cgcelem2_1", "dnu_tap"])
def test_size_and_pins_equal_gds(rules, root, tmp_path, name):
    print(f"checking that the LEF of {name} has the GDS's outline and pin shapes")
    canvas, gds = built(rules, root, tmp_path, name)
    lef = str(tmp_path / f"{name}.lef")
    write_lef(gds, f"{root}/cells/{name}.spice", lef, rules)
    size, pins = read_lef(lef)
    outline = canvas.region("prBoundary.boundary").bbox()
    assert size == (outline.width(), outline.height())
    labels = {}
    for shape in canvas.cell.shapes(canvas.index("Metal1.text")).each():
        labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)
    drawn = canvas.region("Metal1.pin").merged()
    for pin, region in pins.items():
        mine = db.Region([polygon for polygon in drawn.each()
                          if any(polygon.inside(point) for point in labels[pin])])
        assert (mine ^ region).is_empty(), pin
    assert set(pins) == set(labels)


def test_pin_without_label_fails(rules, root, tmp_path):
    print("checking that a pin shape with no label stops the LEF writer")
    canvas, gds = built(rules, root, tmp_path)
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    texts = top.shapes(layout.find_layer(8, 25))
    for shape in list(texts.each()):
        if shape.text.string == "A":
            texts.erase(shape)
    layout.write(gds)
    with pytest.raises(LefError, match="no label"):
        write_lef(gds, f"{root}/cells/dnu_inv_1.spice", str(tmp_path / "x.lef"), rules)


def test_missing_gds_fails(rules, root, tmp_path):
    print("checking that a missing layout stops the LEF writer")
    with pytest.raises(LefError, match="missing"):
        write_lef(str(tmp_path / "nokit.gds"), f"{root}/cells/dnu_inv_1.spice", str(tmp_path / "x.lef"), rules)


def test_port_without_pin_fails(rules, root, tmp_path, case):
    print("checking that a schematic port with no pin shape stops the LEF writer")
    canvas, gds = built(rules, root, tmp_path)
    spice = tmp_path / "dnu_inv_1.spice"
    text = open(f"{root}/cells/dnu_inv_1.spice").read()
    spice.write_text(text.replace("Y A VDD VSS\n", "Y A B VDD VSS\n").replace("Y:O", "Y:O B:I"))
    with pytest.raises(LefError, match="no pin shape"):
        write_lef(gds, str(spice), str(tmp_path / "x.lef"), rules)


@pytest.mark.parametrize("name", ["dnu_inv_1", "dnu_celem2_1", "dnu_cgcelem2_1"])
def test_signal_pins_reachable(rules, root, tmp_path, name):
    print(f"checking that the signal pins of {name} sit on the 0.48 um grid, take a router's via along "
          "most of their length with Metal1 room for a 0.06 um shift, and have no Metal2 of the cell "
          "within a centred via's reach")
    canvas, gds = built(rules, root, tmp_path, name)
    pins = canvas.region("Metal1.pin").merged()
    metal1 = canvas.region("Metal1").merged()
    metal2 = canvas.region("Metal2")
    height = canvas.region("prBoundary.boundary").bbox().height()
    # the kit's Via1 landings are 0.29 by 0.21 um on both metals
    half_long, half_short = 145, 105
    m1_space, m2_space = rules.nm("M1_b"), rules.nm("Mn_b")
    shift = 60
    for shape in canvas.cell.shapes(canvas.index("Metal1.text")).each():
        net, point = shape.text.string, shape.text.trans.disp
        if net in ("VDD", "VSS"):
            continue
        assert point.x % 480 == 0, net
        own = db.Region([polygon for polygon in pins.each() if polygon.inside(point)])
        others = metal1 - metal1.interacting(own)
        # Two pins 0.96 um apart leave no room for a shifted via's Metal2 on
        # both sides of a cell wire between them, so Metal2 is held to a centred via.
        reach = half_long + m2_space
        assert (db.Region(db.Box(point.x - reach, 0, point.x + reach, height)) & metal2).is_empty(), net
        span = own.bbox()
        free = 0
        steps = range(span.bottom, span.top + 1, 10)
        for y in steps:
            keep_out = db.Box(point.x - shift - half_long - m1_space, y - half_short - m1_space,
                              point.x + shift + half_long + m1_space, y + half_short + m1_space)
            free += (db.Region(keep_out) & others).is_empty()
        print(f"pin {net} at x = {point.x / 1000:.2f} um: {free} of {len(steps)} via positions free")
        assert free >= len(steps) // 2, net


def test_metal2_on_kit_pitch(rules, root, tmp_path):
    print("checking that the C-element's Metal2 wires lie on the kit's 0.48 um Metal2 pitch")
    canvas, gds = built(rules, root, tmp_path, "dnu_celem2_1")
    centres = sorted({polygon.bbox().center().x for polygon in canvas.region("Metal2").merged().each()})
    print(f"Metal2 wires at {[x / 1000 for x in centres]} um")
    assert len(centres) == 2
    assert all(x % 480 == 0 for x in centres)


def test_clock_metal2_inside_channel(rules, root, tmp_path):
    print("checking that the clock-gated C-element's Metal2 stays between the strips of the lower row, "
          "clear of every rail, on the kit's 0.48 um Metal2 pitch")
    canvas, gds = built(rules, root, tmp_path, "dnu_cgcelem2_1")
    pieces = list(canvas.region("Metal2").merged().each())
    assert len(pieces) == 1
    box = pieces[0].bbox()
    g = canvas.geometry
    print(f"Metal2 from y = {box.bottom / 1000} to {box.top / 1000} um at x = {box.center().x / 1000} um")
    assert box.bottom > g.n_activ_top and box.top < g.p_activ_bottom
    assert box.center().x % 480 == 0


@pytest.mark.parametrize("index,field,shift", [(5, "pad", 5), (1, "pad", -5), (8, "at", 5)])
def test_clock_gated_heads_off_grid_fail(rules, root, index, field, shift):
    print(f"checking that column {index} of the clock-gated C-element moved {shift} nm off the pin grid stops the build")
    recipe = load_recipe(f"{root}/cells/dnu_cgcelem2_1.py")
    item = recipe.STRIP[index]
    setattr(item, field, getattr(item, field) + shift)
    with pytest.raises(LayoutError, match="off the 0.48 um grid"):
        recipe.build(rules, schematic=f"{root}/cells/dnu_cgcelem2_1.spice")


def test_antenna_areas_by_hand(rules, root, tmp_path):
    print("checking the inverter's antenna areas against a hand calculation")
    canvas, gds = built(rules, root, tmp_path)
    lef = str(tmp_path / "dnu_inv_1.lef")
    write_lef(gds, f"{root}/cells/dnu_inv_1.spice", lef, rules)
    text = open(lef).read()
    gate = float(re.search(r"ANTENNAGATEAREA ([\d.]+)", text).group(1))
    diffusion = float(re.search(r"ANTENNADIFFAREA ([\d.]+)", text).group(1))
    # gates: (0.74 + 1.12) um wide, 0.13 um long
    assert gate == pytest.approx((0.74 + 1.12) * 0.13, abs=1e-4)
    # the shared drain lies between two gates 0.51 um apart, 0.38 um of it
    # uncovered, in a 0.37 um NMOS and a 0.56 um PMOS finger
    drain = (0.51 - 0.13) * (0.37 + 0.56)
    print(f"hand: gate {(0.74 + 1.12) * 0.13:.4f} um2, drain {drain:.4f} um2; LEF: {gate}, {diffusion}")
    assert diffusion == pytest.approx(drain, abs=1e-4)
