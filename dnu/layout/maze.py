"""Negotiated-congestion maze router"""

import heapq
import math

import klayout.db as db

from .frame import CELL_HEIGHT, RAIL_WIDTH, ROW_HEIGHT, LayoutError

# Metal2 track pitch of the block's router, in x and y from the origin
# (make_tracks.tcl of the ihp-sg13g2 platform in OpenROAD-flow-scripts)
TRACK_PITCH = 420

ITERATIONS = 40

# half width of the Metal3 window over a pin, kept free of other nets
PIN_METAL3_WINDOW = 840
METAL2_FACTOR = 2.0
METAL3_FACTOR = 3.0
VIA_COST = 1200.0
VIA2_COST = 2400.0
# Congestion is priced per resource, not per nm, because a grid segment
# may be a few nm long where two columns nearly meet.
PENALTY = 1000.0
PRESENT_START = 0.5
PRESENT_GROWTH = 1.4
HISTORY_STEP = 0.5

LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
METALS = ("Metal1", "Metal2", "Metal3")
CUTS = {"via": "Via1", "via2": "Via2"}


class MendError(LayoutError):
    """A piece of a finished route that the finishing steps can't bring to the least area."""

    def __init__(self, net, layer, box):
        super().__init__(f"net {net}: a {layer} piece at {box} is under the least area and can't grow")
        self.net, self.layer, self.box = net, layer, box


def gap2(first, second):
    dx = max(0, first[0] - second[2], second[0] - first[2])
    dy = max(0, first[1] - second[3], second[1] - first[3])
    return dx * dx + dy * dy


def clash(first, second, spacing):
    """True where two footprints, each a list of (layer, box), come closer than the layer's spacing."""
    for layer, box in first:
        for other_layer, other in second:
            if layer == other_layer and gap2(box, other) < spacing[layer] ** 2:
                return True
    return False


class Resource:
    __slots__ = ("index", "kind", "ends", "shapes", "base", "allowed", "neighbours")

    def __init__(self, index, kind, ends, shapes, base):
        self.index, self.kind, self.ends, self.shapes, self.base = index, kind, ends, shapes, base
        self.allowed = None
        self.neighbours = []


class MazeRoute:
    """Shapes of every routed net, in cell nm, and the figures of the run."""

    def __init__(self):
        self.shapes = {}
        self.used = {}
        self.iterations = 0
        self.crossings = []
        self.metal2_pieces = 0
        self.metal3_pieces = 0

    def nets(self):
        return sorted(self.shapes)


