"""DNU-recoverable latch"""

import json
import os

from dnu.layout import Bar, Canvas, Diff, Gate, LayoutError, Row, Schematic, draw_bars, draw_frame, draw_rings
from dnu.layout import pin, rail_pins
from dnu.layout.devices import check_fingers
from dnu.layout.frame import SITE_WIDTH
from dnu.layout.maze import ITERATIONS, MazeRouter, check_fixed, draw_maze

NAME = "dnu_dlhq_1"
HERE = os.path.dirname(os.path.abspath(__file__))
ORDER = os.path.join(HERE, f"{NAME}.order")

# CE7's and CE8's output columns.  A fault case that cuts CE7 from N1 renames
# CE7_OUT here and in the schematic, so that the router leaves the columns
# joined among themselves only.
CE7_OUT = "N1"
CE8_OUT = "N2"

NODES = ["N1", "N2", "N3", "N4", "N5", "N6", "N7", "N8", "N9", "nq", "dn"]


def d(nmos, pmos, contact=True, grid=False):
    return ("d", nmos, pmos, contact, grid)


def g(nmos, pmos, grid=False):
    return ("g", nmos, pmos, grid)


# units of each half, which the placer orders and flips
HALVES = {
    "A": {
        "inv1": [d("N3", "N3"), g("MNV1", "MPV1"), d("VSS", "VDD")],
        "ce1": [d("N4", "N4"), g("MN1B", "MP1B"), d("ce1n", "ce1p", False), g("MN1A", "MP1A"), d("VSS", "VDD")],
        "ce3": [d("N7", "N7"), g("MN3B", "MP3B"), d("ce3n", "ce3p", False), g("MN3A", "MP3A"),
                d("ce3nc", "ce3pc", False), g("MN3C", "MP3C"), d("VSS", "VDD")],
        "ce5": [d("N8", "N8"), g("MN5B", "MP5B"), d("ce5n", "ce5p", False), g("MN5A", "MP5A"), d("VSS", "VDD")],
        "ce7": [d("VSS", "VDD"), g("MN7A", "MP7A"), d("ce7n", "ce7p"), g("MN7B", "MP7B"), d(CE7_OUT, CE7_OUT),
                g("MN7B", "MP7B"), d("ce7n", "ce7p"), g("MN7A", "MP7A"), d("VSS", "VDD"), g("MN7A", "MP7A"),
                d("ce7n", "ce7p"), g("MN7B", "MP7B"), d(CE7_OUT, CE7_OUT)],
        "clocks": [d("clkb_1", "clkb_1"), g("MNC1", "MPC1", grid=True), d("VSS", "VDD"), g("MNC7", "MPC7"),
                   d("clkb_7", "clkb_7")],
        "gates": [d("N1", "N1"), g("MNG1", "MPG1"), d("dn", "dn"), g("MNG7", None), d("N7", "dn"),
                  g(None, "MPG7"), d(None, "N7")],
    },
    "B": {
        "inv2": [d("N5", "N5"), g("MNV2", "MPV2"), d("VSS", "VDD")],
        "ce2": [d("N6", "N6"), g("MN2B", "MP2B"), d("ce2n", "ce2p", False), g("MN2A", "MP2A"), d("VSS", "VDD")],
        "ce4": [d("nq", "nq"), g("MN4B", "MP4B"), d("ce4n", "ce4p", False), g("MN4A", "MP4A"),
                d("ce4nc", "ce4pc", False), g("MN4C", "MP4C"), d("VSS", "VDD")],
        "ce6": [d("N9", "N9"), g("MN6B", "MP6B"), d("ce6n", "ce6p", False), g("MN6A", "MP6A"), d("VSS", "VDD")],
        "ce8": [d("VSS", "VDD"), g("MN8A", "MP8A"), d("ce8n", "ce8p"), g("MN8B", "MP8B"), d(CE8_OUT, CE8_OUT),
                g("MN8B", "MP8B"), d("ce8n", "ce8p"), g("MN8A", "MP8A"), d("VSS", "VDD"), g("MN8A", "MP8A"),
                d("ce8n", "ce8p"), g("MN8B", "MP8B"), d(CE8_OUT, CE8_OUT)],
        "clocks": [d("clkb_2", "clkb_2"), g("MNC2", "MPC2"), d("VSS", "VDD"), g("MNCQ", "MPCQ"),
                   d("clkb_q", "clkb_q")],
        "gates": [d("N2", "N2"), g("MNG2", "MPG2"), d("dn", "dn"), g("MNGQ", None), d("nq", "dn"),
                  g(None, "MPGQ"), d(None, "nq")],
    },
}

