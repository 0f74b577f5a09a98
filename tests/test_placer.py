"""Placer weights, distance rule and search"""

import math

import pytest

from dnu.layout import placer
from dnu.layout.placer import PlacerError, better, pair_distance, read_weights
from dnu.nodes import BINDING_PAIRS, STORED_ONE

MARGIN = "doc/margin_pairs.csv"


# weights
def test_weights_of_the_margin_runs(root):
    print("checking that N1 Q weighs 200 / 78.9 and its mirror N2 N7 as much")
    weights = read_weights(f"{root}/{MARGIN}", BINDING_PAIRS)
    assert len(weights) == 27
    assert weights[("N1", "nq")] == pytest.approx(200 / 78.9)
    assert weights[("N2", "N7")] == weights[("N1", "nq")]
    print("checking that N2 N6 (180.6 fC at slow) lends its weight to its mirror N1 N4")
    assert weights[("N2", "N6")] == pytest.approx(200 / 180.6)
    assert weights[("N1", "N4")] == weights[("N2", "N6")]
    assert weights[("N4", "N7")] == 1.0


def test_charge_at_cap_weighs_one(case):
    print("checking that N1 Q at exactly 200 fC at both corners weighs 1")
    weights = read_weights(case("placer/margin_at_cap.csv"), BINDING_PAIRS)
    assert weights[("N1", "nq")] == 1.0
    assert weights[("N2", "N7")] == 1.0


def test_charge_past_cap_fails(case):
    print("checking that a charge of 200.1 fC stops the placer")
    with pytest.raises(PlacerError, match="outside"):
        read_weights(case("placer/margin_past_cap.csv"), BINDING_PAIRS)


@pytest.mark.parametrize("name,message", [("margin_garbled.csv", "can't read the charge"),
                                          ("margin_no_pair.csv", "no row for the pair N2 N7"),
                                          ("margin_no_column.csv", "lacks the columns"),
                                          ("margin_absent.csv", "missing")])
def test_bad_margin_file_fails(case, name, message):
    print(f"checking that {name} stops the placer with '{message}'")
    with pytest.raises(PlacerError, match=message):
        read_weights(case(f"placer/{name}"), BINDING_PAIRS)


# distance rule
def test_equal_values_take_one_type():
    print("checking that N3 and N4 (both 1 in hold) are measured n+ to n+ and p+ to p+ only")
    shapes = {("N3", "n"): [(0, 0, 100, 100)], ("N4", "p"): [(150, 0, 250, 100)],
              ("N4", "n"): [(1000, 0, 1100, 100)], ("N3", "p"): [(0, 5000, 100, 5100)]}
    assert STORED_ONE["N3"] == STORED_ONE["N4"]
    assert pair_distance("N3", "N4", shapes) == 900


def test_opposite_values_take_n_to_p():
    print("checking that N1 and N4 (0 and 1 in hold) are measured n+ of one to p+ of the other")
    shapes = {("N1", "n"): [(0, 0, 100, 100)], ("N4", "n"): [(150, 0, 250, 100)],
              ("N4", "p"): [(400, 0, 500, 100)], ("N1", "p"): [(0, 3000, 100, 3100)]}
    assert STORED_ONE["N1"] != STORED_ONE["N4"]
    assert pair_distance("N1", "N4", shapes) == 300
    print("checking the same pair given in the other order")
    assert pair_distance("N4", "N1", shapes) == 300


def test_corner_gap_is_euclidean():
    print("checking that diagonal diffusions are measured corner to corner")
    assert placer.gap((0, 0, 100, 100), (400, 500, 500, 600)) == pytest.approx(500)
    assert placer.gap((0, 0, 100, 100), (50, 50, 60, 60)) == 0


# ranking
@pytest.mark.parametrize("swap", [False, True])
def test_least_width_first(swap):
    print(f"checking that the narrower order wins whatever its spacing, given {'second' if swap else 'first'}")
    narrow = {"width": 15840, "weighted": 10.0, "crowd": 4}
    wide = {"width": 16320, "weighted": 99.0, "crowd": 4}
    first, second = (wide, narrow) if swap else (narrow, wide)
    assert better(first, second) == (first is narrow)


@pytest.mark.parametrize("swap", [False, True])
def test_larger_spacing_at_equal_width(swap):
    print(f"checking that at equal width the larger weighted spacing wins, given {'second' if swap else 'first'}")
    spread = {"width": 15840, "weighted": 42.5}
    tight = {"width": 15840, "weighted": 42.4}
    first, second = (tight, spread) if swap else (spread, tight)
    assert better(first, second) == (first is spread)


