"""Finger caps, schematic reader and strips"""

import klayout.db as db
import pytest

from dnu.layout import Canvas, Diff, Gate, Row, Schematic, draw_frame
from dnu.layout.build import load_recipe
from dnu.layout.devices import SchematicError
from dnu.layout.frame import FingerError, Geometry, LayoutError, check_finger


def test_caps_by_hand(rules):
    print("checking the finger caps against a hand calculation from the layout rules")
    # NMOS top: NWell edge 1.75, less NW.f 0.24, ring 0.15, Gat.d 0.07, Cnt.d 0.07,
    # contact 0.16 and Cnt.e 0.14; bottom: tie 0.15, pSD.c1 0.03 and pSD.j 0.30
    nmos = (1.75 - 0.24 - 0.15 - 0.07 - 0.07 - 0.16 - 0.14) - (0.15 + 0.03 + 0.30)
    # PMOS bottom: 1.75 plus NW.e 0.24, ring 0.15, Gat.d, Cnt.d, contact, Cnt.e;
    # top: VDD tie at 3.78 - 0.15, less pSD.d1 0.03 and pSD.i 0.30
    pmos = (3.78 - 0.15 - 0.03 - 0.30) - (1.75 + 0.24 + 0.15 + 0.07 + 0.07 + 0.16 + 0.14)
    # a contacted ring segment is 0.30 wide, not 0.15
    geometry = Geometry(rules)
    print(f"hand: NMOS {nmos:.2f} um, PMOS {pmos:.2f} um; contacted {nmos - 0.15:.2f}, {pmos - 0.15:.2f} um")
    assert geometry.finger_caps == {"nmos": round(nmos * 1000), "pmos": round(pmos * 1000)}
    assert geometry.contacted_caps == {"nmos": round((nmos - 0.15) * 1000), "pmos": round((pmos - 0.15) * 1000)}


@pytest.mark.parametrize("kind,cap", [("nmos", 440), ("pmos", 720)])
def test_finger_at_cap_passes(rules, kind, cap):
    print(f"checking that a {kind} finger of exactly {cap} nm passes")
    check_finger(Geometry(rules), kind, cap)


@pytest.mark.parametrize("kind,cap", [("nmos", 440), ("pmos", 720)])
def test_finger_past_cap_fails(rules, kind, cap):
    print(f"checking that a {kind} finger of {cap + 5} nm stops the build")
    with pytest.raises(FingerError, match="past"):
        check_finger(Geometry(rules), kind, cap + 5)


@pytest.mark.parametrize("name,width", [("wide_finger.spice", "0.445"), ("wide_pmos_finger.spice", "0.725")])
def test_recipe_refuses_wide_finger(rules, case, root, name, width):
    print(f"checking that the inverter recipe refuses a schematic with a {width} um finger")
    recipe = load_recipe(f"{root}/cells/dnu_inv_1.py")
    with pytest.raises(FingerError, match=width):
        recipe.build(rules, schematic=case(name))


def test_recipe_takes_capped_finger(rules, case, root):
    print("checking that the inverter recipe draws fingers exactly at the caps")
    recipe = load_recipe(f"{root}/cells/dnu_inv_1.py")
    canvas = recipe.build(rules, schematic=case("capped_finger.spice"))
    activ = canvas.region("Activ").merged()
    heights = sorted({polygon.bbox().height() for polygon in activ.each()})
    assert 440 in heights and 720 in heights


def test_garbled_schematic_fails(case):
    print("checking that a schematic line the reader doesn't know fails")
    with pytest.raises(SchematicError, match="can't read"):
        Schematic(case("garbled.spice"))


def test_missing_schematic_fails(case):
    print("checking that a missing schematic fails")
    with pytest.raises(SchematicError, match="missing"):
        Schematic(case("nokit.spice"))


def test_schematic_values(root):
    print("checking widths, lengths and fingers read from the inverter schematic")
    devices = Schematic(f"{root}/cells/dnu_inv_1.spice").devices
    assert (devices["MN0"].width, devices["MN0"].length, devices["MN0"].fingers) == (740, 130, 2)
    assert devices["MP0"].finger_width == 560