# The gate into N7 (and into nq) stands in two one-kind columns, its NMOS
# (CLK) before its PMOS (clkb_7), so that no column holds a CLK stub under a
# clkb_7 stub while CE3's clock column holds them the other way round.

# Inverter regions, each in a ring of its own: the input inverter beside half
# A, with a column that has the sixth NMOS finger only, and the output
# inverter beside half B, which drives nq.
INVERTERS = {
    "A": {
        "input": [d("VSS", "VDD"), g("MNI", "MPI", grid=True), d("dn", "dn"), g("MNI", "MPI"), d("VSS", "VDD"),
                  g("MNI", "MPI"), d("dn", "dn"), g("MNI", "MPI"), d("VSS", "VDD"), g("MNI", "MPI"),
                  d("dn", "dn"), g("MNI", None), d("VSS", None)],
    },
    "B": {
        "output": [d("VSS", "VDD"), g("MNO", "MPO"), d("Q", "Q", grid=True), g("MNO", "MPO"), d("VSS", "VDD")],
    },
}

# units that hold the mirror devices of the other half
MIRROR_UNITS = {"inv1": "inv2", "ce1": "ce2", "ce3": "ce4", "ce5": "ce6", "ce7": "ce8", "clocks": "clocks",
                "gates": "gates"}
MIRROR_UNITS.update({b: a for a, b in list(MIRROR_UNITS.items())})


def default_order():
    """A start that keeps the crossing nets in one left-to-right order in both
    rows: N6 leaves CE2 and CE4 at the left, N4 leaves CE1 and CE3 in the
    middle, and nq's users stand left in both halves."""
    return {
        "lower": "A",
        "halves": {"A": [[unit, False] for unit in ("ce7", "ce5", "ce1", "inv1", "ce3", "gates", "clocks")],
                   "B": [[unit, False] for unit in ("ce2", "ce4", "ce8", "ce6", "inv2", "gates", "clocks")]},
        "inverters": {"A": [["input", "right"]], "B": [["output", "left"]]},
    }


def read_order(path=ORDER):
    try:
        with open(path) as handle:
            text = "".join(line for line in handle if not line.startswith("#"))
    except FileNotFoundError:
        raise LayoutError(f"order file {path} is missing; make place writes it")
    try:
        order = json.loads(text)
    except json.JSONDecodeError as error:
        raise LayoutError(f"order file {path} is garbled: {error}")
    check_order(order)
    return order


def check_order(order):
    try:
        if order["lower"] not in HALVES:
            raise LayoutError(f"order names an unknown lower half {order['lower']}")
        for half, units in HALVES.items():
            if sorted(name for name, _ in order["halves"][half]) != sorted(units):
                raise LayoutError(f"order of half {half} doesn't hold its units {sorted(units)}")
            if sorted(name for name, _ in order["inverters"][half]) != sorted(INVERTERS[half]):
                raise LayoutError(f"order of half {half} doesn't hold its inverters")
            if any(side not in ("left", "right") for _, side in order["inverters"][half]):
                raise LayoutError("an inverter region must take the left or right end")
    except (KeyError, TypeError, ValueError) as error:
        raise LayoutError(f"order is garbled: {error!r}")


