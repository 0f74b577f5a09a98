"""Latch recipe on the placer's order"""

import time

import pytest

from dnu.layout import Schematic
from dnu.layout.build import load_recipe


# Listed miss: neither router has routed a column order yet, so
# cells/dnu_dlhq_1.order is not written and the recipe can't be built.
@pytest.mark.xfail(reason="no routable column order yet; cells/dnu_dlhq_1.order missing", strict=False)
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
