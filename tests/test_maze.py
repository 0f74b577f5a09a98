"""Maze router on small cases"""

import pytest

from dnu.layout import Canvas, LayoutError
from dnu.layout import maze
from dnu.layout.devices import Terminal
from dnu.layout.maze import MazeRoute, MazeRouter, clash


def head(net, x):
    return Terminal(x, "nmos", net, "head", 1010, 1270, 0)


def diff(net, x):
    return Terminal(x, "nmos", net, "diff", 500, 760, 0)


def router(rules, terminals, obstacles=(), width=4800, iterations=maze.ITERATIONS):
    canvas = Canvas(rules, "maze_case", width)
    return MazeRouter(canvas.geometry, terminals, width, obstacles=list(obstacles), iterations=iterations, rows=(0,))


def kinds(route, net, found):
    return [found.resources[index] for index in route.used[net]]


# one net
def test_two_terminals_take_the_straight_metal1(rules):
    print("routing net a from x = 1.0 to 2.0 um, both stubs 0.50 to 0.76 um high")
    found = router(rules, [diff("a", 1000), diff("a", 2000)])
    route = found.route()
    used = kinds(route, "a", found)
    print(f"used {[(r.kind, found.node_xy[r.ends[0]][1:], found.node_xy[r.ends[1]][1:]) for r in used]}")
    assert {r.kind for r in used} == {"m1h"}
    assert {found.node_xy[end][2] for r in used for end in r.ends} == {630}
    assert sorted({found.node_xy[end][1] for r in used for end in r.ends}) == [1000, 1260, 1680, 2000]
    assert route.crossings == [] and route.metal2_pieces == 0


# negotiation
# A wall of another net below the channel keeps both nets off the head
# height, so that both want the lower channel level over the same stretch.
WALL = [("wall", "Metal1", (1680, 700, 1780, 1250))]
NESTED = [head("a", 1000), head("a", 2460), head("b", 1365), head("b", 2095)]


def test_shared_level_is_negotiated(rules):
    print("routing a around b, both wanting the channel level at 1.53 um")
    found = router(rules, NESTED, WALL)
    route = found.route()
    print(f"routed in {route.iterations} iterations")
    assert route.iterations >= 2
    levels = {}
    for net in ("a", "b"):
        levels[net] = {found.node_xy[end][2] for r in kinds(route, net, found) if r.kind == "m1h" for end in r.ends}
        print(f"net {net} runs across at {sorted(levels[net])}")
    assert levels["a"] and levels["b"] and not levels["a"] & levels["b"]


def test_iterations_spent_with_conflicts_fail(rules):
    print("checking that the same case with one iteration stops with conflicts left")
    with pytest.raises(LayoutError, match="conflicts left after 1 iterations"):
        router(rules, NESTED, WALL, iterations=1).route()


# failing cases
def test_walled_terminal_fails(rules):
    print("checking that a stub walled in on Metal1 stops the router")
    walls = [("wall", "Metal1", box) for box in [(700, 300, 780, 1400), (1220, 300, 1300, 1400),
                                                 (700, 1320, 1300, 1400)]]
    with pytest.raises(LayoutError, match="can't be reached"):
        router(rules, [diff("a", 1000), diff("a", 3000)], walls).route()


def test_single_terminal_fails(rules):
    print("checking that a net with one terminal stops the router")
    with pytest.raises(LayoutError, match="single terminal"):
        router(rules, [diff("a", 1000)])


# spacing by geometry
@pytest.mark.parametrize("layer,rule", [("Metal1", "M1_b"), ("Metal2", "Mn_b"), ("Via1", "V1_b"),
                                        ("Metal3", "Mn_b"), ("Via2", "Vn_b")])
