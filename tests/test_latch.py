"""Latch recipe on the placer's order"""

import time

from dnu.layout import Schematic
from dnu.layout.build import load_recipe
from dnu.layout.frame import CELL_HEIGHT, ROW_HEIGHT


def test_latch_builds_every_device_once(rules, root):
    print("building dnu_dlhq_1 from cells/dnu_dlhq_1.order")
    recipe = load_recipe(f"{root}/cells/dnu_dlhq_1.py")
    cells = Schematic(f"{root}/cells/dnu_dlhq_1.spice")
    start = time.perf_counter()
    canvas, rows, route = recipe.layout(rules, recipe.read_order(), f"{root}/cells/dnu_dlhq_1.spice")
    print(f"built {canvas.width / 1000:.2f} um wide in {time.perf_counter() - start:.1f} s")

    # finger counts from the placed columns
    counts = {}
    for row in rows:
        for item in row.items:
            for name in getattr(item, "devices", {}).values():
                if name is not None:
                    counts[name] = counts.get(name, 0) + 1
    assert counts == {name: device.fingers for name, device in cells.devices.items()}
    print(f"{len(counts)} devices, {sum(counts.values())} fingers, as in the schematic")

    # gates drawn in the layout
    gates = (canvas.region("GatPoly") & canvas.region("Activ")).merged()
    assert gates.count() == sum(device.fingers for device in cells.devices.values())

    # Metal3 on the block's tracks, clear of the rail landings
    landing = rules.nm("Vn_a") // 2 + rules.nm("Mn_c1")
    wires = [box for net in route.nets() for layer, box in route.shapes[net] if layer == "Metal3"]
    print(f"{route.metal3_pieces} Metal3 pieces, {route.metal2_pieces} Metal2 pieces, "
          f"{len(route.crossings)} crossings of the middle rail")
    for box in wires:
        for rail in (0, ROW_HEIGHT, CELL_HEIGHT):
            assert max(box[1] - rail, rail - box[3]) >= landing + rules.nm("Mn_b")
    centres = {(box[1] + box[3]) // 2 for box in wires if box[3] - box[1] == rules.nm("Mn_a")}
    assert centres and all(y % 420 == 0 for y in centres)