# items of one unit sequence, sharing equal end columns
def _items(units):
    items = []
    for unit in units:
        for index, entry in enumerate(unit):
            if entry[0] == "d":
                _, nmos, pmos, contact, grid = entry
                if index == 0 and items and isinstance(items[-1], Diff) \
                        and items[-1].nets == {"nmos": nmos, "pmos": pmos} and items[-1].contact == contact:
                    continue
                items.append(Diff(nmos, pmos, contact=contact, grid=grid))
            else:
                _, nmos, pmos, grid = entry
                items.append(Gate(nmos, pmos, grid=grid))
    return items


def row_items(order, half):
    units = [HALVES[half][name][::-1] if flip else HALVES[half][name] for name, flip in order["halves"][half]]
    left = [INVERTERS[half][name] for name, side in order["inverters"][half] if side == "left"]
    right = [INVERTERS[half][name] for name, side in order["inverters"][half] if side == "right"]
    regions = [_items([unit]) for unit in left] + [_items(units)] + [_items([unit]) for unit in right]
    items = []
    for region in regions:
        if items:
            items.append(Bar())
        items += region
    return items


def _pins(rows):
    found = {}
    for row in rows:
        for item in row.items:
            if isinstance(item, Diff) and item.grid:
                found[item.nets["nmos"]] = (row.row, item.x)
            if isinstance(item, Gate) and item.grid and item.first is item:
                net = row.schematic.device(item.devices["nmos"]).gate
                found[net] = (row.row, item.x + item.pad)
    for net, (_, x) in found.items():
        if x % SITE_WIDTH:
            raise LayoutError(f"{NAME}: pin {net} at {x} nm is off the 0.48 um grid")
    return found


def place_rows(rules, order, cells):
    """Stubbed rows of one column order, on a draft canvas."""
    check_order(order)
    halves = [order["lower"]] + [half for half in HALVES if half != order["lower"]]
    draft = Canvas(rules, NAME, SITE_WIDTH)
    strips = [row_items(order, half) for half in halves]
    rows = [Row(draft, cells, items, row=index, stubs=True) for index, items in enumerate(strips)]
    check_fingers(cells, strips)
    return rows


def cell_width(geometry, rows):
    right = max(row.activ_right for row in rows) + geometry.activ_left
    return -(-right // SITE_WIDTH) * SITE_WIDTH


def layout(rules, order, schematic=f"cells/{NAME}.spice", iterations=ITERATIONS, log=None):
    """Canvas, rows and route of one column order."""
    cells = Schematic(schematic)
    rows = place_rows(rules, order, cells)
    draft = rows[0].canvas

    # frame and strips at the wider row's width
    canvas = Canvas(rules, NAME, cell_width(draft.geometry, rows))
    draw_frame(canvas)
    for row in rows:
        row.canvas = canvas
        row.draw()
        draw_rings(canvas, row.row)
        draw_bars(canvas, row.bars, row.bar_margin, row.row)

    # wiring from the placed terminals
    pins = _pins(rows)
    terminals = [terminal for row in rows for terminal in row.terminals]
    router = MazeRouter(canvas.geometry, terminals, canvas.width, pins, {row.row: row.rails for row in rows},
                        iterations=iterations, log=log)
    check_fixed(canvas, router)
    route = router.route()
    draw_maze(canvas, route)

    # pins on their stubs
    rail_pins(canvas)
    for net, (row, x) in sorted(pins.items()):
        stub = [t for t in terminals if t.row == row and t.x == x and t.kind == "nmos"]
        pin(canvas, net, x, (stub[0].bottom + stub[0].top) // 2, row=row)

    # labels on the stored nodes, so that LVS pairs the mirror nets by name
    for net in NODES:
        stub = min((t for t in terminals if t.net == net), key=lambda t: (t.role != "diff", t.row, t.x, t.kind))
        canvas.text("Metal1.text", net, stub.x, canvas.flip((stub.bottom + stub.top) // 2, stub.row))
    return canvas, rows, route


def build(rules, schematic=f"cells/{NAME}.spice", order=None):
    canvas, _, _ = layout(rules, order or read_order(), schematic)
    return canvas
