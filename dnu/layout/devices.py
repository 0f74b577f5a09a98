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

    def __init__(self, nmos, pmos, contact=True, extra=0, at=None, grid=False):
        self.nets = {"nmos": nmos, "pmos": pmos}
        self.contact = contact
        self.extra = extra
        self.at = at
        self.grid = grid
        self.x = None


class Bar:
    """An inner ring segment between two regions of a row.

    The p+ bar joins the VSS tie to the p+ ring segment and the n+ bar joins
    the VDD tie to the n+ ring segment.  x is the left edge of both bars.
    """

    def __init__(self):
        self.at = None
        self.x = None


class Gate:
    """One finger position: an NMOS and a PMOS finger on separate gate lines.

    Each head's Metal1 runs from its contact to the channel middle, where the
    NMOS and PMOS heads meet.  ends gives another stopping height for either
    kind, in lower-row nm, so that heads on different nets stay apart.
    """

    def __init__(self, nmos, pmos, pad=0, extra=0, grid=False, at=None, ends=None):
        if nmos is None and pmos is None:
            raise LayoutError("a gate column needs an NMOS or a PMOS finger")
        self.devices = {"nmos": nmos, "pmos": pmos}
        self.pad = pad
        self.extra = extra
        self.grid = grid
        self.at = at
        self.ends = dict(ends or {})
        self.x = None


