"""Maze router on small cases"""

import pytest

from dnu.layout import Canvas, LayoutError
from dnu.layout import maze
from dnu.layout.devices import Terminal
from dnu.layout.maze import MazeRouter, clash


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
@pytest.mark.parametrize("layer,rule", [("Metal1", "M1_b"), ("Metal2", "Mn_b"), ("Via1", "V1_b")])
def test_spacing_just_past_and_under_the_rule(rules, layer, rule):
    space = rules.nm(rule)
    spacing = {"Metal1": rules.nm("M1_b"), "Metal2": rules.nm("Mn_b"), "Via1": rules.nm("V1_b")}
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


# Listed miss: the latch's default order ends its 40 iterations with about a
# hundred conflicts, and the orders the placer ranks best with more.
@pytest.mark.xfail(raises=LayoutError, strict=True, reason="latch default order doesn't route on two layers")
def test_latch_default_order_routes(rules, root):
    from dnu.layout.build import load_recipe
    recipe = load_recipe(f"{root}/cells/dnu_dlhq_1.py")
    print("routing dnu_dlhq_1 on its default order")
    canvas, _, route = recipe.layout(rules, recipe.default_order(), f"{root}/cells/dnu_dlhq_1.spice", log=print)
    print(f"routed {canvas.width / 1000:.2f} um wide in {route.iterations} iterations")