def test_spacing_just_past_and_under_the_rule(rules, layer, rule):
    space = rules.nm(rule)
    spacing = {"Metal1": rules.nm("M1_b"), "Metal2": rules.nm("Mn_b"), "Via1": rules.nm("V1_b"),
               "Metal3": rules.nm("Mn_b"), "Via2": rules.nm("Vn_b")}
    first = [(layer, (0, 0, 200, 1000))]
    for gap, expected in ((space + 5, False), (space - 5, True)):
        second = [(layer, (200 + gap, 0, 400 + gap, 1000))]
        print(f"checking {layer} pieces {gap} nm apart against {rule} = {space} nm, both orders")
        assert clash(first, second, spacing) is expected
        assert clash(second, first, spacing) is expected
    print(f"checking {layer} corners {space + 5} nm apart on the diagonal")
    corner = space + 5
    diagonal = [(layer, (200 + corner * 3 // 5, 1000 + corner * 4 // 5, 400, 1200))]
    assert clash(first, diagonal, spacing) is False


def test_router_conflict_table_uses_the_rule(rules):
    print("checking that the router counts Metal1 across neighbouring stub heights as conflicts")
    found = router(rules, [diff("a", 1000), diff("a", 2000)])
    space = rules.nm("M1_b")
    for resource in found.resources:
        for other in resource.neighbours:
            assert clash(resource.shapes, found.resources[other].shapes, found.spacing)
    pairs = sum(len(resource.neighbours) for resource in found.resources) // 2
    print(f"{len(found.resources)} resources, {pairs} conflict pairs at M1.b = {space} nm")
    assert pairs > 0


# Metal3
# A wall of another net on Metal1 and Metal2 stands between the two stubs,
# from one rail to the other, so that only Metal3 passes over it.
METAL1_WALL = ("wall", "Metal1", (2400, 300, 2560, 3480))
METAL2_WALL = ("wall", "Metal2", (2400, 300, 2600, 3480))
METAL3_WALL = ("wall", "Metal3", (2400, 300, 2600, 3480))


def test_metal3_passes_a_metal2_wall(rules):
    print("routing net a from x = 1.0 to 4.0 um past a Metal1 and Metal2 wall at x = 2.4 um")
    found = router(rules, [diff("a", 1000), diff("a", 4000)], [METAL1_WALL, METAL2_WALL])
    route = found.route()
    used = {r.kind for r in kinds(route, "a", found)}
    print(f"used {sorted(used)}, {route.metal2_pieces} Metal2 and {route.metal3_pieces} Metal3 pieces")
    assert {"via2", "m3h"} <= used
    assert route.metal3_pieces == 1
    metal3 = [box for layer, box in route.shapes["a"] if layer == "Metal3"]
    assert min(box[0] for box in metal3) < 2400 and max(box[2] for box in metal3) > 2600


def test_metal3_wall_fails(rules):
    print("checking that a wall on Metal3 too leaves net a unreachable")
    with pytest.raises(LayoutError, match="can't be reached"):
        router(rules, [diff("a", 1000), diff("a", 4000)], [METAL1_WALL, METAL2_WALL, METAL3_WALL]).route()


def test_metal3_avoided_where_metal2_will_do(rules):
    print("routing the same net past a Metal1 wall only, which Metal2 passes")
    found = router(rules, [diff("a", 1000), diff("a", 4000)], [METAL1_WALL])
    route = found.route()
    used = {r.kind for r in kinds(route, "a", found)}
    print(f"used {sorted(used)}")
    assert "m3h" not in used and "via2" not in used and route.metal3_pieces == 0


def test_metal3_tracks_clear_the_rail_landings(rules):
    print("checking that Metal3 takes the tracks at 0.84 to 2.94 um, clear of a Via2 landing on each rail")
    found = router(rules, [diff("a", 1000), diff("a", 2000)])
    landing = rules.nm("Vn_a") // 2 + rules.nm("Mn_c1")
    side = max(rules.nm("Vn_a") // 2 + rules.nm("Mn_c"), rules.nm("Mn_a") // 2)
    space = rules.nm("Mn_b")
    print(f"tracks {[y / 1000 for y in found.metal3_tracks]} um, landing {landing} nm from each rail line")
    assert found.metal3_tracks == [840, 1260, 1680, 2100, 2520, 2940]
    assert 420 - side - space < landing <= 840 - side - space
    assert 3360 + side + space > maze.ROW_HEIGHT - landing


@pytest.mark.parametrize("shift,fails", [(-5, True), (5, False)])
def test_metal3_near_a_rail_landing_fails(rules, shift, fails):
    landing = rules.nm("Vn_a") // 2 + rules.nm("Mn_c1")
    bottom = landing + rules.nm("Mn_b") + shift
    print(f"checking Metal3 at {bottom} nm above the VSS rail line, {shift:+d} nm off Mn.b from its landing")
    found = router(rules, [diff("a", 1000), diff("a", 2000)])
    route = MazeRoute()
    route.shapes["a"] = [("Metal3", (1000, bottom, 2000, bottom + 200))]
    if fails:
        with pytest.raises(LayoutError, match="Metal3 closer than"):
            found._verify(route)
    else:
        found._verify(route)


@pytest.mark.parametrize("layer,rule", [("Metal1", "M1_a"), ("Metal2", "Mn_a"), ("Metal3", "Mn_a")])
@pytest.mark.parametrize("shift,fails", [(-5, True), (0, False)])
def test_width_in_the_final_check(rules, layer, rule, shift, fails):
    width = rules.nm(rule) + shift
    print(f"checking a {layer} piece {width} nm wide against {rule} = {rules.nm(rule)} nm")
    found = router(rules, [diff("a", 1000), diff("a", 2000)])
    route = MazeRoute()
    route.shapes["a"] = [(layer, (1000, 1600, 2000, 1600 + width))]
    if fails:
        with pytest.raises(LayoutError, match=f"{layer} narrower than"):
            found._verify(route)
    else:
        found._verify(route)


@pytest.mark.parametrize("layer,rule", [("Via2", "Vn.b"), ("Via1", "V1.b")])
@pytest.mark.parametrize("shift,fails", [(-5, True), (5, False)])
def test_cut_spacing_in_the_final_check(rules, layer, rule, shift, fails):
    space = rules.nm("Vn_b" if layer == "Via2" else "V1_b")
    print(f"checking two {layer} cuts of two nets {space + shift} nm apart against {rule}")
    found = router(rules, [diff("a", 1000), diff("a", 2000)])
    route = MazeRoute()
    route.shapes = {"a": [(layer, (1000, 1000, 1190, 1190))],
                    "b": [(layer, (1190 + space + shift, 1000, 1380 + space + shift, 1190))]}
    for order in (("a", "b"), ("b", "a")):
        route.shapes = {net: route.shapes[net] for net in order}
        if fails:
            with pytest.raises(LayoutError, match=f"{layer} closer than"):
                found._verify(route)
        else:
            found._verify(route)


def test_metal3_pin_column_kept_free(rules):
    print("checking that a pin's column holds no other net's Metal3 over the pin's length")
    found = router(rules, [diff("a", 1000), diff("a", 2000)])
    found.reserved = [("a", "Metal3", (1000 - 840, 500, 1000 + 840, 1500))]
    route = MazeRoute()
    route.shapes = {"a": [], "b": [("Metal3", (600, 840 - 100, 2000, 840 + 100))]}
    with pytest.raises(LayoutError, match="Metal3 of b in its column"):
        found._verify(route)


# Other nets' Metal3 keeps 0.84 um either side of a pin's column, where a
# routing probe of the block's detailed router found room for its Via2.
@pytest.mark.parametrize("shift,fails", [(-5, True), (5, False)])
def test_metal3_window_over_a_pin(rules, shift, fails):
    edge = 1000 + maze.PIN_METAL3_WINDOW + shift
    print(f"checking another net's Metal3 starting {edge - 1000} nm from pin a's column")
    canvas = Canvas(rules, "maze_case", 4800)
    found = MazeRouter(canvas.geometry, [diff("a", 1000), diff("a", 2000)], 4800, pins={"a": (0, 1000)},
                       rows=(0,))
    print(f"reserved {found.reserved}")
    route = MazeRoute()
    for order in (("a", "b"), ("b", "a")):
        shapes = {"a": [], "b": [("Metal3", (edge, 600, edge + 1000, 800))]}
        route.shapes = {net: shapes[net] for net in order}
        if fails:
            with pytest.raises(LayoutError, match="Metal3 of b in its column"):
                found._verify(route)
        else:
            found._verify(route)


# finishing
# A head stub walled in on Metal1, reached by a via only.  With the wall
# above 0.18 um (M1.b) past the lengthened piece, the piece grows up to
# the least area (M1.d), and with the wall 5 nm lower it can't grow.
def boxed_head(rules, wall_bottom, log):
    x = 1000
    walls = [("wall", "Metal1", box) for box in [(x - 485, 600, x - 285, 1800), (x + 285, 600, x + 485, 1800),
                                                  (x - 285, wall_bottom, x + 285, 1800),
                                                  (x - 285, 600, x + 285, 830)]]
    terminals = [head("a", x), diff("a", 3000)]
    canvas = Canvas(rules, "maze_case", 4800)
    return MazeRouter(canvas.geometry, terminals, 4800, obstacles=walls, iterations=3, rows=(0,), log=log)


def test_boxed_piece_grows_to_the_least_area(rules):
    print("routing a head stub walled in 0.18 um above its lengthened piece")
    found = boxed_head(rules, 1645, print)
    route = found.route()
    grown = [box for layer, box in route.shapes["a"] if layer == "Metal1" and box[1] == 1405]
    print(f"lengthened by {grown}")
    assert grown == [(895, 1405, 1105, 1465)]


def test_boxed_piece_under_the_least_area_fails(rules):
    print("checking that the same stub with the wall 5 nm lower ends with a conflict, never a partial net")
    lines = []
    with pytest.raises(LayoutError, match="1 conflicts left after 3 iterations, nets a"):
        boxed_head(rules, 1640, lines.append).route()
    print("\n".join(lines))
    assert sum("under the least area" in line for line in lines) == 3


def test_gap_fill_on_the_grid(rules):
    print("checking that a fill between a net's own pieces 0.10 um apart, corner to corner, lies on the 5 nm grid")
    found = router(rules, [diff("a", 1000), diff("a", 2000)])
    route = MazeRoute()
    route.shapes["a"] = [("Metal2", (1000, 1000, 1500, 1200)), ("Metal2", (1560, 1280, 2060, 1480))]
    assert found._fill(route, "a", "Metal2", maze._region([]))
    fills = route.shapes["a"][2:]
    print(f"fills {fills}")
    assert fills and all(value % rules.grid == 0 for _, box in fills for value in box)


# Listed miss: with other nets' Metal3 kept 0.84 um from each pin's column,
# the recipe's default order ends with two conflicts (N2, N6).
@pytest.mark.xfail(reason="default order ends with 2 conflicts under the 0.84 um pin window", raises=LayoutError,
                   strict=True)
def test_latch_default_order_routes(rules, root):
    from dnu.layout.build import load_recipe
    recipe = load_recipe(f"{root}/cells/dnu_dlhq_1.py")
    print("routing dnu_dlhq_1 on its default order")
    canvas, _, route = recipe.layout(rules, recipe.default_order(), f"{root}/cells/dnu_dlhq_1.spice", log=print)
    print(f"routed {canvas.width / 1000:.2f} um wide in {route.iterations} iterations")