class Row:
    """NMOS strips under PMOS strips in one 3.78 um row, on shared columns.

    Two diffusion columns in a row make a diffusion break, and a Bar between
    two columns starts a new ringed region.  With stubs set, fingers hug the
    rails, each head and each contacted signal column gets its own Metal1 stub
    position (a slot) at least one stub pitch from the next, and the wiring is
    left to the router, which reads the slots from terminals.
    """

    RAILS = {"nmos": "VSS", "pmos": "VDD"}

    def __init__(self, canvas, schematic, items, row=0, start=None, stubs=False):
        self.canvas = canvas
        self.geometry = canvas.geometry
        self.schematic = schematic
        self.items = items
        self.row = row
        self.stubs = stubs
        self.pads = {"nmos": {}, "pmos": {}}
        self.terminals = []
        self.rails = []
        self._check_items()
        seen = set()
        for item in items:
            if isinstance(item, Gate):
                item.carries_pad = item.devices["nmos"] not in seen
                seen.add(item.devices["nmos"])
        self._group()
        if stubs:
            self._place_slots(start)
        else:
            self._place(start)

    # check against the schematic
    def _check_items(self):
        if not self.items or not isinstance(self.items[0], Diff) or not isinstance(self.items[-1], Diff):
            raise LayoutError(f"{self.canvas.name}: a strip starts and ends with a diffusion column")
        for before, item, after in zip(self.items, self.items[1:], self.items[2:]):
            if isinstance(item, (Gate, Bar)) and not (isinstance(before, Diff) and isinstance(after, Diff)):
                raise LayoutError(f"{self.canvas.name}: gates and bars must stand between diffusion columns")
            if not isinstance(item, Gate):
                continue
            for kind, name in item.devices.items():
                if name is None:
                    continue
                device = self.schematic.device(name)
                if device.kind != kind:
                    raise LayoutError(f"{name} is not an {kind} device")
                sides = {before.nets[kind], after.nets[kind]}
                if sides != {device.drain, device.source}:
                    raise LayoutError(f"{name}: columns {sorted(sides, key=str)} don't match its drain "
                                      f"{device.drain} and source {device.source}")
                check_finger(self.geometry, kind, device.finger_width, name)
                grid = self.geometry.grid
                if device.length % (2 * grid) or device.finger_width % grid:
                    raise LayoutError(f"{name}: length and finger width must be whole numbers of "
                                      f"{2 * grid} and {grid} nm to keep the gate on the grid")
        if not self.stubs:
            check_fingers(self.schematic, [self.items], every=False)

    # gate columns that share one head: neighbours with the same devices
    def _group(self):
        previous = None
        for index, item in enumerate(self.items):
            if not isinstance(item, Gate):
                continue
            joined = (previous is not None and index - previous == 2
                      and self.items[previous].devices == item.devices)
            item.first = self.items[previous].first if joined else item
            previous = index

    def length(self, gate):
        return max(self.schematic.device(name).length for name in gate.devices.values() if name is not None)

    def through(self, diff):
        return diff.contact and any(net != self.RAILS[kind] for kind, net in diff.nets.items())

    def slotted(self, diff):
        return diff.contact and any(net not in (None, self.RAILS[kind]) for kind, net in diff.nets.items())

    @property
    def slot_pitch(self):
        g = self.geometry
        return g.via1 // 2 + g.metal1_beside_via1 + g.metal1_width // 2 + g.metal1_space

    @property
    def bar_margin(self):
        """Implant of a bar past its Activ, so that the implant keeps pSD.a and the notch pSD.b."""
        g = self.geometry
        return max(g.psd_over_pactiv, g.psd_to_nactiv_nwell, g.grid_up((g.psd_width - g.activ_min) / 2))

    @property
    def bar_gap(self):
        """Least space from a bar's Activ to the Activ of a device column."""
        g = self.geometry
        return max(self.bar_margin + g.psd_to_nactiv, self.bar_margin + g.psd_over_pactiv_nwell, g.activ_space)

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
                    x = max(x, previous.x + self._pad_clearance(previous, item))
                    if self.through(previous) and item.carries_pad:
                        x = max(x, previous.x + clear - item.pad)
                else:
                    x = previous.x + self.length(previous) // 2 + g.contact_to_gate + half
                    x = max(x, previous.x + self._pad_clearance(item, previous))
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

    def _place_slots(self, start):
        g = self.geometry
        half = g.contact // 2
        edge = half + g.activ_over_contact
        head_half = half + g.poly_over_contact
        pitch = self.slot_pitch
        x = start if start is not None else g.activ_left + edge
        last_slot = -10 ** 9
        head_floor = -10 ** 9
        group_right = None
        previous = None
        for item in self.items:
            if isinstance(item, Diff):
                if isinstance(previous, Gate):
                    x = previous.x + self.length(previous) // 2 + g.contact_to_gate + half
                    x = max(x, previous.x + self._pad_clearance(item, previous))
                elif isinstance(previous, Diff):
                    x = previous.x + 2 * edge + g.activ_space
                elif isinstance(previous, Bar):
                    x = previous.x + g.activ_min + self.bar_gap + edge
                # Rail columns keep a stub pitch from heads too, so that a head's
                # stub may drop to the via track over the diffusion.
                if self.slotted(item) or item.contact:
                    x = max(x, last_slot + pitch, getattr(item, "slot_min", x))
                    if item.grid:
                        x = math.ceil(x / SITE_WIDTH) * SITE_WIDTH
                    last_slot = x
                if group_right is not None and not isinstance(previous, Gate):
                    head_floor, group_right = group_right + g.endcap, None
            elif isinstance(item, Bar):
                if group_right is not None:
                    head_floor, group_right = group_right + g.endcap, None
                x = max(previous.x + edge + self.bar_gap, head_floor - g.endcap + g.poly_to_activ)
                head_floor = x + g.activ_min + g.poly_to_activ
            else:
                length = self.length(item)
                x = previous.x + half + g.contact_to_gate + length // 2
                x = max(x, previous.x + self._pad_clearance(previous, item))
                if item.first is item:
                    if group_right is not None:
                        head_floor = group_right + g.endcap
                    x = max(x, head_floor + length // 2)
                    pad = max(last_slot + pitch, head_floor + head_half, previous.x, getattr(item, "slot_min", 0))
                    if item.grid:
                        pad = math.ceil(pad / SITE_WIDTH) * SITE_WIDTH
                    item.pad = pad - x
                    last_slot = pad
                    group_right = max(x + length // 2, pad + head_half)
                else:
                    group_right = max(group_right, x + length // 2)
            if item.at is not None:
                if item.at < x:
                    raise LayoutError(f"{self.canvas.name}: column asked at {item.at} nm, least is {x} nm")
                x = item.at
            item.x = x
            previous = item

    @property
    def activ_right(self):
        g = self.geometry
        return self.items[-1].x + g.contact // 2 + g.activ_over_contact

    @property
    def bars(self):
        return [item.x for item in self.items if isinstance(item, Bar)]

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
        if self.stubs:
            if kind == "nmos":
                return g.n_activ_floor, g.n_activ_floor + width
            return g.p_activ_ceiling - width, g.p_activ_ceiling
        if kind == "nmos":
            return g.n_activ_top - width, g.n_activ_top
        return g.p_activ_bottom, g.p_activ_bottom + width

    def _pad_span(self, kind, device):
        """Span of Activ at a contacted column beside a finger.

        A finger narrower than a contact needs gets a pad of that width at
        the column, on the edge that the finger keeps.
        """
        g = self.geometry
        y0, y1 = self._span(kind, device)
        need = g.contact + 2 * g.activ_over_contact
        if y1 - y0 >= need:
            return y0, y1
        if (kind == "nmos") != self.stubs:
            return y1 - need, y1
        return y0, y0 + need

    def _pad_clearance(self, column, gate):
        """Least distance from a column to a gate whose narrow finger needs a pad in it."""
        g = self.geometry
        edge = g.contact // 2 + g.activ_over_contact
        least = 0
        for kind, name in gate.devices.items():
            if name is None or not column.contact or column.nets[kind] is None:
                continue
            if self._pad_span(kind, name) != self._span(kind, name):
                least = max(least, edge + g.activ_extension + self.schematic.device(name).length // 2)
        return least

    def _has(self, index, kind):
        return 0 <= index < len(self.items) and isinstance(self.items[index], Gate) \
            and self.items[index].devices[kind] is not None

    def _draw_strip(self, kind):
        g = self.geometry
        canvas = self.canvas
        row = self.row
        half = g.contact // 2
        edge = half + g.activ_over_contact
        gates = [(index, item) for index, item in enumerate(self.items)
                 if isinstance(item, Gate) and item.devices[kind] is not None]

        # activ, one rectangle a finger
        for index, gate in gates:
            left, right = self.items[index - 1], self.items[index + 1]
            x0 = left.x - (0 if self._has(index - 2, kind) else edge)
            x1 = right.x + (0 if self._has(index + 2, kind) else edge)
            y0, y1 = self._span(kind, gate.devices[kind])

            # A finger wider than its neighbour across a shared column
            # leaves a step in the Activ there, which must keep Act.c from
            # its own gate, so that finger's Activ runs on past the column.
            half_length = self.schematic.device(gate.devices[kind]).length // 2
            for side, step in ((-2, -1), (2, 1)):
                if self._has(index + side, kind):
                    other = self._span(kind, self.items[index + side].devices[kind])
                    if other[0] > y0 or other[1] < y1:
                        reach = gate.x + step * (half_length + g.activ_extension)
                        x0, x1 = (min(x0, reach), x1) if step < 0 else (x0, max(x1, reach))
            canvas.box("Activ", x0, y0, x1, y1, row)

            # pads for the contacts beside a narrow finger
            # The pad's edge must stay Act.c from the gate, because the
            # narrow neck is the drain and source extension there.
            pad = self._pad_span(kind, gate.devices[kind])
            if pad == (y0, y1):
                continue
            half_length = self.schematic.device(gate.devices[kind]).length // 2
            for column, step in ((self.items[index - 1], -1), (self.items[index + 1], 1)):
                if not column.contact or column.nets[kind] is None:
                    continue
                reach = step * (column.x - step * edge - gate.x) - half_length
                if reach < g.activ_extension:
                    raise LayoutError(f"{canvas.name}: contact pad of {gate.devices[kind]} in column "
                                      f"{column.nets[kind]} is {reach} nm from the gate, Act.c asks "
                                      f"{g.activ_extension} nm")
                canvas.box("Activ", column.x - edge, pad[0], column.x + edge, pad[1], row)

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
            key = id(gate.first) if self.stubs else name
            head = heads.setdefault(key, {"left": [], "right": [], "pad": None, "name": name})
            head["left"].append(gate.x - length // 2)
            head["right"].append(gate.x + length // 2)
            if head["pad"] is None:
                head["pad"] = gate.x + gate.pad
                head["end"] = gate.ends.get(kind, g.channel_middle)

        # heads with one contact each
        for head in heads.values():
            name, pad = head["name"], head["pad"]
            x0 = min(head["left"] + [pad - half - g.poly_over_contact])
            x1 = max(head["right"] + [pad + half + g.poly_over_contact])
            if kind == "nmos":
                canvas.box("GatPoly", x0, g.n_head_bottom, x1, g.n_head_top, row)
                canvas.box("Cont", pad - half, g.n_pad_bottom, pad + half, g.n_pad_top, row)
                top = max(head["end"], g.n_pad_top + g.metal1_endcap)
                bottom = g.n_pad_bottom - g.metal1_endcap
                if self.stubs:
                    top = g.n_pad_top + g.metal1_endcap
                canvas.box("Metal1", pad - half, bottom, pad + half, top, row)
            else:
                canvas.box("GatPoly", x0, g.p_head_bottom, x1, g.p_head_top, row)
                canvas.box("Cont", pad - half, g.p_pad_bottom, pad + half, g.p_pad_top, row)
                bottom = min(head["end"], g.p_pad_bottom - g.metal1_endcap)
                top = g.p_pad_top + g.metal1_endcap
                if self.stubs:
                    bottom = g.p_pad_bottom - g.metal1_endcap
                canvas.box("Metal1", pad - half, bottom, pad + half, top, row)
            self.pads[kind].setdefault(name, pad)
            if self.stubs:
                net = self.schematic.device(name).gate
                self.terminals.append(Terminal(pad, kind, net, "head", bottom, top, self.row))

        # source and drain contacts
        for index, item in enumerate(self.items):
            if not isinstance(item, Diff) or not item.contact or item.nets[kind] is None:
                continue
            spans = [self._pad_span(kind, self.items[i].devices[kind])
                     for i in (index - 1, index + 1) if self._has(i, kind)]
            if not spans:
                raise LayoutError(f"{canvas.name}: column {item.nets[kind]} has no {kind} finger beside it")
            low = max(span[0] for span in spans) + g.activ_over_contact
            high = min(span[1] for span in spans) - g.activ_over_contact
            pitch = g.contact + g.contact_space
            count = (high - low + g.contact_space) // pitch
            net = item.nets[kind]
            # One contact on a rail column with stubs, to keep its Metal1 clear of
            # the head-row stubs beside it.
            if self.stubs and net == self.RAILS[kind]:
                count = min(count, 1)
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
            if net == self.RAILS[kind]:
                if kind == "nmos":
                    y0 = 0
                else:
                    y1 = ROW_HEIGHT
                if self.stubs:
                    self.rails.append((item.x, y0, y1))
            elif self.stubs:
                self.terminals.append(Terminal(item.x, kind, net, "diff", y0, y1, self.row))
            elif kind == "nmos":
                y1 = g.channel_middle
            else:
                y0 = g.channel_middle
            canvas.box("Metal1", item.x - half, y0, item.x + half, y1, row)

        # PMOS implant, one band a region
        if kind == "pmos":
            if not self.stubs:
                x0 = min(self.items[0].x - edge - g.psd_over_pactiv_nwell, g.p_psd_left)
                x1 = max(self.activ_right + g.psd_over_pactiv_nwell, self.canvas.width - g.p_psd_left)
                canvas.box("pSD", x0, g.p_psd_bottom, x1, g.p_psd_top, row)
                return
            edges = [g.p_psd_left]
            for bar in self.bars:
                edges += [bar - self.bar_margin, bar + g.activ_min + self.bar_margin]
            edges.append(self.canvas.width - g.p_psd_left)
            for x0, x1 in zip(edges[::2], edges[1::2]):
                canvas.box("pSD", x0, g.p_psd_bottom, x1, g.p_psd_top, row)


def check_fingers(schematic, strips, every=True):
    """Finger counts drawn in the given item lists against the schematic.

    With every set, each device of the schematic must be drawn.
    """
    counts = {}
    for items in strips:
        for item in items:
            if isinstance(item, Gate):
                for name in item.devices.values():
                    if name is not None:
                        counts[name] = counts.get(name, 0) + 1
    for name, count in counts.items():
        if count != schematic.device(name).fingers:
            raise LayoutError(f"{name}: {count} fingers drawn, {schematic.device(name).fingers} in the schematic")
    if every:
        missing = sorted(set(schematic.devices) - set(counts))
        if missing:
            raise LayoutError(f"devices {missing} are not drawn")
    return counts


class Terminal:
    """A head contact or a contacted signal column, where a Metal1 stub starts."""

    def __init__(self, x, kind, net, role, bottom, top, row):
        self.x, self.kind, self.net, self.role = x, kind, net, role
        self.bottom, self.top, self.row = bottom, top, row

    def __repr__(self):
        return f"Terminal({self.net} {self.kind} {self.role} x={self.x} row={self.row})"