@pytest.mark.parametrize("order", [("MNW", "MNN"), ("MNN", "MNW")])
def test_shared_contacts_fit_narrower_finger(rules, case, order):
    print(f"checking that the contacts between fingers {order} fit the narrower one")
    schematic = Schematic(case("unequal_neighbours.spice"))
    pmos = {"MNW": "MPW", "MNN": "MPN"}
    canvas = Canvas(rules, "pair", 4800)
    draw_frame(canvas)
    items = [Diff("VSS", "VDD"), Gate(order[0], pmos[order[0]]), Diff("Y", "Y"),
             Gate(order[1], pmos[order[1]]), Diff("VSS", "VDD")]
    Row(canvas, schematic, items).draw()
    g = canvas.geometry
    shared = items[2].x
    contacts = [box for box in (polygon.bbox() for polygon in canvas.region("Cont").each())
                if box.center().x == shared and box.bottom < g.channel_middle]
    assert len(contacts) == 1
    narrow_bottom = g.n_activ_top - 300
    assert contacts[0].bottom >= narrow_bottom + g.activ_over_contact
    assert contacts[0].top <= g.n_activ_top - g.activ_over_contact


def head_metal(canvas, x):
    return sorted((box.bottom, box.top) for box in (polygon.bbox() for polygon in canvas.region("Metal1").each())
                  if box.center().x == x and box.width() == canvas.geometry.contact)


@pytest.mark.parametrize("ends,expected", [
    (None, "meet"),
    ({"nmos": 1400, "pmos": 2100}, "apart"),
    ({"nmos": 0, "pmos": 9999}, "pads"),
])
def test_head_ends(rules, root, ends, expected):
    print(f"checking that gate heads with ends {ends} {expected}")
    schematic = Schematic(f"{root}/cells/dnu_inv_1.spice")
    canvas = Canvas(rules, "heads", 2880)
    draw_frame(canvas)
    items = [Diff("VSS", "VDD"), Gate("MN0", "MP0", pad=-225, ends=ends), Diff("Y", "Y"),
             Gate("MN0", "MP0"), Diff("VSS", "VDD")]
    row = Row(canvas, schematic, items)
    row.draw()
    g = canvas.geometry
    pad = row.pads["nmos"]["MN0"]
    (n_bottom, n_top), (p_bottom, p_top) = head_metal(canvas, pad)
    print(f"NMOS head metal to {n_top} nm, PMOS head metal from {p_bottom} nm")
    assert n_bottom == g.n_pad_bottom - g.metal1_endcap and p_top == g.p_pad_top + g.metal1_endcap
    if expected == "meet":
        assert n_top == p_bottom == g.channel_middle
    elif expected == "apart":
        assert (n_top, p_bottom) == (1400, 2100)
    else:
        assert n_top == g.n_pad_top + g.metal1_endcap
        assert p_bottom == g.p_pad_bottom - g.metal1_endcap


@pytest.mark.parametrize("order", [("MNW", "MNN"), ("MNN", "MNW")])
def test_wider_finger_keeps_activ_extension_at_a_step(rules, case, order):
    print(f"checking that the wider of fingers {order} in a stubbed row keeps Act.c past its gate at the step")
    schematic = Schematic(case("unequal_neighbours.spice"))
    pmos = {"MNW": "MPW", "MNN": "MPN"}
    canvas = Canvas(rules, "pair", 4800)
    items = [Diff("VSS", "VDD"), Gate(order[0], pmos[order[0]]), Diff("Y", "Y"),
             Gate(order[1], pmos[order[1]]), Diff("VSS", "VDD")]
    row = Row(canvas, schematic, items, stubs=True)
    row.draw()
    extension = rules.nm("Act_c")
    wide = items[1] if order[0] == "MNW" else items[3]
    step = 1 if wide is items[1] else -1
    inner = wide.x + step * schematic.device("MNW").length // 2
    for kind, name in (("nmos", "MNW"), ("pmos", "MPW")):
        narrow = row._span(kind, "MNN" if kind == "nmos" else "MPN")
        y0, y1 = row._span(kind, name)
        band = (y0, narrow[0]) if narrow[0] > y0 else (narrow[1], y1)
        only = canvas.region("Activ") & db.Region(db.Box(0, band[0], 4800, band[1]))
        box = only.merged().bbox()
        reach = box.right - inner if step > 0 else inner - box.left
        print(f"{kind}: Activ of the wider finger runs {reach} nm past its gate at the step, Act.c {extension} nm")
        assert reach >= extension
        # the step sits in the shared column or just past it, never short of Act.c
        assert reach == max(extension, abs(items[2].x - inner))


def narrow_row(rules, case, width, gate_at=None, right_at=None, right_contact=True, stubs=False, extras=(0, 0)):
    schematic = Schematic(case("narrow_fingers.spice"))
    canvas = Canvas(rules, "narrow", 4800)
    items = [Diff("VSS", "VDD"), Gate(f"MN{width}", f"MP{width}", at=gate_at, extra=extras[0]),
             Diff("Y", "Y", at=right_at, contact=right_contact, extra=extras[1])]
    row = Row(canvas, schematic, items, stubs=stubs)
    row.draw()
    return canvas, row, items