# search on a stand-in recipe, so that the test runs in a second
class StandIn:
    NAME = "stand_in"
    HALVES = {"A": {"a1": [], "a2": [], "a3": []}, "B": {"b1": [], "b2": [], "b3": []}}
    INVERTERS = {"A": {"input": []}, "B": {"output": []}}
    MIRROR_UNITS = {"a1": "b1", "a2": "b2", "a3": "b3", "b1": "a1", "b2": "a2", "b3": "a3"}

    def __init__(self, routable):
        self.routable = routable

    def default_order(self):
        return {"lower": "A",
                "halves": {half: [[unit, False] for unit in units] for half, units in self.HALVES.items()},
                "inverters": {half: [[name, "left"] for name in found] for half, found in self.INVERTERS.items()}}


def stand_in_measure(recipe, rules, order, weights, stored, schematic):
    units = [name for name, _ in order["halves"]["A"]]
    width = 480 * (30 + units.index("a1"))
    weighted = sum(i * (1 + flip) for i, (_, flip) in enumerate(order["halves"]["B"]))
    return {"order": order, "width": width, "weighted": float(weighted), "distances": {("N1", "nq"): 1000.0},
            "least": 1000.0, "crowd": 4}


def stand_in_route(recipe):
    def route(_, rules, order, schematic):
        from dnu.layout.frame import LayoutError
        if not recipe.routable(order):
            raise LayoutError("stand-in: not routable")
        return {"crossings": [], "metal2_pieces": 0, "iterations": 1}
    return route


def run(recipe, seed, tries, routes=8):
    return placer.search(recipe, None, seed, tries, {}, {}, None, routes=routes, log=print,
                         measure=stand_in_measure, route=stand_in_route(recipe))


def test_same_seed_same_order():
    print("checking that two searches with seed 7 and 40 tries give the same chosen order")
    recipe = StandIn(lambda order: True)
    runs = [run(recipe, 7, 40)[0] for _ in range(2)]
    assert runs[0]["order"] == runs[1]["order"]
    assert runs[0]["width"] == runs[1]["width"]


def test_best_routable_order_is_chosen():
    print("checking that orders that don't route are rejected in rank and the next one is taken")
    recipe = StandIn(lambda order: order["lower"] == "A" and order["halves"]["A"][0][0] != "a1")
    chosen, first, rejected = run(recipe, 3, 60, routes=60)
    assert recipe.routable(chosen["order"])
    assert first["attempt"] == 0
    print(f"chosen {placer.describe(chosen)} after {rejected} rejected")


def test_crowded_order_ranks_behind():
    print("checking that an order over the crowding limit loses to a wider one within it, both orders")
    narrow = {"width": 15840, "weighted": 50.0, "crowd": placer.CROWD + 1}
    wide = {"width": 16320, "weighted": 10.0, "crowd": placer.CROWD}
    assert placer.better(wide, narrow) and not placer.better(narrow, wide)


def test_empty_search_fails():
    print("checking that a search with no routable order among the routed ones fails")
    recipe = StandIn(lambda order: False)
    with pytest.raises(PlacerError, match="no routable order"):
        run(recipe, 1, 10, routes=3)


def test_committed_order_is_a_fresh_search(root):
    print("checking that cells/dnu_dlhq_1.order equals a fresh make place search")
    import os
    import re
    from dnu.layout.build import load_recipe
    from dnu.layout.rules import Rules
    path = f"{root}/cells/dnu_dlhq_1.order"
    with open(path) as handle:
        head = handle.readline()
    match = re.search(r"--seed (\d+) --tries (\d+) --routes (\d+)", head)
    assert head.startswith("# generated by python -m dnu.layout.placer") and match
    seed, tries, routes = (int(group) for group in match.groups())
    recipe = load_recipe(f"{root}/cells/dnu_dlhq_1.py")
    weights = read_weights(f"{root}/{MARGIN}", BINDING_PAIRS)
    cwd = os.getcwd()
    os.chdir(root)
    try:
        chosen, _, _ = placer.search(recipe, Rules(), seed, tries, weights, STORED_ONE,
                                     f"cells/{recipe.NAME}.spice", routes=routes)
    finally:
        os.chdir(cwd)
    assert chosen["order"] == recipe.read_order(path)
    print(f"fresh search: {placer.describe(chosen)}")
    assert math.isfinite(chosen["weighted"])
