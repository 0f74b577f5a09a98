"""MOS strips with shared diffusion and straight gates"""

import math
import re

from .frame import SITE_WIDTH, ROW_HEIGHT, LayoutError, check_finger

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class SchematicError(LayoutError):
    pass


def parse_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise SchematicError(f"can't read the value '{text}'")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


class Device:
    def __init__(self, name, drain, gate, source, bulk, model, params):
        if model not in KINDS:
            raise SchematicError(f"{name}: model {model} is not a 1.2 V core device")
        self.name = name
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk
        self.kind = KINDS[model]
        try:
            self.width = int(round(parse_value(params["w"]) * 1e9))
            self.length = int(round(parse_value(params["l"]) * 1e9))
        except KeyError as missing:
            raise SchematicError(f"{name}: no {missing.args[0]} given")
        self.fingers = int(params.get("ng", "1"))
        if self.width % self.fingers:
            raise SchematicError(f"{name}: {self.width} nm don't split into {self.fingers} equal fingers")
        self.finger_width = self.width // self.fingers


class Schematic:
    def __init__(self, path):
        self.path = path
        self.name = None
        self.ports = []
        self.directions = {}
        self.devices = {}
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except FileNotFoundError:
            raise SchematicError(f"schematic {path} is missing")
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                self.name, self.ports = words[1], words[2:]
            elif head == "*.pininfo":
                for word in words[1:]:
                    pin, direction = word.split(":")
                    self.directions[pin] = direction.upper()
            elif head[0] in "xm" and self.name:
                params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
                device = Device(words[0], *words[1:6], {k.lower(): v for k, v in params.items()})
                self.devices[device.name] = device
            elif head.startswith("*") or head == ".ends":
                continue
            else:
                raise SchematicError(f"{path}: can't read '{line}'")
        if not self.name:
            raise SchematicError(f"{path} holds no subcircuit")
        for port in self.ports:
            if port not in self.directions:
                raise SchematicError(f"{path}: port {port} has no direction in *.PININFO")

    def device(self, name):
        if name not in self.devices:
            raise SchematicError(f"{self.path} has no device {name}")
        return self.devices[name]


class Diff:
    """A source or drain column shared by the NMOS and the PMOS strip."""

    def __init__(self, nmos, pmos, contact=True, extra=0, at=None):
        self.nets = {"nmos": nmos, "pmos": pmos}
        self.contact = contact
        self.extra = extra
        self.at = at
        self.x = None


class Gate:
    """One finger position: an NMOS and a PMOS finger on separate gate lines.

    Each head's Metal1 runs from its contact to the channel middle, where the
    NMOS and PMOS heads meet.  ends gives another stopping height for either
    kind, in lower-row nm, so that heads on different nets stay apart.
    """

    def __init__(self, nmos, pmos, pad=0, extra=0, grid=False, at=None, ends=None):
        self.devices = {"nmos": nmos, "pmos": pmos}
        self.pad = pad
        self.extra = extra
        self.grid = grid
        self.at = at
        self.ends = dict(ends or {})
        self.x = None