class MazeRouter:
    """Routes every net of the stubbed rows on a Metal1, Metal2 and Metal3 grid.

    Resources are the segments and vias of the grid, each with its drawn
    footprint.  Two resources whose footprints break a spacing rule conflict,
    and PathFinder prices a resource by the other nets that use it or a
    resource in conflict with it, so that nets negotiate for the crowded ones.
    """

    def __init__(self, geometry, terminals, width, pins=None, rails=None, obstacles=None,
                 iterations=ITERATIONS, rows=(0, 1), log=None):
        g = geometry
        self.log = log
        rules = g.rules
        self.geometry = g
        self.width = width
        self.iterations = iterations
        self.rows = rows
        self.pins = dict(pins or {})
        self.spacing = {"Metal1": rules.nm("M1_b"), "Via1": rules.nm("V1_b"), "Metal2": rules.nm("Mn_b"),
                        "Via2": rules.nm("Vn_b"), "Metal3": rules.nm("Mn_b")}
        self.rail_spacing = rules.nm("M1_e")
        self.m1_half = g.metal1_width // 2
        self.m2_half = g.metal2_width // 2
        self.via_half = g.via1 // 2
        self.m1_side = self.via_half + g.metal1_beside_via1
        self.m1_cap = self.via_half + g.metal1_over_via1
        self.m2_side = max(self.via_half + g.metal2_beside_via1, self.m2_half)
        self.m2_cap = self.via_half + g.metal2_over_via1
        self.via2_half = rules.nm("Vn_a") // 2
        self.m2_side2 = max(self.via2_half + rules.nm("Vn_c"), self.m2_half)
        self.m2_cap2 = self.via2_half + rules.nm("Vn_c1")
        self.m3_half = rules.nm("Mn_a") // 2
        self.m3_side = max(self.via2_half + rules.nm("Mn_c"), self.m3_half)
        self.m3_cap = self.via2_half + rules.nm("Mn_c1")
        self.least_width = {"Metal1": rules.nm("M1_a"), "Metal2": rules.nm("Mn_a"), "Metal3": rules.nm("Mn_a")}
        self.least_area = {"Metal1": int(round(rules.um("M1_d") * 1e6)), "Metal2": int(round(rules.um("Mn_d") * 1e6)),
                           "Metal3": int(round(rules.um("Mn_d") * 1e6))}

        # terminals and fixed metal in cell coordinates
        self.terminals = []
        for t in terminals:
            bottom, top = (t.bottom, t.top) if t.row == 0 else (CELL_HEIGHT - t.top, CELL_HEIGHT - t.bottom)
            self.terminals.append((t, bottom, top))
        self.nets = {}
        for entry in self.terminals:
            self.nets.setdefault(entry[0].net, []).append(entry)
        for net, found in self.nets.items():
            if len(found) < 2:
                raise LayoutError(f"net {net} has a single terminal, nothing to join")
        half = RAIL_WIDTH // 2
        self.fixed = [(t.net, "Metal1", (t.x - self.m1_half, bottom, t.x + self.m1_half, top))
                      for t, bottom, top in self.terminals]
        self.rails = [("VSS", "Metal1", (0, y - half, width, y + half)) for y in (0, CELL_HEIGHT)]
        self.rails.append(("VDD", "Metal1", (0, ROW_HEIGHT - half, width, ROW_HEIGHT + half)))
        for row, columns in (rails or {}).items():
            for x, y0, y1 in columns:
                net = "VSS" if y0 == 0 else "VDD"
                if row:
                    y0, y1 = CELL_HEIGHT - y1, CELL_HEIGHT - y0
                self.fixed.append((net, "Metal1", (x - self.m1_half, y0, x + self.m1_half, y1)))
        # The block's power grid stacks vias on the rails, and their Metal3
        # landing may take the line-end enclosure either way, so every rail
        # line holds a Metal3 band that no net may come near.
        landing = self.via2_half + rules.nm("Mn_c1")
        self.rails += [(net, "Metal3", (0, y - landing, width, y + landing))
                       for net, y in (("VSS", 0), ("VDD", ROW_HEIGHT), ("VSS", CELL_HEIGHT))]
        self.rail_landing = landing
        self.fixed += list(obstacles or [])
        self.known_metal1 = _region(box for _, layer, box in self.fixed + self.rails if layer == "Metal1")
        self._grid()
        self._resources()
        self._conflicts()

    # y of a lower-row height in a row
    @staticmethod
    def flip(y, row):
        return CELL_HEIGHT - y if row else y

    # tracks, heights and columns
    def _grid(self):
        g = self.geometry
        half = RAIL_WIDTH // 2
        space2 = self.spacing["Metal2"]
        self.tracks = [k * TRACK_PITCH for k in range(1, ROW_HEIGHT // TRACK_PITCH + 1)
                       if k * TRACK_PITCH - self.m2_cap >= half + space2
                       and k * TRACK_PITCH + self.m2_cap <= ROW_HEIGHT - half - space2]

        # Metal3 tracks clear of the rail landings
        space3 = self.spacing["Metal3"]
        self.metal3_tracks = [y for y in self.tracks
                              if y - self.m3_side - space3 >= self.rail_landing
                              and y + self.m3_side + space3 <= ROW_HEIGHT - self.rail_landing]

        head_top = g.n_pad_top + g.metal1_endcap
        head_bottom = g.p_pad_bottom - g.metal1_endcap
        self.levels = [head_top + self.spacing["Metal1"] + self.m1_half,
                       head_bottom - self.spacing["Metal1"] - self.m1_half]
        self.heights = {}
        self.columns = {}
        for row in self.rows:
            here = [(t, b, top) for t, b, top in self.terminals if t.row == row]
            ys = {self.flip(y, row) for y in self.tracks + self.levels}
            ys |= {g.grid_up((b + top) / 2) for _, b, top in here}
            self.heights[row] = sorted(ys)
            self.columns[row] = sorted({t.x for t, _, _ in here})
        reach = self.m2_cap + space2 // 2
        self.grid_xs = [k * TRACK_PITCH for k in range(1, self.width // TRACK_PITCH + 1)
                        if reach <= k * TRACK_PITCH <= self.width - reach]
        self.xs = {row: sorted(set(self.columns[row]) | set(self.grid_xs)) for row in self.rows}
        self.all_xs = sorted(set(x for row in self.rows for x in self.xs[row]))

    def _node(self, layer, x, y):
        key = (layer, x, y)
        if key not in self.node_index:
            self.node_index[key] = len(self.node_xy)
            self.node_xy.append(key)
            self.adjacent.append([])
        return self.node_index[key]

    def _add(self, kind, a, b, shapes, base):
        resource = Resource(len(self.resources), kind, (a, b), shapes, base)
        self.resources.append(resource)
        self.adjacent[a].append((resource.index, b))
        self.adjacent[b].append((resource.index, a))
        return resource

    def _resources(self):
        self.node_index, self.node_xy, self.adjacent, self.resources = {}, [], [], []
        h1, h2 = self.m1_half, self.m2_half
        self.crossing_kind = set()
        track_ys = {}
        for row in self.rows:
            ys = self.heights[row]
            tracks = {self.flip(y, row) for y in self.tracks}
            track_ys[row] = sorted(tracks)
            stubs = set(self.columns[row])

            # Metal1 along the stub columns
            for x in self.columns[row]:
                for y0, y1 in zip(ys, ys[1:]):
                    a, b = self._node(1, x, y0), self._node(1, x, y1)
                    self._add("m1v", a, b, [("Metal1", (x - h1, y0 - h1, x + h1, y1 + h1))], float(y1 - y0))

            # Metal1 across, at every height
            xs = self.xs[row]
            for y in ys:
                for x0, x1 in zip(xs, xs[1:]):
                    a, b = self._node(1, x0, y), self._node(1, x1, y)
                    self._add("m1h", a, b, [("Metal1", (x0 - h1, y - h1, x1 + h1, y + h1))], float(x1 - x0))

            # vias on the tracks
            for y in tracks:
                for x in xs:
                    if x in stubs:
                        landing = (x - self.m1_side, y - self.m1_cap, x + self.m1_side, y + self.m1_cap)
                    else:
                        landing = (x - self.m1_cap, y - self.m1_side, x + self.m1_cap, y + self.m1_side)
                    cut = (x - self.via_half, y - self.via_half, x + self.via_half, y + self.via_half)
                    pad = (x - self.m2_cap, y - self.m2_side, x + self.m2_cap, y + self.m2_side)
                    self._add("via", self._node(1, x, y), self._node(2, x, y),
                              [("Metal1", landing), ("Via1", cut), ("Metal2", pad)], VIA_COST)

            # Metal2 along the tracks and up the grid columns
            for y in tracks:
                for x0, x1 in zip(self.all_xs, self.all_xs[1:]):
                    self._add("m2h", self._node(2, x0, y), self._node(2, x1, y),
                              [("Metal2", (x0 - h2, y - h2, x1 + h2, y + h2))], METAL2_FACTOR * (x1 - x0))
            for x in self.grid_xs:
                for y0, y1 in zip(track_ys[row], track_ys[row][1:]):
                    self._add("m2v", self._node(2, x, y0), self._node(2, x, y1),
                              [("Metal2", (x - h2, y0 - h2, x + h2, y1 + h2))], METAL2_FACTOR * (y1 - y0))

            # Via2 and Metal3 along the Metal3 tracks
            # The kit's deck has no rule between Via1 and Via2 cuts, so a Via2
            # may stand on a Via1 and the two keep apart only from their own kind.
            for y in sorted(self.flip(y, row) for y in self.metal3_tracks):
                for x in self.all_xs:
                    cut = (x - self.via2_half, y - self.via2_half, x + self.via2_half, y + self.via2_half)
                    below = (x - self.m2_cap2, y - self.m2_side2, x + self.m2_cap2, y + self.m2_side2)
                    above = (x - self.m3_cap, y - self.m3_side, x + self.m3_cap, y + self.m3_side)
                    self._add("via2", self._node(2, x, y), self._node(3, x, y),
                              [("Metal2", below), ("Via2", cut), ("Metal3", above)], VIA2_COST)
                for x0, x1 in zip(self.all_xs, self.all_xs[1:]):
                    h3 = self.m3_half
                    self._add("m3h", self._node(3, x0, y), self._node(3, x1, y),
                              [("Metal3", (x0 - h3, y - h3, x1 + h3, y + h3))], METAL3_FACTOR * (x1 - x0))

        # Metal2 across the middle rail, between the rows' nearest tracks
        if len(self.rows) == 2:
            y0, y1 = max(track_ys[self.rows[0]]), min(track_ys[self.rows[1]])
            for x in self.grid_xs:
                self._add("cross", self._node(2, x, y0), self._node(2, x, y1),
                          [("Metal2", (x - h2, y0 - h2, x + h2, y1 + h2))], METAL2_FACTOR * (y1 - y0))

    # conflict pairs and fixed metal
    def _conflicts(self):
        size = 1000
        bins = {}
        for resource in self.resources:
            for layer, box in resource.shapes:
                reach = self.spacing[layer]
                for bx in range((box[0] - reach) // size, (box[2] + reach) // size + 1):
                    for by in range((box[1] - reach) // size, (box[3] + reach) // size + 1):
                        bins.setdefault((layer, bx, by), []).append(resource.index)
        self.bins = bins
        pairs = set()
        for members in bins.values():
            for i, first in enumerate(members):
                for second in members[i + 1:]:
                    if first != second:
                        pairs.add((min(first, second), max(first, second)))
        for first, second in sorted(pairs):
            if clash(self.resources[first].shapes, self.resources[second].shapes, self.spacing):
                self.resources[first].neighbours.append(second)
                self.resources[second].neighbours.append(first)

        # fixed metal admits its own net only, the rails none
        fixed = [(entry, False) for entry in self.fixed] + [(entry, True) for entry in self.rails]
        for (net, layer, box), rail in fixed:
            for resource in self._near(layer, box, max(self.spacing[layer], self.rail_spacing)):
                for own_layer, own in resource.shapes:
                    if own_layer != layer:
                        continue
                    limit = self.rail_spacing if rail and resource.kind == "m1h" else self.spacing[layer]
                    if gap2(own, box) < limit ** 2:
                        admitted = frozenset() if net in ("VSS", "VDD") else frozenset([net])
                        resource.allowed = admitted if resource.allowed is None else resource.allowed & admitted
                        break

        # metal inside the cell, half a spacing from its sides
        for resource in self.resources:
            for layer, box in resource.shapes:
                margin = self.spacing[layer] // 2
                if box[0] < margin or box[2] > self.width - margin:
                    resource.allowed = frozenset()

        # a pin's column keeps other nets' Metal2 and Metal3 away over the pin's length
        # The Metal3 window is wider, because the block's detailed router needs room
        # there for its Via2 landing and a Metal3 track in either row parity.
        self.reserved = []
        windows = {"Metal2": self.m2_half + self.spacing["Metal2"], "Metal3": PIN_METAL3_WINDOW}
        for net, (row, x) in sorted(self.pins.items()):
            spans = [(b, top) for t, b, top in self.nets.get(net, []) if t.row == row and t.x == x]
            if not spans:
                raise LayoutError(f"pin {net} has no terminal at x = {x} nm in row {row}")
            for layer, reach in windows.items():
                box = (x - reach, min(s[0] for s in spans), x + reach, max(s[1] for s in spans))
                self.reserved.append((net, layer, box))
                for resource in self._near(layer, box, 0):
                    if any(own_layer == layer and _overlaps(own, box) for own_layer, own in resource.shapes):
                        admitted = frozenset([net])
                        resource.allowed = admitted if resource.allowed is None else resource.allowed & admitted

        # nodes each terminal touches
        self.terminal_nodes = []
        for t, bottom, top in self.terminals:
            nodes = [self.node_index[(1, t.x, y)] for y in self.heights[t.row]
                     if bottom <= y <= top and (1, t.x, y) in self.node_index]
            if not nodes:
                raise LayoutError(f"{t!r} has no grid node on its stub")
            self.terminal_nodes.append(nodes)

    def _near(self, layer, box, reach):
        size = 1000
        found = set()
        for bx in range((box[0] - reach) // size, (box[2] + reach) // size + 1):
            for by in range((box[1] - reach) // size, (box[3] + reach) // size + 1):
                found.update(self.bins.get((layer, bx, by), ()))
        return [self.resources[index] for index in sorted(found)]

    # the search
    def route(self):
        names = sorted(self.nets, key=lambda net: (-len(self.nets[net]), net))
        members = {net: [i for i, (t, _, _) in enumerate(self.terminals) if t.net == net] for net in names}
        history = [0.0] * len(self.resources)
        pressure = [dict() for _ in self.resources]
        used = {net: [] for net in names}
        # The first pass prices no congestion, so that every net starts on its own best path.
        present = 0.0
        pending = list(names)
        conflicts = []
        for iteration in range(self.iterations):
            for net in pending:
                self._occupy(pressure, net, used[net], -1)
                used[net] = self._route_net(net, members[net], history, pressure, present)
                self._occupy(pressure, net, used[net], 1)
            conflicts = self._find_conflicts(used, pressure)
            if self.log:
                self.log(f"maze: iteration {iteration + 1}, {len(conflicts)} conflicts")

            # A piece boxed in under the least area counts as a conflict of
            # the resources that drew it, so that the net moves off them.
            if not conflicts:
                try:
                    route = self._finish(used)
                except MendError as error:
                    conflicts = self._blame(used, error)
                    if self.log:
                        self.log(f"maze: {error}, {len(conflicts)} resources priced up")
                else:
                    route.iterations = iteration + 1
                    return route
            for index in {index for _, index in conflicts}:
                history[index] += HISTORY_STEP * PENALTY
            pending = list(names)
            present = PRESENT_START if not present else present * PRESENT_GROWTH
        shown = ", ".join(sorted({net for net, _ in conflicts}))
        raise LayoutError(f"maze router: {len(conflicts)} conflicts left after {self.iterations} iterations, "
                          f"nets {shown}")

    def _blame(self, used, error):
        box = (error.box.left, error.box.bottom, error.box.right, error.box.top)
        found = [(error.net, index) for index in used[error.net]
                 if any(layer == error.layer and gap2(own, box) == 0 for layer, own in self.resources[index].shapes)]
        if not found:
            raise error
        return found

    def _occupy(self, pressure, net, indices, step):
        for index in indices:
            for other in [index] + self.resources[index].neighbours:
                count = pressure[other].get(net, 0) + step
                if count:
                    pressure[other][net] = count
                else:
                    pressure[other].pop(net, None)

    def _find_conflicts(self, used, pressure):
        found = []
        for net, indices in used.items():
            vias = [index for index in indices if self.resources[index].kind in CUTS]
            for index in indices:
                if any(other != net for other in pressure[index]):
                    found.append((net, index))
            # a net's own vias closer than V1.b (or Vn.b) can't be merged
            close = set(vias)
            for index in vias:
                if any(other in close and other != index and self._vias_close(index, other)
                       for other in self.resources[index].neighbours):
                    found.append((net, index))
        return found

    def _vias_close(self, first, second):
        kind = self.resources[first].kind
        if kind not in CUTS or self.resources[second].kind != kind:
            return False
        layer = CUTS[kind]
        a = dict(self.resources[first].shapes)[layer]
        b = dict(self.resources[second].shapes)[layer]
        return gap2(a, b) < self.spacing[layer] ** 2

    def _route_net(self, net, indices, history, pressure, present):
        """A tree from the net's first terminal to each other one, nearest first."""
        tree = set(self.terminal_nodes[indices[0]])
        left = list(indices[1:])
        chosen = []
        vias = set()
        while left:
            targets = {}
            for index in left:
                for node in self.terminal_nodes[index]:
                    targets.setdefault(node, index)
            reached, path = self._search(net, tree, targets, history, pressure, present, vias)
            if reached is None:
                raise LayoutError(f"net {net}: a terminal can't be reached, {self.terminals[left[0]][0]!r}")
            for resource_index, node in path:
                tree.add(node)
                if resource_index not in chosen:
                    chosen.append(resource_index)
                    if self.resources[resource_index].kind in CUTS:
                        vias.add(resource_index)
            joined = targets[reached]
            tree |= set(self.terminal_nodes[joined])
            left.remove(joined)
        return chosen

    def _search(self, net, tree, targets, history, pressure, present, vias):
        xs = [self.node_xy[node][1] for node in targets]
        ys = [self.node_xy[node][2] for node in targets]
        low_x, high_x, low_y, high_y = min(xs), max(xs), min(ys), max(ys)

        def guess(node):
            _, x, y = self.node_xy[node]
            return max(0, low_x - x, x - high_x) + max(0, low_y - y, y - high_y)

        cost = {node: 0.0 for node in tree}
        back = {}
        heap = [(guess(node), 0.0, node) for node in sorted(tree)]
        heapq.heapify(heap)
        while heap:
            _, spent, node = heapq.heappop(heap)
            if spent > cost.get(node, math.inf):
                continue
            if node in targets:
                reached, path = node, []
                while node in back:
                    resource_index, previous = back[node]
                    path.append((resource_index, node))
                    node = previous
                return reached, path[::-1]
            for resource_index, other in self.adjacent[node]:
                resource = self.resources[resource_index]
                if resource.allowed is not None and net not in resource.allowed:
                    continue
                if resource.kind in CUTS and resource_index not in vias and \
                        any(n in vias and self._vias_close(resource_index, n) for n in resource.neighbours):
                    continue
                crowd = sum(1 for holder in pressure[resource_index] if holder != net)
                step = resource.base + history[resource_index] + present * crowd * PENALTY
                total = spent + step
                if total < cost.get(other, math.inf):
                    cost[other] = total
                    back[other] = (resource_index, node)
                    heapq.heappush(heap, (total + guess(other), total, other))
        return None, []

    # shapes of the finished route
    def _finish(self, used):
        route = MazeRoute()
        for net, indices in sorted(used.items()):
            shapes = [shape for index in indices for shape in self.resources[index].shapes]
            route.shapes[net] = shapes
            route.used[net] = list(indices)
            route.crossings += [net for index in indices if self.resources[index].kind == "cross"]
        self._mend(route)
        self._verify(route)
        for layer in ("Metal2", "Metal3"):
            pieces = sum(_region(box for own, box in shapes if own == layer).merged().count()
                         for shapes in route.shapes.values())
            setattr(route, f"{layer.lower()}_pieces", pieces)
        return route

    def _fixed_region(self, net, layer):
        region = db.Region()
        for owner, own_layer, box in self.fixed:
            if owner == net and own_layer == layer:
                region.insert(db.Box(*box))
        return region

    def _mend(self, route):
        """Fill gaps between a net's own shapes and lengthen pieces under the least area."""
        for net in route.nets():
            for layer in METALS:
                fixed = self._fixed_region(net, layer)
                for _ in range(4):
                    added = self._fill(route, net, layer, fixed)
                    drawn = _region(box for own, box in route.shapes[net] if own == layer)
                    for polygon in (drawn + fixed).merged().each():
                        if polygon.area() < self.least_area[layer] and drawn.interacting(db.Region(polygon)).count():
                            route.shapes[net] += [(layer, box) for box in self._lengthen(route, net, layer, polygon)]
                            added = True
                    if not added:
                        break

    def _fill(self, route, net, layer, fixed):
        drawn = _region(box for own, box in route.shapes[net] if own == layer)
        if drawn.is_empty():
            return False
        whole = (drawn + fixed).merged()
        fills = []
        for pair in whole.space_check(self.spacing[layer]).each():
            box = pair.bbox()
            if box.width() == 0 or box.height() == 0 or drawn.interacting(db.Region(box.enlarged(1, 1))).is_empty():
                continue
            # Euclidean pairs end where a corner's circle meets an edge, off the grid.
            grid = self.geometry.grid
            fills.append((layer, (box.left // grid * grid, box.bottom // grid * grid,
                                  -(-box.right // grid) * grid, -(-box.top // grid) * grid)))
        route.shapes[net] += fills
        return bool(fills)

    def _lengthen(self, route, net, layer, polygon):
        """Boxes that bring a piece to the least area, along its longer side where other nets allow."""
        box = polygon.bbox()
        missing = self.least_area[layer] - polygon.area()
        others = db.Region()
        for other, shapes in route.shapes.items():
            if other != net:
                for own, b in shapes:
                    if own == layer:
                        others.insert(db.Box(*b))
        for owner, own_layer, b in self.fixed + self.rails:
            if owner != net and own_layer == layer:
                others.insert(db.Box(*b))
        grid = self.geometry.grid
        shape = db.Region(polygon)

        # grow one end, the other, or both, from the end's own edge, along the longer side first
        def up(value):
            return -(-value // grid) * grid

        def edge(left, bottom, right, top):
            return (shape & db.Region(db.Box(left, bottom, right, top))).bbox()

        top, bottom = edge(box.left, box.top - 1, box.right, box.top), edge(box.left, box.bottom, box.right, box.bottom + 1)
        right, left = edge(box.right - 1, box.bottom, box.right, box.top), edge(box.left, box.bottom, box.left + 1, box.top)
        tall = [up(-(-missing // side.width())) for side in (top, bottom)]
        wide = [up(-(-missing // side.height())) for side in (right, left)]
        half_tall = up(-(-missing // (top.width() + bottom.width())))
        half_wide = up(-(-missing // (right.height() + left.height())))
        vertical = [[(top.left, box.top, top.right, box.top + tall[0])],
                    [(bottom.left, box.bottom - tall[1], bottom.right, box.bottom)],
                    [(top.left, box.top, top.right, box.top + half_tall),
                     (bottom.left, box.bottom - half_tall, bottom.right, box.bottom)]]
        horizontal = [[(box.right, right.bottom, box.right + wide[0], right.top)],
                      [(box.left - wide[1], left.bottom, box.left, left.top)],
                      [(box.right, right.bottom, box.right + half_wide, right.top),
                       (box.left - half_wide, left.bottom, box.left, left.top)]]
        options = vertical + horizontal if box.height() >= box.width() else horizontal + vertical
        space = self.spacing[layer]
        for option in options:
            grown = _region(option)
            if grown.sized(space - 1).interacting(others).is_empty() and \
                    all(space // 2 <= b[0] and b[2] <= self.width - space // 2 for b in option):
                return option
        raise MendError(net, layer, box)

    def _verify(self, route):
        """Spacing between nets, spacing within a net, widths, via spacing, areas and pin columns, by geometry."""
        for layer in METALS:
            space = self.spacing[layer]
            everything = {}
            for net in set(route.nets()) | {owner for owner, _, _ in self.fixed + self.rails}:
                region = self._fixed_region(net, layer)
                for owner, own_layer, box in self.rails:
                    if owner == net and own_layer == layer:
                        region.insert(db.Box(*box))
                region += _region(box for own, box in route.shapes.get(net, []) if own == layer)
                everything[net] = region.merged()
            for net in route.nets():
                drawn = _region(box for own, box in route.shapes[net] if own == layer)
                if drawn.is_empty():
                    continue
                others = db.Region()
                for other, region in everything.items():
                    if other != net:
                        others += region
                if not drawn.interacting(others).is_empty():
                    raise LayoutError(f"net {net}: {layer} touches another net")
                if not drawn.separation_check(others, space).is_empty():
                    raise LayoutError(f"net {net}: {layer} closer than {space} nm to another net")
                notches = [pair for pair in everything[net].space_check(space).each()
                           if not drawn.interacting(db.Region(pair.bbox().enlarged(1, 1))).is_empty()]
                if notches:
                    raise LayoutError(f"net {net}: {layer} gap of its own at {notches[0].bbox()}")
                narrow = [pair for pair in everything[net].width_check(self.least_width[layer]).each()
                          if not drawn.interacting(db.Region(pair.bbox().enlarged(1, 1))).is_empty()]
                if narrow:
                    raise LayoutError(f"net {net}: {layer} narrower than {self.least_width[layer]} nm at "
                                      f"{narrow[0].bbox()}")
                for polygon in everything[net].each():
                    if polygon.area() < self.least_area[layer] and drawn.interacting(db.Region(polygon)).count():
                        raise LayoutError(f"net {net}: {layer} piece at {polygon.bbox()} under the least area")
        for cut, rule in (("Via1", "V1.b"), ("Via2", "Vn.b")):
            vias = _region(box for shapes in route.shapes.values() for layer, box in shapes if layer == cut)
            if not vias.space_check(self.spacing[cut]).is_empty():
                raise LayoutError(f"{cut} closer than {rule}")
        for net, layer, box in self.reserved:
            for other in route.nets():
                if other != net and any(own == layer and _overlaps(b, box) for own, b in route.shapes[other]):
                    raise LayoutError(f"pin {net}: {layer} of {other} in its column")


def _region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*box))
    return region


def _overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def check_fixed(canvas, router):
    """Every Metal1 drawn before routing must be fixed metal the router knows."""
    drawn = canvas.region("Metal1").merged()
    stray = drawn - router.known_metal1
    if not stray.is_empty():
        raise LayoutError(f"{canvas.name}: Metal1 at {stray.bbox()} is unknown to the router")


def draw_maze(canvas, route):
    for net in route.nets():
        for layer, box in route.shapes[net]:
            canvas.box(layer, *box)
