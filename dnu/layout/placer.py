"""Column order search for the latch"""

import argparse
import copy
import csv
import json
import math
import random
import sys

from . import spacing
from .build import load_recipe
from .devices import Diff
from .frame import CELL_HEIGHT, LayoutError
from .rules import Rules
from dnu.nodes import BINDING_PAIRS, STORED_ONE, report_name

MARGIN_FILE = "doc/margin_pairs.csv"
CAP_FC = 200.0

# orders that go to the router, best first
ROUTES = 8

# nets over one stub column that the six Metal2 tracks of a row and its
# Metal1 channel take, by the routing runs on the default order
CROWD = 6
MIRROR = {"N1": "N2", "N2": "N1", "N3": "N5", "N5": "N3", "N4": "N6", "N6": "N4",
          "N7": "nq", "nq": "N7", "N8": "N9", "N9": "N8"}


class PlacerError(Exception):
    pass


# pair weights from the least failing charges
def read_weights(path, pairs):
    """200 fC over each pair's least failing charge at its worse corner, at least its mirror's."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except FileNotFoundError:
        raise PlacerError(f"margin file {path} is missing")
    reader = csv.DictReader(lines)
    needed = {"corner", "pair", "least_fc"}
    if not reader.fieldnames or not needed <= set(reader.fieldnames):
        raise PlacerError(f"margin file {path} lacks the columns {sorted(needed)}")
    least = {}
    for number, entry in enumerate(reader, start=2):
        text = (entry.get("least_fc") or "").strip()
        names = (entry.get("pair") or "").split()
        if len(names) != 2:
            raise PlacerError(f"{path} line {number}: can't read the pair '{entry.get('pair')}'")
        if text == f"above {CAP_FC:.0f}":
            charge = CAP_FC
        else:
            try:
                charge = float(text)
            except ValueError:
                raise PlacerError(f"{path} line {number}: can't read the charge '{text}'")
            if not 0 < charge <= CAP_FC:
                raise PlacerError(f"{path} line {number}: charge {charge} fC is outside 0 to {CAP_FC:.0f} fC")
        key = frozenset(names)
        least[key] = min(least.get(key, CAP_FC), charge)
    weights = {}
    for a, b in pairs:
        key = frozenset((report_name(a), report_name(b)))
        if key not in least:
            raise PlacerError(f"margin file {path} has no row for the pair {a} {b}")
        weights[(a, b)] = CAP_FC / least[key]
    for a, b in pairs:
        mirror = next((pair for pair in weights if set(pair) == {MIRROR[a], MIRROR[b]}), None)
        if mirror is None:
            raise PlacerError(f"pair {a} {b} has no mirror pair among the binding pairs")
        weights[(a, b)] = max(weights[(a, b)], CAP_FC / least[frozenset(map(report_name, mirror))])
    return weights


# distance rule of design review finding 27, as the spacing tool applies it
def pair_distance(a, b, diffusions):
    """Least edge-to-edge distance in nm that one particle needs to upset both nodes."""
    def least(first, second):
        found = [gap(p, q) for p in diffusions.get(first, []) for q in diffusions.get(second, [])]
        return min(found) if found else None

    across = [found for found in (least((a, "n"), (b, "p")), least((a, "p"), (b, "n"))) if found is not None]
    try:
        return spacing.measure(a, b, least((a, "n"), (b, "n")), least((a, "p"), (b, "p")),
                               min(across) if across else None)
    except spacing.SpacingError as error:
        raise LayoutError(str(error))


def gap(p, q):
    dx = max(0, p[0] - q[2], q[0] - p[2])
    dy = max(0, p[1] - q[3], q[1] - p[3])
    return math.hypot(dx, dy)


def diffusions(rows, nodes):
    """Source and drain rectangles of the given nets, in cell nm, by net and type."""
    found = {}
    for row in rows:
        g = row.geometry
        edge = g.contact // 2 + g.activ_over_contact
        items = row.items
        for index, item in enumerate(items):
            if not isinstance(item, Diff):
                continue
            for kind, net in item.nets.items():
                if net not in nodes:
                    continue
                sides = [i for i in (index - 1, index + 1) if row._has(i, kind)]
                if not sides:
                    continue
                x0 = items[index - 1].x + row.length(items[index - 1]) // 2 if index - 1 in sides else item.x - edge
                x1 = items[index + 1].x - row.length(items[index + 1]) // 2 if index + 1 in sides else item.x + edge
                spans = [row._span(kind, items[i].devices[kind]) for i in sides]
                y0, y1 = min(s[0] for s in spans), max(s[1] for s in spans)
                if row.row:
                    y0, y1 = CELL_HEIGHT - y1, CELL_HEIGHT - y0
                found.setdefault((net, kind[0]), []).append((x0, y0, x1, y1))
    return found


def score(rows, weights, stored):
    shapes = diffusions(rows, set(stored))
    distances = {pair: pair_distance(*pair, shapes) for pair in weights}
    weighted = sum(weights[pair] * distances[pair] / 1000 for pair in weights)
    return weighted, distances


def standing(result):
    return (max(0, result.get("crowd", 0) - CROWD), result["width"], -result["weighted"])


def better(first, second):
    """True where result first beats second: crowding within CROWD, less width, then more weighted spacing."""
    if standing(first)[0] != standing(second)[0]:
        return standing(first)[0] < standing(second)[0]
    if first["width"] != second["width"]:
        return first["width"] < second["width"]
    return first["weighted"] > second["weighted"]


# moves from one order to the next
def moved(recipe, order, random_source):
    order = copy.deepcopy(order)
    half = random_source.choice(sorted(recipe.HALVES))
    units = order["halves"][half]
    move = random_source.randrange(6)
    if move == 0:
        first, second = random_source.sample(range(len(units)), 2)
        units[first], units[second] = units[second], units[first]
    elif move == 1:
        unit = random_source.choice(units)
        unit[1] = not unit[1]
    elif move == 2:
        unit = units.pop(random_source.randrange(len(units)))
        units.insert(random_source.randrange(len(units) + 1), unit)
    elif move == 3:
        inverters = order["inverters"][half]
        region = random_source.choice(inverters)
        region[1] = "left" if region[1] == "right" else "right"
        random_source.shuffle(inverters)
    elif move == 4:
        order["lower"] = random_source.choice(sorted(recipe.HALVES))
    else:
        other = next(name for name in sorted(recipe.HALVES) if name != half)
        order["halves"][other] = [[recipe.MIRROR_UNITS[name], flip] for name, flip in units]
    return order


def crowding(rows):
    """Most nets whose stub columns span one stub column, over both rows."""
    most = 0
    for row in rows:
        nets = {}
        for terminal in row.terminals:
            nets.setdefault(terminal.net, set()).add(terminal.x)
        spans = [(min(xs), max(xs)) for xs in nets.values() if len(xs) > 1]
        for x in sorted({terminal.x for terminal in row.terminals}):
            most = max(most, sum(1 for low, high in spans if low <= x <= high))
    return most


def measure(recipe, rules, order, weights, stored, schematic):
    """Width, weighted spacing and crowding of an order, from its placed rows, without routing."""
    from .devices import Schematic
    from .frame import Canvas
    rows = recipe.place_rows(rules, order, Schematic(schematic))
    width = recipe.cell_width(rows[0].geometry, rows)
    canvas = Canvas(rules, recipe.NAME, width)
    for row in rows:
        row.canvas = canvas
        row.draw()
    weighted, distances = score(rows, weights, stored)
    return {"order": order, "width": width, "weighted": weighted, "distances": distances,
            "least": min(distances.values()), "crowd": crowding(rows)}


def route(recipe, rules, order, schematic):
    _, _, found = recipe.layout(rules, order, schematic)
    return {"crossings": found.crossings, "metal2_pieces": found.metal2_pieces, "metal3_pieces": found.metal3_pieces,
            "iterations": found.iterations}


def search(recipe, rules, seed, tries, weights, stored, schematic, routes=ROUTES, log=print,
           measure=measure, route=route):
    """Local search from the recipe's default order, one move a try, then routing of the best orders.

    Each try is measured on its placed rows only.  The best orders by crowding
    past CROWD, width and weighted spacing are routed in rank until one routes,
    at most routes of them; an order that doesn't route is rejected and counted.
    """
    random_source = random.Random(seed)
    ranked = []
    unplaced = 0
    first = None
    current = recipe.default_order()
    current_result = None
    for attempt in range(tries):
        if attempt and attempt % 250 == 0:
            best = f", best {describe(ranked[0])}" if ranked else ""
            log(f"placer: {attempt} of {tries} tries, {unplaced} not placed{best}")
        order = current if attempt == 0 else moved(recipe, current, random_source)
        try:
            result = measure(recipe, rules, order, weights, stored, schematic)
        except LayoutError:
            unplaced += 1
            continue
        result["attempt"] = attempt
        if first is None:
            first = result
        if current_result is None or not better(current_result, result):
            current, current_result = order, result
        if all(r["order"] != order for r in ranked):
            ranked.append(result)
        ranked.sort(key=lambda r: standing(r) + (r["attempt"],))
        del ranked[routes:]
    log(f"placer: {tries} orders tried with seed {seed}, {unplaced} not placed, the best {len(ranked)} go to routing")

    # route the best orders in rank
    rejected = 0
    for rank, result in enumerate(ranked, start=1):
        try:
            result.update(route(recipe, rules, result["order"], schematic))
        except LayoutError as error:
            rejected += 1
            log(f"placer: order {rank} ({describe(result)}) rejected: {error}")
            continue
        log(f"placer: order {rank} routed, {rejected} rejected before it")
        return result, first, rejected
    raise PlacerError(f"no routable order among the best {len(ranked)} of {tries} tries with seed {seed}")


def describe(result):
    return (f"width {result['width'] / 1000:.2f} um, crowding {result.get('crowd', 0)}, "
            f"weighted spacing {result['weighted']:.1f}, "
            f"least pair distance {result['least'] / 1000:.2f} um (try {result['attempt']})")


def write_order(path, result, command):
    with open(path, "w") as handle:
        handle.write(f"# generated by {command}\n")
        handle.write(f"# {describe(result)}\n")
        json.dump(result["order"], handle, indent=1, sort_keys=True)
        handle.write("\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m dnu.layout.placer")
    parser.add_argument("recipe")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--tries", type=int, default=300)
    parser.add_argument("--routes", type=int, default=ROUTES)
    parser.add_argument("--margin", default=MARGIN_FILE)
    parser.add_argument("--out")
    args = parser.parse_args(argv[1:])

    recipe = load_recipe(args.recipe)
    schematic = f"cells/{recipe.NAME}.spice"
    weights = read_weights(args.margin, BINDING_PAIRS)
    best, first, rejected = search(recipe, Rules(), args.seed, args.tries, weights, STORED_ONE, schematic,
                                   routes=args.routes)

    # chosen and first order
    print(f"chosen: {describe(best)}")
    print(f"first: {describe(first)}")
    print(f"orders routed: {rejected + 1}, rejected: {rejected}")
    for pair in (("N1", "nq"), ("N2", "N7")):
        print(f"pair {pair[0]} {pair[1]}: {best['distances'][pair] / 1000:.2f} um, weight {weights[pair]:.2f}")
    nets = sorted(set(best["crossings"]))
    print(f"middle rail crossed {len(best['crossings'])} times by {', '.join(nets)}")
    print(f"{best['metal2_pieces']} Metal2 pieces, {best['metal3_pieces']} Metal3 pieces, "
          f"{best['iterations']} router iterations")
    if args.out:
        command = (f"python -m dnu.layout.placer {args.recipe} --seed {args.seed} --tries {args.tries} "
                   f"--routes {args.routes} --out {args.out}")
        write_order(args.out, best, command)
        print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