class Row:
    """An NMOS strip under a PMOS strip in one 3.78 um row, on shared columns."""

    RAILS = {"nmos": "VSS", "pmos": "VDD"}

    def __init__(self, canvas, schematic, items, row=0, start=None):
        self.canvas = canvas
        self.geometry = canvas.geometry
        self.schematic = schematic
        self.items = items
        self.row = row
        self.pads = {"nmos": {}, "pmos": {}}
        self._check_items()
        seen = set()
        for item in items:
            if isinstance(item, Gate):
                item.carries_pad = item.devices["nmos"] not in seen
                seen.add(item.devices["nmos"])
        self._place(start)

    # check against the schematic
    def _check_items(self):
        if not self.items or not isinstance(self.items[0], Diff) or not isinstance(self.items[-1], Diff):
            raise LayoutError(f"{self.canvas.name}: a strip starts and ends with a diffusion column")
        for before, item, after in zip(self.items, self.items[1:], self.items[2:]):
            if isinstance(item, Gate):
                if not (isinstance(before, Diff) and isinstance(after, Diff)):
                    raise LayoutError(f"{self.canvas.name}: gates must alternate with diffusion columns")
                for kind, name in item.devices.items():
                    device = self.schematic.device(name)
                    if device.kind != kind:
                        raise LayoutError(f"{name} is not an {kind} device")
                    sides = {before.nets[kind], after.nets[kind]}
                    if sides != {device.drain, device.source}:
                        raise LayoutError(f"{name}: columns {sorted(sides)} don't match its drain "
                                          f"{device.drain} and source {device.source}")
                    check_finger(self.geometry, kind, device.finger_width, name)
                    grid = self.geometry.grid
                    if device.length % (2 * grid) or device.finger_width % grid:
                        raise LayoutError(f"{name}: length and finger width must be whole numbers of "
                                          f"{2 * grid} and {grid} nm to keep the gate on the grid")
        for kind in ("nmos", "pmos"):
            counts = {}
            for item in self.items:
                if isinstance(item, Gate):
                    counts[item.devices[kind]] = counts.get(item.devices[kind], 0) + 1
            for name, count in counts.items():
                if count != self.schematic.device(name).fingers:
                    raise LayoutError(f"{name}: {count} fingers drawn, {self.schematic.device(name).fingers} in the schematic")

    def length(self, gate):
        return max(self.schematic.device(name).length for name in gate.devices.values())

    def through(self, diff):
        return diff.contact and any(net != self.RAILS[kind] for kind, net in diff.nets.items())

    # columns left to right at the least spacing the rules allow
    def _place(self, start):
        g = self.geometry
        half = g.contact // 2
        clear = g.contact + g.metal1_space
        x = start if start is not None else g.activ_left + half + g.activ_over_contact
        previous = None
        for item in self.items:
            if previous is not None:
                if isinstance(item, Gate):
                    x = previous.x + half + g.contact_to_gate + self.length(item) // 2
                    if self.through(previous) and item.carries_pad:
                        x = max(x, previous.x + clear - item.pad)
                else:
                    x = previous.x + self.length(previous) // 2 + g.contact_to_gate + half
                    if self.through(item) and previous.carries_pad:
                        x = max(x, previous.x + previous.pad + clear)
                x += item.extra
            if item.at is not None:
                if item.at < x:
                    raise LayoutError(f"{self.canvas.name}: column asked at {item.at} nm, least is {x} nm")
                x = item.at
            if isinstance(item, Gate) and item.grid:
                x = math.ceil((x + item.pad) / SITE_WIDTH) * SITE_WIDTH - item.pad
            item.x = x
            previous = item

    @property
    def activ_right(self):
        g = self.geometry
        return self.items[-1].x + g.contact // 2 + g.activ_over_contact

    # drawing
    def draw(self):
        margin = self.geometry.activ_left
        if self.activ_right > self.canvas.width - margin:
            raise LayoutError(f"{self.canvas.name}: strips end at {self.activ_right} nm, past the "
                              f"{self.canvas.width - margin} nm that the rings allow")
        for kind in ("nmos", "pmos"):
            self._draw_strip(kind)

    def _span(self, kind, device):
        g = self.geometry
        width = self.schematic.device(device).finger_width
        if kind == "nmos":
            return g.n_activ_top - width, g.n_activ_top
        return g.p_activ_bottom, g.p_activ_bottom + width

    def _draw_strip(self, kind):
        g = self.geometry
        canvas = self.canvas
        row = self.row
        half = g.contact // 2
        edge = half + g.activ_over_contact
        gates = [(index, item) for index, item in enumerate(self.items) if isinstance(item, Gate)]

        # activ, one rectangle a finger
        for index, gate in gates:
            left, right = self.items[index - 1], self.items[index + 1]
            x0 = left.x - (edge if index == 1 else 0)
            x1 = right.x + (edge if index == len(self.items) - 2 else 0)
            y0, y1 = self._span(kind, gate.devices[kind])
            canvas.box("Activ", x0, y0, x1, y1, row)

        # gate lines up to the head row
        heads = {}
        for index, gate in gates:
            name = gate.devices[kind]
            length = self.schematic.device(name).length
            y0, y1 = self._span(kind, name)
            if kind == "nmos":
                canvas.box("GatPoly", gate.x - length // 2, y0 - g.endcap, gate.x + length // 2, g.n_head_top, row)
            else:
                canvas.box("GatPoly", gate.x - length // 2, g.p_head_bottom, gate.x + length // 2, y1 + g.endcap, row)
            head = heads.setdefault(name, {"left": [], "right": [], "pad": None})
            head["left"].append(gate.x - length // 2)
            head["right"].append(gate.x + length // 2)
            if head["pad"] is None:
                head["pad"] = gate.x + gate.pad
                head["end"] = gate.ends.get(kind, g.channel_middle)

        # heads with one contact each
        for name, head in heads.items():
            pad = head["pad"]
            x0 = min(head["left"] + [pad - half - g.poly_over_contact])
            x1 = max(head["right"] + [pad + half + g.poly_over_contact])
            if kind == "nmos":
                canvas.box("GatPoly", x0, g.n_head_bottom, x1, g.n_head_top, row)
                canvas.box("Cont", pad - half, g.n_pad_bottom, pad + half, g.n_pad_top, row)
                top = max(head["end"], g.n_pad_top + g.metal1_endcap)
                canvas.box("Metal1", pad - half, g.n_pad_bottom - g.metal1_endcap, pad + half, top, row)
            else:
                canvas.box("GatPoly", x0, g.p_head_bottom, x1, g.p_head_top, row)
                canvas.box("Cont", pad - half, g.p_pad_bottom, pad + half, g.p_pad_top, row)
                bottom = min(head["end"], g.p_pad_bottom - g.metal1_endcap)
                canvas.box("Metal1", pad - half, bottom, pad + half, g.p_pad_top + g.metal1_endcap, row)
            self.pads[kind][name] = pad

        # source and drain contacts
        for index, item in enumerate(self.items):
            if not isinstance(item, Diff) or not item.contact:
                continue
            spans = [self._span(kind, self.items[i].devices[kind])
                     for i in (index - 1, index + 1) if 0 <= i < len(self.items)]
            low = max(span[0] for span in spans) + g.activ_over_contact
            high = min(span[1] for span in spans) - g.activ_over_contact
            pitch = g.contact + g.contact_space
            count = (high - low + g.contact_space) // pitch
            if count < 1:
                raise LayoutError(f"{canvas.name}: no room for a contact in column {item.nets[kind]}")
            if kind == "nmos":
                bottoms = [low + k * pitch for k in range(count)]
            else:
                bottoms = [high - g.contact - k * pitch for k in range(count)]
            for bottom in bottoms:
                canvas.box("Cont", item.x - half, bottom, item.x + half, bottom + g.contact, row)
            y0 = min(bottoms) - g.metal1_endcap
            y1 = max(bottoms) + g.contact + g.metal1_endcap
            net = item.nets[kind]
            if net == self.RAILS[kind]:
                if kind == "nmos":
                    y0 = 0
                else:
                    y1 = ROW_HEIGHT
            elif kind == "nmos":
                y1 = g.channel_middle
            else:
                y0 = g.channel_middle
            canvas.box("Metal1", item.x - half, y0, item.x + half, y1, row)

        # PMOS implant
        if kind == "pmos":
            x0 = min(self.items[0].x - edge - g.psd_over_pactiv_nwell, g.p_psd_left)
            x1 = max(self.activ_right + g.psd_over_pactiv_nwell, self.canvas.width - g.p_psd_left)
            canvas.box("pSD", x0, g.p_psd_bottom, x1, g.p_psd_top, row)
