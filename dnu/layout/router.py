"""Channel router for stubbed rows"""

import math

from .frame import RAIL_WIDTH, ROW_HEIGHT, LayoutError
from .wiring import via1_across

# Metal2 track pitch of the block's router, in x and y from the origin
# (make_tracks.tcl of the ihp-sg13g2 platform in OpenROAD-flow-scripts)
TRACK_PITCH = 420

# tries of the track search before it counts as undecided
SEARCH_LIMIT = 20000


class Route:
    """Tracks, risers and pins that the router chose, ready to draw."""

    def __init__(self):
        self.tracks = {}
        self.spans = {}
        self.risers = {}
        self.direct = {}
        self.stubs = {}
        self.pins = {}

    def crossings(self):
        return sorted(self.risers)


class Router:
    """Joins every net's terminals on horizontal Metal2 trunks.

    Each terminal rises or falls on its own Metal1 stub to its net's track,
    where a Via1 joins it to the trunk.  A net with terminals in both rows
    crosses the middle rail on one vertical Metal2 riser.  Tracks are given to
    nets by a bounded search, so that a net is drawn whole or not at all.
    """

    def __init__(self, geometry, terminals, pins=None):
        g = geometry
        self.geometry = g
        self.terminals = terminals
        self.pins = dict(pins or {})
        self.landing = g.via1 // 2 + g.metal1_over_via1
        self.landing_side = g.via1 // 2 + g.metal1_beside_via1
        self.pad = g.via1 // 2 + g.metal2_over_via1
        self.m1_space = g.metal1_space
        self.m2_space = g.rules.nm("Mn_b")
        self.m2_half = g.metal2_width // 2
        self.least_m1 = g.grid_up(g.rules.um("M1_d") * 1e6 / g.metal1_width)
        self.least_m2 = g.grid_up(g.rules.um("Mn_d") * 1e6 / g.metal2_width)
        self.riser_gap = g.metal2_width + self.m2_space
        self.column = self.m2_half + self.m2_space
        self.tracks = self._tracks()

    # tracks whose via landing keeps M1.b to both rails
    def _tracks(self):
        rail = RAIL_WIDTH // 2
        tracks = []
        for k in range(1, ROW_HEIGHT // TRACK_PITCH + 1):
            y = k * TRACK_PITCH
            if y - self.landing - self.m1_space >= rail and y + self.landing + self.m1_space <= ROW_HEIGHT - rail:
                tracks.append(y)
        return tracks

    def fixed(self, rail_metal):
        self.rail_top, self.rail_bottom = rail_metal
        return self

    # Metal1 extent of a stub from its terminal to a via on track y
    def extent(self, terminal, y):
        bottom = min(terminal.bottom, y - self.landing)
        top = max(terminal.top, y + self.landing)
        short = self.least_m1 - (top - bottom)
        if short > 0:
            if y >= (terminal.bottom + terminal.top) / 2:
                top += short
            else:
                bottom -= short
        return bottom, top

    def allowed(self, terminal, y):
        bottom, top = self.extent(terminal, y)
        own_diff = terminal.role == "diff"
        floor = RAIL_WIDTH // 2 if (own_diff and terminal.kind == "nmos") else self.rail_top
        ceiling = ROW_HEIGHT - RAIL_WIDTH // 2 if (own_diff and terminal.kind == "pmos") else self.rail_bottom
        return bottom >= floor + self.m1_space and top <= ceiling - self.m1_space

    def route(self):
        route = Route()
        nets = {}
        for terminal in self.terminals:
            nets.setdefault(terminal.net, []).append(terminal)
        rows = sorted({terminal.row for terminal in self.terminals})
        crossing = sorted(net for net, found in nets.items() if len({t.row for t in found}) > 1)

        # nets held in one stub column stay on Metal1
        for net, found in sorted(nets.items()):
            if net in crossing:
                continue
            if len(found) < 2:
                raise LayoutError(f"net {net} has a single terminal, nothing to join")
            if len({t.x for t in found}) == 1 and len({t.kind for t in found}) == len(found):
                route.direct[net] = found

        # risers, least trunk growth first, then leftmost
        for net in crossing:
            found = nets[net]
            spans = {row: (min(t.x for t in found if t.row == row), max(t.x for t in found if t.row == row))
                     for row in rows}
            best = None
            for x in sorted({t.x for t in found}):
                if any(abs(x - other) < self.riser_gap for other in route.risers.values()):
                    continue
                if any(abs(x - px) < self.column + self.m2_half for name, (_, px) in self.pins.items() if name != net):
                    continue
                growth = sum(max(0, low - x) + max(0, x - high) for low, high in spans.values())
                if best is None or growth < best[0]:
                    best = (growth, x)
            if best is None:
                raise LayoutError(f"net {net}: no room for a riser across the middle rail")
            route.risers[net] = best[1]

        for row in rows:
            self._route_row(route, row, nets)
        self._check_pins(route)
        return route

    def _route_row(self, route, row, nets):
        members = {}
        for net, found in nets.items():
            here = [t for t in found if t.row == row]
            if here and net not in route.direct:
                members[net] = here

        # trunk spans with via pads and risers, at least Mn.d long
        spans = {}
        for net, found in members.items():
            low = min(t.x for t in found) - self.pad
            high = max(t.x for t in found) + self.pad
            if net in route.risers:
                low = min(low, route.risers[net] - self.m2_half)
                high = max(high, route.risers[net] + self.m2_half)
            short = self.least_m2 - (high - low)
            if short > 0:
                low -= short // 2 + short % 2
                high += short // 2
            spans[net] = (low, high)

        # tracks every stub of a net can reach
        choices = {}
        for net, found in members.items():
            usable = [y for y in self.tracks if all(self.allowed(t, y) for t in found)]
            centre = sum(t.bottom + t.top for t in found) / (2 * len(found))
            usable.sort(key=lambda y: (abs(y - centre), y))
            if not usable:
                raise LayoutError(f"net {net} in row {row}: no track that all its stubs reach")
            choices[net] = usable

        # stubs in one column: the NMOS stub must end below the PMOS stub
        pairs = []
        columns = {}
        for net, found in members.items():
            for t in found:
                columns.setdefault(t.x, []).append(t)
        for x, found in columns.items():
            for low in found:
                for high in found:
                    if low.net != high.net and low.kind == "nmos" and high.kind == "pmos":
                        pairs.append((low, high))

        # a riser passes every trunk near it from above
        under = []
        for net, x in route.risers.items():
            if net not in members:
                continue
            for other, (low, high) in spans.items():
                if other != net and high > x - self.column - self.m2_half and low < x + self.column + self.m2_half:
                    under.append((other, net))

        order = sorted(members, key=lambda net: (len(choices[net]), spans[net][0], net))
        assigned = {}
        count = [0]

        def fits(net, y):
            low, high = spans[net]
            for other, track in assigned.items():
                if track == y:
                    a, b = spans[other]
                    if high + self.m2_space > a and b + self.m2_space > low:
                        return False
            for below, above in under:
                if net in (below, above):
                    other = above if net == below else below
                    if other in assigned:
                        yb = y if net == below else assigned[other]
                        ya = assigned[other] if net == below else y
                        if yb >= ya:
                            return False
            for low_t, high_t in pairs:
                if net in (low_t.net, high_t.net):
                    other = high_t.net if net == low_t.net else low_t.net
                    if other in assigned:
                        yl = y if net == low_t.net else assigned[other]
                        yh = assigned[other] if net == low_t.net else y
                        if self.extent(low_t, yl)[1] + self.m1_space > self.extent(high_t, yh)[0]:
                            return False
            return True

        def search(index):
            if index == len(order):
                return True
            count[0] += 1
            if count[0] > SEARCH_LIMIT:
                raise LayoutError(f"row {row}: track search undecided after {SEARCH_LIMIT} tries")
            net = order[index]
            for y in choices[net]:
                if fits(net, y):
                    assigned[net] = y
                    if search(index + 1):
                        return True
                    del assigned[net]
            return False

        if not search(0):
            raise LayoutError(f"row {row}: nets {sorted(members)} don't fit on tracks {self.tracks}")
        for net, y in assigned.items():
            route.tracks[(row, net)] = y
            route.spans[(row, net)] = spans[net]
            route.stubs[(row, net)] = members[net]

    # a pin's column in its own row stays clear of other nets' Metal2
    def _check_pins(self, route):
        for net, (row, x) in self.pins.items():
            for (other_row, other), (low, high) in route.spans.items():
                if other_row == row and other != net and high > x - self.column and low < x + self.column:
                    raise LayoutError(f"pin {net}: Metal2 of {other} in its column at x = {x} nm")
            for other, riser in route.risers.items():
                if other != net and abs(riser - x) < self.column + self.m2_half:
                    raise LayoutError(f"pin {net}: riser of {other} in its column at x = {x} nm")
            route.pins[net] = (row, x)


def draw_route(canvas, router, route):
    """Stubs, vias, trunks and risers of a finished route."""
    half = canvas.geometry.metal1_width // 2

    # direct nets on one Metal1 column
    for net, found in route.direct.items():
        x = found[0].x
        bottom = min(t.bottom for t in found)
        top = max(t.top for t in found)
        canvas.box("Metal1", x - half, bottom, x + half, top, found[0].row)

    # stubs and vias
    for (row, net), y in sorted(route.tracks.items()):
        for terminal in route.stubs[(row, net)]:
            bottom, top = router.extent(terminal, y)
            canvas.box("Metal1", terminal.x - half, bottom, terminal.x + half, top, row)
            via1_across(canvas, terminal.x, y, row)
        low, high = route.spans[(row, net)]
        canvas.box("Metal2", low, y - router.m2_half, high, y + router.m2_half, row)

    # risers across the middle rail
    for net, x in sorted(route.risers.items()):
        ends = [canvas.flip(route.tracks[(row, net)], row) for row in (0, 1)]
        canvas.box("Metal2", x - router.m2_half, min(ends) - router.m2_half,
                   x + router.m2_half, max(ends) + router.m2_half)
    return route


def cell_width(geometry, rows, site):
    right = max(row.activ_right for row in rows) + geometry.activ_left
    return int(math.ceil(right / site) * site)
