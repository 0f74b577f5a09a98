"""Channel router for stubbed rows"""

import math

from .frame import RAIL_WIDTH, ROW_HEIGHT, LayoutError
from .wiring import via1_across

# Metal2 track pitch of the block's router, in x and y from the origin
# (make_tracks.tcl of the ihp-sg13g2 platform in OpenROAD-flow-scripts)
TRACK_PITCH = 420

# tries of the track and riser searches before they count as undecided
SEARCH_LIMIT = 1500
RISER_LIMIT = 400


def base(net):
    """Net of a trunk, which may be one of two trunks of the net."""
    return net.split("#")[0]


class Route:
    """Tracks, risers and pins that the router chose, ready to draw."""

    def __init__(self):
        self.tracks = {}
        self.spans = {}
        self.risers = {}
        self.blocks = {}
        self.bars = {}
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

    def __init__(self, geometry, terminals, pins=None, rails=None):
        g = geometry
        self.geometry = g
        self.terminals = terminals
        self.pins = dict(pins or {})
        self.landing = g.via1 // 2 + g.metal1_over_via1
        self.landing_side = g.via1 // 2 + g.metal1_beside_via1
        self.pad = g.via1 // 2 + g.metal2_over_via1
        self.m1_space = g.metal1_space
        self.m1_half = g.metal1_width // 2
        self.m2_space = g.rules.nm("Mn_b")
        self.m2_half = g.metal2_width // 2
        self.least_m1 = g.grid_up(g.rules.um("M1_d") * 1e6 / g.metal1_width)
        self.least_m2 = g.grid_up(g.rules.um("Mn_d") * 1e6 / g.metal2_width)
        self.riser_gap = g.metal2_width + self.m2_space
        self.column = self.m2_half + self.m2_space
        self.clearance = self.landing_side + g.metal1_width // 2 + self.m1_space
        self.rails = dict(rails or {})
        self.tracks = self._tracks()
        self.deep = self._deep()
        below = [y for y in self.tracks if y < g.channel_middle]
        above = [y for y in self.tracks if y > g.channel_middle]
        self.level = (below[-1] + above[0]) // 2 if below and above else None

    # tracks whose via landing keeps M1.b to both rails
    def _tracks(self):
        rail = RAIL_WIDTH // 2
        tracks = []
        for k in range(1, ROW_HEIGHT // TRACK_PITCH + 1):
            y = k * TRACK_PITCH
            if y - self.landing - self.m1_space >= rail and y + self.landing + self.m1_space <= ROW_HEIGHT - rail:
                tracks.append(y)
        return tracks

    # Metal2 tracks between a rail and the nearest via track, reached by a jog
    def _deep(self):
        deep = {}
        below = self.tracks[0] - TRACK_PITCH
        above = self.tracks[-1] + TRACK_PITCH
        if below - self.m2_half > 0:
            deep["nmos"] = (below, self.tracks[0])
        if above + self.m2_half < ROW_HEIGHT:
            deep["pmos"] = (above, self.tracks[-1])
        return deep

    def via_y(self, y):
        for track, via in self.deep.values():
            if y == track:
                return via
        return y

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
        """True where a stub to a via at y keeps M1.b to the rails and the rail columns."""
        bottom, top = self.extent(terminal, y)
        rail = RAIL_WIDTH // 2
        if bottom < rail + self.m1_space or top > ROW_HEIGHT - rail - self.m1_space:
            return False
        for x, low, high in self.rails.get(terminal.row, []):
            if abs(x - terminal.x) < self.clearance:
                if top + self.m1_space > low and high + self.m1_space > bottom:
                    return False
        return True

    def route(self):
        route = Route()
        nets = {}
        for terminal in self.terminals:
            nets.setdefault(terminal.net, []).append(terminal)
        rows = sorted({terminal.row for terminal in self.terminals})
        crossing = sorted(net for net, found in nets.items() if len({t.row for t in found}) > 1)

        # nets held in one stub column stay on Metal1
        for net, found in sorted(nets.items()):
            if len(found) < 2:
                raise LayoutError(f"net {net} has a single terminal, nothing to join")
            for row in rows:
                here = [t for t in found if t.row == row]
                if here and len({t.x for t in here}) == 1 and len({t.kind for t in here}) == len(here):
                    if len(here) > 1 or net in crossing:
                        route.direct[(row, net)] = here

        self._risers(route, nets, crossing, rows)
        for row in rows:
            self._route_row(route, row, nets)
        self._check_pins(route)
        return route

    # landing of a riser on a PMOS stub: the highest via track it reaches
    def landing_of(self, terminal):
        if terminal.kind != "pmos" or "pmos" not in self.deep:
            return None
        usable = [y for y in self.tracks if self.allowed(terminal, y)]
        return max(usable) if usable else None

    def _riser_blocks(self, ends, cross, levels):
        """Metal2 a riser takes on each row's tracks, as (row, y, low, high).

        Each landing rises to its row's level, runs along that track to the
        crossing point and rises there across the middle rail.
        """
        blocks = []
        for row, (x, y) in ends.items():
            level = levels[row]
            blocks.append((row, y, x - self.pad, x + self.pad))
            for track in self.tracks + [self.deep["pmos"][0]]:
                if y < track < level:
                    blocks.append((row, track, x - self.m2_half, x + self.m2_half))
                if track > level:
                    blocks.append((row, track, cross - self.m2_half, cross + self.m2_half))
            low, high = min(x, cross) - self.m2_half, max(x, cross) + self.m2_half
            short = self.least_m2 - (high - low) if x != cross else 0
            if short > 0:
                low, high = low - short // 2 - short % 2, high + short // 2
            blocks.append((row, level, low, high))
        return blocks

    def _levels(self, y):
        """Tracks a riser may run along in a row: beside the middle rail or a via track above its landing."""
        return [self.deep["pmos"][0]] + [track for track in reversed(self.tracks) if track >= y]

    def _clash(self, first, second):
        return any(a[0] == b[0] and a[1] == b[1] and a[3] + self.m2_space > b[2] and b[3] + self.m2_space > a[2]
                   for a in first for b in second)

    def _risers(self, route, nets, crossing, rows):
        """Each crossing net lands on a PMOS stub in both rows and joins the two
        landings on the Metal2 track next to the middle rail of one row."""
        if not crossing:
            return
        if len(rows) != 2 or "pmos" not in self.deep:
            raise LayoutError("risers need two rows and a Metal2 track beside the middle rail")
        options = {}
        for net in crossing:
            ends = {row: [] for row in rows}
            for t in nets[net]:
                y = self.landing_of(t)
                if y is not None:
                    ends[t.row].append((t.x, y, t))
            found = []
            pinned = [px for name, (_, px) in self.pins.items() if name != net]
            for x0, y0, t0 in ends[rows[0]]:
                for x1, y1, t1 in ends[rows[1]]:
                    crosses = sorted({x0, x1, self.geometry.grid_up((x0 + x1) / 2)})
                    for cross in crosses:
                        if any(abs(cross - px) < self.column + self.m2_half for px in pinned):
                            continue
                        point = {rows[0]: (x0, y0), rows[1]: (x1, y1)}
                        for level0 in self._levels(y0):
                            for level1 in self._levels(y1):
                                levels = {rows[0]: level0, rows[1]: level1}
                                found.append((abs(x0 - x1), -level0 - level1, x0, x1, cross, point, (t0, t1), levels))
            found.sort(key=lambda option: option[:5])
            found = [option + (self._riser_blocks(option[5], option[4], option[7]),) for option in found]
            if not found:
                raise LayoutError(f"net {net}: no PMOS stub to land a riser on in both rows")
            options[net] = found

        chosen = {}
        count = [0]
        hardest = sorted(crossing, key=lambda net: (-options[net][0][0], net))

        def place(index):
            if index == len(hardest):
                return True
            count[0] += 1
            if count[0] > RISER_LIMIT:
                raise LayoutError(f"riser search undecided after {RISER_LIMIT} tries")
            net = hardest[index]
            for option in usable(net):
                chosen[net] = option
                if all(usable(other, first=True) for other in hardest[index + 1:]) and place(index + 1):
                    return True
                del chosen[net]
            return False

        # options of a net that agree with the risers chosen so far
        def usable(net, first=False):
            found = []
            for option in options[net]:
                if any(abs(option[4] - other[4]) < self.riser_gap for other in chosen.values()):
                    continue
                if any(self._clash(option[-1], other[-1]) for other in chosen.values()):
                    continue
                found.append(option)
                if first:
                    break
            return found

        if not place(0):
            raise LayoutError(f"nets {crossing}: risers don't fit beside the middle rail")
        for net, option in chosen.items():
            route.risers[net] = {"ends": option[5], "cross": option[4], "landed": option[6], "levels": option[7]}
            route.blocks[net] = option[-1]

    def _route_row(self, route, row, nets):
        members = {}
        for net, found in nets.items():
            here = [t for t in found if t.row == row]
            if here and (row, net) not in route.direct:
                members[net] = here

        # A net of four or more stub columns runs on two trunks, which may take
        # different tracks and meet on the stub of its middle column.
        for net in list(members):
            xs = sorted({t.x for t in members[net]})
            if len(xs) >= 4:
                middle = xs[len(xs) // 2]
                found = members.pop(net)
                members[f"{net}#0"] = [t for t in found if t.x <= middle]
                members[f"{net}#1"] = [t for t in found if t.x >= middle]

        # trunk spans with via pads, at least Mn.d long
        spans = {}
        for net, found in members.items():
            low = min(t.x for t in found) - self.pad
            high = max(t.x for t in found) + self.pad
            short = self.least_m2 - (high - low)
            if short > 0:
                low -= short // 2 + short % 2
                high += short // 2
            spans[net] = (low, high)
        blocked = [(net, block) for net, blocks in route.blocks.items() for block in blocks if block[0] == row]

        # tracks every stub of a net can reach
        choices = {}
        for net, found in members.items():
            usable = [y for y in self.tracks if all(self.allowed(t, y) for t in found)]
            kinds = {t.kind for t in found}
            if len(kinds) == 1 and all(t.role == "diff" for t in found) and kinds <= set(self.deep) \
                    and base(net) not in route.risers:
                track, via = self.deep[kinds.pop()]
                if via in usable:
                    usable.append(track)
            centre = sum(t.bottom + t.top for t in found) / (2 * len(found))
            usable.sort(key=lambda y: (y not in self.tracks, abs(y - centre), y))
            if not usable:
                raise LayoutError(f"net {net} in row {row}: no track that all its stubs reach")
            choices[net] = usable

        # A net whose stub columns follow one another, with no other net's
        # column between them, joins on a Metal1 bar at the channel height
        # instead of a Metal2 trunk.
        slots = sorted({t.x for found in nets.values() for t in found if t.row == row})
        flat = {}
        for net, found in members.items():
            xs = sorted({t.x for t in found})
            first, last = slots.index(xs[0]), slots.index(xs[-1])
            if last - first + 1 == len(xs) and base(net) not in route.risers:
                bars = [y for y in choices[net] if y in self.tracks and self._bar_clear(row, xs[0], xs[-1], y)]
                if bars:
                    flat[net] = (xs[0] - self.m1_half, xs[-1] + self.m1_half)
                    choices[net] = bars

        # Any other net may run on a Metal1 bar at the channel level, where the
        # stubs of other nets under the bar must end below or above it.
        level = self.level
        bands = {}
        for net, found in members.items():
            xs = sorted({t.x for t in found})
            bands[net] = (xs[0] - self.m1_half, xs[-1] + self.m1_half)
            if net not in flat and level is not None and self._bar_clear(row, xs[0], xs[-1], level) \
                    and all(self.allowed(t, level) for t in found):
                choices[net].append(level)

        def metal1(net, y):
            return net in flat or y == level

        def under_bar(bar, other, y):
            low, high = bands[bar]
            if base(bar) == base(other):
                return True
            for t in members[other]:
                if low + self.m1_half < t.x < high - self.m1_half:
                    bottom, top = self.extent(t, self.via_y(y))
                    if t.kind == "nmos" and top + self.m1_space > level - self.m1_half:
                        return False
                    if t.kind == "pmos" and bottom - self.m1_space < level + self.m1_half:
                        return False
            return True

        # stubs in one column: the NMOS stub must end below the PMOS stub
        pairs = []
        columns = {}
        for net, found in members.items():
            for t in found:
                columns.setdefault(t.x, []).append((net, t))
        for x, found in columns.items():
            for low_net, low in found:
                for high_net, high in found:
                    if low.net != high.net and low.kind == "nmos" and high.kind == "pmos":
                        pairs.append((low_net, low, high_net, high))

        order = sorted(members, key=lambda net: (len(choices[net]), spans[net][0] - spans[net][1], net))
        assigned = {}
        count = [0]
        jogs = {net: [t.x for t in found] for net, found in members.items()}

        def overlap(first, second):
            return first[1] + self.m2_space > second[0] and second[1] + self.m2_space > first[0]

        def jogged(net, y, other, track):
            if y != self.via_y(y) and track == self.via_y(y):
                a, b = spans[other]
                return any(b > x - self.column - self.m2_half and a < x + self.column + self.m2_half
                           for x in jogs[net])
            return False

        def fits(net, y):
            for other, track in assigned.items():
                if track == level and y != level and not under_bar(other, net, y):
                    return False
                if y == level and track != level and not under_bar(net, other, track):
                    return False
            if metal1(net, y):
                for other, track in assigned.items():
                    if metal1(other, track) and track == y and base(other) != base(net) and \
                            bands[net][1] + self.m1_space > bands[other][0] and bands[other][1] + self.m1_space > bands[net][0]:
                        return False
                return vertical(net, y)
            for other, block in blocked:
                if other != base(net) and block[1] == y and overlap(spans[net], block[2:]):
                    return False
                if other != base(net) and y != self.via_y(y) and block[1] == self.via_y(y) and \
                        any(overlap((x - self.column, x + self.column), block[2:]) for x in jogs[net]):
                    return False
            for other, track in assigned.items():
                if metal1(other, track) or base(other) == base(net):
                    continue
                if track == y and overlap(spans[net], spans[other]):
                    return False
                if jogged(net, y, other, track) or jogged(other, track, net, y):
                    return False
            return vertical(net, y)

        def vertical(net, y):
            for low_net, low_t, high_net, high_t in pairs:
                if net in (low_net, high_net):
                    other = high_net if net == low_net else low_net
                    if other in assigned:
                        yl = y if net == low_net else assigned[other]
                        yh = assigned[other] if net == low_net else y
                        if self.extent(low_t, self.via_y(yl))[1] + self.m1_space > \
                                self.extent(high_t, self.via_y(yh))[0]:
                            return False
            return True

        # the net with the fewest fitting tracks goes next
        def search(index):
            if index == len(order):
                return True
            count[0] += 1
            if count[0] > SEARCH_LIMIT:
                raise LayoutError(f"row {row}: track search undecided after {SEARCH_LIMIT} tries")
            best = None
            for net in order:
                if net in assigned:
                    continue
                fitting = [y for y in choices[net] if fits(net, y)]
                if best is None or len(fitting) < len(best[1]):
                    best = (net, fitting)
                if not fitting:
                    return False
            net, fitting = best
            for y in fitting:
                assigned[net] = y
                if search(index + 1):
                    return True
                del assigned[net]
            return False

        if not search(0):
            raise LayoutError(f"row {row}: nets {sorted(members)} don't fit on tracks {self.tracks}")
        for net, y in assigned.items():
            if metal1(net, y):
                route.bars[(row, net)] = (y, bands[net])
            else:
                route.tracks[(row, net)] = y
                route.spans[(row, net)] = spans[net]
            route.stubs[(row, net)] = members[net]

    def _bar_clear(self, row, low, high, y):
        """True where a Metal1 bar at y from low to high keeps M1.b to every rail column."""
        for x, bottom, top in self.rails.get(row, []):
            if low - self.m1_half - self.m1_space < x + self.m1_half and x - self.m1_half < high + self.m1_half + self.m1_space:
                if y + self.m1_half + self.m1_space > bottom and top + self.m1_space > y - self.m1_half:
                    return False
        return True

    # a pin's column in its own row stays clear of other nets' Metal2
    def _check_pins(self, route):
        for net, (row, x) in self.pins.items():
            pieces = [((r, other), span) for (r, other), span in route.spans.items()]
            pieces += [((block[0], other), block[2:]) for other, blocks in route.blocks.items() for block in blocks]
            for (other_row, other), (low, high) in pieces:
                if other_row == row and base(other) != net and high > x - self.column and low < x + self.column:
                    raise LayoutError(f"pin {net}: Metal2 of {other} in its column at x = {x} nm")
            route.pins[net] = (row, x)


def draw_route(canvas, router, route):
    """Stubs, vias, trunks and risers of a finished route."""
    half = canvas.geometry.metal1_width // 2
    landings = {}
    for net, riser in route.risers.items():
        for terminal, (row, (x, y)) in zip(riser["landed"], sorted(riser["ends"].items())):
            landings[id(terminal)] = y

    def stub(terminal, y):
        bottom, top = router.extent(terminal, y) if y is not None else (terminal.bottom, terminal.top)
        if id(terminal) in landings:
            low, high = router.extent(terminal, landings[id(terminal)])
            bottom, top = min(bottom, low), max(top, high)
        canvas.box("Metal1", terminal.x - half, bottom, terminal.x + half, top, terminal.row)

    # nets held in one column
    for (row, net), found in route.direct.items():
        x = found[0].x
        canvas.box("Metal1", x - half, min(t.bottom for t in found), x + half, max(t.top for t in found), row)
        for terminal in found:
            stub(terminal, None)

    # Metal1 bars between neighbouring stubs
    for (row, net), (y, (low, high)) in sorted(route.bars.items()):
        for terminal in route.stubs[(row, net)]:
            stub(terminal, y)
        canvas.box("Metal1", low, y - half, high, y + half, row)

    # Via1 of one net closer than V1.b: one via, and the landings joined on Metal1
    vias = {}
    for (row, net), y in route.tracks.items():
        for terminal in route.stubs[(row, net)]:
            vias.setdefault((row, router.via_y(y), base(net)), set()).add(terminal.x)
    for net, riser in route.risers.items():
        for row, (x, y) in riser["ends"].items():
            vias.setdefault((row, y, net), set()).add(x)
    least = router.geometry.via1 + router.geometry.rules.nm("V1_b")
    placed = set()
    for (row, y, net), xs in sorted(vias.items()):
        kept = None
        for x in sorted(xs):
            if kept is not None and x - kept < least:
                canvas.box("Metal1", kept, y - router.landing, x, y + router.landing, row)
                continue
            via1_across(canvas, x, y, row)
            placed.add((row, x, y))
            kept = x

    # stubs and trunks
    for (row, net), y in sorted(route.tracks.items()):
        via = router.via_y(y)
        for terminal in route.stubs[(row, net)]:
            stub(terminal, via)
            if via != y and (row, terminal.x, via) in placed:
                canvas.box("Metal2", terminal.x - router.m2_half, min(y, via) - router.m2_half,
                           terminal.x + router.m2_half, max(y, via) + router.m2_half, row)
        low, high = route.spans[(row, net)]
        canvas.box("Metal2", low, y - router.m2_half, high, y + router.m2_half, row)

    # risers: landings, runs along their level and the crossing
    for net, riser in sorted(route.risers.items()):
        cross = riser["cross"]
        for row, (x, y) in riser["ends"].items():
            level = riser["levels"][row]
            if level > y:
                canvas.box("Metal2", x - router.m2_half, y, x + router.m2_half, level + router.m2_half, row)
            if x != cross:
                low, high = min(x, cross) - router.m2_half, max(x, cross) + router.m2_half
                short = router.least_m2 - (high - low)
                if short > 0:
                    low, high = low - short // 2 - short % 2, high + short // 2
                canvas.box("Metal2", low, level - router.m2_half, high, level + router.m2_half, row)
        ends = [canvas.flip(riser["levels"][row], row) for row in (0, 1)]
        canvas.box("Metal2", cross - router.m2_half, min(ends) - router.m2_half,
                   cross + router.m2_half, max(ends) + router.m2_half)
    return route


def cell_width(geometry, rows, site):
    right = max(row.activ_right for row in rows) + geometry.activ_left
    return int(math.ceil(right / site) * site)
