"""Inverter width by hand"""

from dnu.layout.build import load_recipe


def test_inverter_width_by_hand(rules, root):
    print("checking the inverter's width from its columns and rings against the GDS outline")
    # margin to the first Activ: PMOS ring 0.34 um in, 0.15 wide, then the
    # PMOS implant 0.54 um in plus its 0.18 enclosure of Activ
    margin = max(0.34 + 0.15 + 0.21, 0.54 + 0.18)
    first = margin + 0.07 + 0.08
    gate = first + 0.08 + 0.11 + 0.065
    # the input head sits 0.225 um left of the first gate, on the 0.48 um grid
    head = gate - 0.225
    head = -(-round(head * 1000) // 480) * 0.48
    gate = head + 0.225
    drain = gate + 0.255
    last = drain + 0.51
    width = last + 0.08 + 0.07 + margin
    sites = -(-round(width * 1000) // 480)
    canvas = load_recipe(f"{root}/cells/dnu_inv_1.py").build(rules)
    outline = canvas.region("prBoundary.boundary").bbox()
    print(f"hand calculation: strips end at {last + 0.15:.3f} um, {width:.3f} um with margin, {sites} sites")
    assert sites * 480 == outline.width() == 2880


def test_clock_gated_width_by_hand(rules, root):
    print("checking the clock-gated C-element's width from its pin grid against the GDS outline")
    margin = max(0.34 + 0.15 + 0.21, 0.54 + 0.18)
    first = margin + 0.07 + 0.08
    # the inverter's heads and Metal2 take the first grid line that keeps
    # M1.b from the drain column to a 0.21 um wide Via1 landing
    metal2 = -(-round((first + 0.08 + 0.18 + 0.105) * 1000) // 480) * 0.48
    # CLK, A, B and Y follow on the pin grid, each at least 0.455 um from the Metal2
    y = metal2 + 4 * 0.48
    width = y + 0.08 + 0.07 + margin
    sites = -(-round(width * 1000) // 480)
    canvas = load_recipe(f"{root}/cells/dnu_cgcelem2_1.py").build(rules)
    outline = canvas.region("prBoundary.boundary").bbox()
    print(f"hand calculation: Metal2 at {metal2:.2f} um, Y at {y:.2f} um, {width:.3f} um with margin, {sites} sites")
    assert sites * 480 == outline.width() == 4320