def activ_heights(canvas, x):
    """Heights of the merged Activ pieces that a vertical line at x crosses."""
    line = db.Region(db.Box(x - 1, -10000, x + 1, 10000))
    return sorted(polygon.bbox().height() for polygon in (canvas.region("Activ") & line).merged().each())


@pytest.mark.parametrize("stubs", [False, True])
def test_narrow_finger_gets_contact_pads(rules, case, stubs):
    print(f"checking the contact pads beside a 0.15 um finger, stubs {stubs}")
    canvas, row, items = narrow_row(rules, case, 150, stubs=stubs)
    g = canvas.geometry
    need = g.contact + 2 * g.activ_over_contact
    for column in (items[0], items[2]):
        print(f"column {column.nets['nmos']} at {column.x}: Activ {activ_heights(canvas, column.x)} nm high")
        assert activ_heights(canvas, column.x) == [need, need]
    assert activ_heights(canvas, items[1].x) == [150, 150]

    # each pad keeps the finger's own edge, next to its gate head
    for kind in ("nmos", "pmos"):
        neck = row._span(kind, f"{'MN' if kind == 'nmos' else 'MP'}150")
        pad = row._pad_span(kind, f"{'MN' if kind == 'nmos' else 'MP'}150")
        keeps_top = (kind == "nmos") != stubs
        assert (pad[1] == neck[1]) if keeps_top else (pad[0] == neck[0])
        assert pad[1] - pad[0] == need
    contacts = [box for box in (polygon.bbox() for polygon in canvas.region("Cont").each())
                if box.center().x in (items[0].x, items[2].x)]
    assert len(contacts) == 4


@pytest.mark.parametrize("width,padded", [(295, True), (300, False)])
def test_pad_only_below_contact_width(rules, case, width, padded):
    print(f"checking that a {width} nm finger {'gets' if padded else 'gets no'} contact pads")
    canvas, row, items = narrow_row(rules, case, width)
    heights = activ_heights(canvas, items[0].x)
    print(f"Activ at the source column: {heights} nm")
    assert heights == [300, 300]
    assert activ_heights(canvas, items[1].x) == [width, width]
    assert (row._pad_span("nmos", f"MN{width}") != row._span("nmos", f"MN{width}")) == padded


@pytest.mark.parametrize("extras", [(-5, 0), (0, -5)])
def test_pad_inside_activ_extension_fails(rules, case, extras):
    print(f"checking that a pad pulled 5 nm inside Act.c of its gate stops the build (extras {extras})")
    with pytest.raises(LayoutError, match="Act.c"):
        narrow_row(rules, case, 150, extras=extras)


@pytest.mark.parametrize("gate_at,right_at", [(1545, None), (None, 2225)])
def test_column_asked_inside_pad_clearance_fails(rules, case, gate_at, right_at):
    print(f"checking that a column asked 5 nm inside a pad's clearance stops the build ({gate_at}, {right_at})")
    with pytest.raises(LayoutError, match="least is"):
        narrow_row(rules, case, 150, gate_at=gate_at, right_at=right_at)


@pytest.mark.parametrize("stubs", [False, True])
def test_placed_pads_keep_activ_extension(rules, case, stubs):
    print(f"checking that placed pads stand exactly Act.c from the gate, stubs {stubs}")
    canvas, row, items = narrow_row(rules, case, 150, stubs=stubs)
    neck = row._span("nmos", "MN150")
    pad = row._pad_span("nmos", "MN150")
    band = (pad[0], neck[0]) if pad[0] < neck[0] else (neck[1], pad[1])
    pads = sorted((polygon.bbox() for polygon in
                   (canvas.region("Activ") & db.Region(db.Box(0, band[0], 4800, band[1]))).merged().each()),
                  key=lambda box: box.left)
    gate = [polygon.bbox() for polygon in canvas.region("GatPoly").each()
            if polygon.bbox().bottom <= neck[0] and polygon.bbox().top >= neck[1]]
    assert len(pads) == 2 and len(gate) == 1
    left = gate[0].left - pads[0].right
    right = pads[1].left - gate[0].right
    print(f"drawn pads {left} and {right} nm from the gate, {pads[0].width()} and {pads[1].width()} nm wide")
    assert left == right == rules.nm("Act_c")
    assert pads[0].width() == pads[1].width() == 300


def test_no_pad_beside_uncontacted_column(rules, case):
    print("checking that a narrow finger beside an uncontacted column gets no pad there")
    canvas, row, items = narrow_row(rules, case, 150, right_at=2100, right_contact=False)
    assert activ_heights(canvas, items[0].x) == [300, 300]
    assert activ_heights(canvas, items[2].x) == [150, 150]
