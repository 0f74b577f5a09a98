"""LEF abstract read back from the GDS"""

import os
import sys

import klayout.db as db

from .devices import Schematic
from .frame import CELL_HEIGHT, SITE_WIDTH
from .rules import Rules

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
SITE = "dnu_site"


class LefError(Exception):
    pass


def _boxes(region):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                raise LefError(f"shape {piece} is not rectilinear")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


def _um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _rect(box):
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def read_abstract(gds, rules):
    """Outline, pins by label and obstructions of the single top cell."""
    if not os.path.exists(gds):
        raise LefError(f"layout {gds} is missing")
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{gds} has {len(tops)} top cells")
    cell = tops[0]

    def region(name):
        number, datatype = rules.layer(name)
        index = layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        scale = db.ICplxTrans(layout.dbu / 0.001)
        return db.Region(cell.begin_shapes_rec(index)).transformed(scale)

    outline = region("prBoundary.boundary")
    if outline.is_empty():
        raise LefError(f"{gds} has no prBoundary")
    size = outline.bbox()
    if size.left != 0 or size.bottom != 0:
        raise LefError(f"{gds}: the outline doesn't start at the origin")

    labels = []
    number, datatype = rules.layer("Metal1.text")
    index = layout.find_layer(number, datatype)
    if index is not None:
        scale = layout.dbu / 0.001
        for shape in cell.shapes(index).each():
            if shape.is_text():
                position = shape.text.trans.disp
                labels.append((shape.text.string, db.Point(round(position.x * scale), round(position.y * scale))))

    pins = {}
    for polygon in region("Metal1.pin").merged().each():
        names = {name for name, point in labels if polygon.inside(point)}
        if not names:
            raise LefError(f"{gds}: pin shape at {polygon.bbox()} has no label")
        if len(names) > 1:
            raise LefError(f"{gds}: pin shape at {polygon.bbox()} carries labels {sorted(names)}")
        pins.setdefault(names.pop(), db.Region()).insert(polygon)

    obstruction = {"Metal1": region("Metal1") - region("Metal1.pin"), "Metal2": region("Metal2"),
                   "Metal3": region("Metal3")}

    # source and drain diffusion that each pin contacts directly
    diffusion = (region("Activ") - region("GatPoly")).merged()
    contacts = region("Cont") & region("Activ")
    areas = {}
    for pin, shapes in pins.items():
        touched = contacts.interacting(shapes)
        pieces = diffusion.interacting(touched)
        areas[pin] = sum(polygon.area() for polygon in pieces.each()) / 1e6
    return cell.name, size, pins, obstruction, areas


def gate_area(schematic, net):
    area = 0
    for device in schematic.devices.values():
        if device.gate == net:
            area += device.width * device.length
    return area / 1e6


def _write(output, title, body):
    lines = [f"# {title}", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    lines += body + ["", "END LIBRARY", ""]
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    with open(output, "w") as handle:
        handle.write("\n".join(lines))


def write_lef(gds, spice, output, rules=None):
    rules = rules or Rules()
    name, size, pins, obstruction, areas = read_abstract(gds, rules)
    schematic = Schematic(spice)
    if schematic.name != name:
        raise LefError(f"{gds} holds {name}, the schematic {spice} is {schematic.name}")
    missing = [port for port in schematic.ports if port not in pins]
    if missing:
        raise LefError(f"{gds}: ports {missing} have no pin shape")
    extra = [pin for pin in pins if pin not in schematic.ports]
    if extra:
        raise LefError(f"{gds}: pins {extra} are not ports of the schematic")

    lines = [
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_um(size.width())} BY {_um(size.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]
    for port in schematic.ports:
        direction = DIRECTIONS[schematic.directions[port]]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;"]
        if port in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        elif direction == "INPUT":
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate_area(schematic, port):.4f} LAYER Metal1 ;"]
        elif direction == "OUTPUT":
            lines.append(f"    ANTENNADIFFAREA {areas[port]:.4f} LAYER Metal1 ;")
        # one port a separately connected piece, as the rails are
        for piece in sorted(pins[port].merged().each(), key=lambda polygon: polygon.bbox().bottom):
            lines += ["    PORT", "      LAYER Metal1 ;"]
            lines += [f"        {_rect(box)}" for box in _boxes(db.Region(piece))]
            lines.append("    END")
        lines.append(f"  END {port}")
    blocked = []
    for layer in ("Metal1", "Metal2", "Metal3"):
        boxes = _boxes(obstruction[layer])
        if boxes:
            blocked.append(f"    LAYER {layer} ;")
            blocked += [f"      {_rect(box)}" for box in boxes]
    if blocked:
        lines += ["  OBS"] + blocked + ["  END"]
    lines.append(f"END {name}")
    _write(output, f"LEF abstract of {name}, written by dnu.layout.lef from its GDS. Do not edit.", lines)


def write_site(output):
    lines = [f"SITE {SITE}", "  CLASS CORE ;", "  SYMMETRY X Y ;",
             f"  SIZE {_um(SITE_WIDTH)} BY {_um(CELL_HEIGHT)} ;", f"END {SITE}"]
    _write(output, "Site of the DNU cell library, written by dnu.layout.lef. Do not edit.", lines)


def main(argv):
    if len(argv) == 3 and argv[1] == "--site":
        write_site(argv[2])
    elif len(argv) == 4:
        write_lef(*argv[1:])
    else:
        print("usage: python -m dnu.layout.lef CELL.gds CELL.spice CELL.lef | --site SITE.lef", file=sys.stderr)
        return 2
    print(f"wrote {argv[-1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
