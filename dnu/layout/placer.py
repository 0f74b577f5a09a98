"""Column order search for the latch"""

import argparse
import copy
import csv
import json
import math
import random
import sys

from .build import load_recipe
from .devices import Diff
from .frame import CELL_HEIGHT, LayoutError
from .rules import Rules

MARGIN_FILE = "doc/margin_pairs.csv"
CAP_FC = 200.0

# trunks over one stub column that the tracks take with room to spare
CROWD = 5
MIRROR = {"N1": "N2", "N2": "N1", "N3": "N5", "N5": "N3", "N4": "N6", "N6": "N4",
          "N7": "nq", "nq": "N7", "N8": "N9", "N9": "N8"}


class PlacerError(Exception):
    pass


def report_name(node):
    return "Q" if node == "nq" else node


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


# distance rule of design review finding 27
def pair_distance(a, b, diffusions, stored):
    """Least edge-to-edge distance in nm that one particle needs to upset both nodes.

    Nodes that hold equal values are upset through diffusions of one type, and
    nodes of opposite value through the n+ of one and the p+ of the other.
    """
    def least(first, second):
        found = [gap(p, q) for p in diffusions.get(first, []) for q in diffusions.get(second, [])]
        return min(found) if found else math.inf

    if stored[a] == stored[b]:
        return min(least((a, "n"), (b, "n")), least((a, "p"), (b, "p")))
    return min(least((a, "n"), (b, "p")), least((a, "p"), (b, "n")))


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
    distances = {pair: pair_distance(*pair, shapes, stored) for pair in weights}
    weighted = sum(weights[pair] * distances[pair] / 1000 for pair in weights)
    return weighted, distances


def better(first, second):
    """True where result first beats second: less width, then more weighted spacing."""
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


def congestion(recipe, rules, order, schematic):
    """Trunks past CROWD summed over the stub columns of each row, the most
    trunks over one column, a twentieth of the trunk length in um and twelve
    for each crossing net that doesn't line up, for an order that can't be
    routed."""
    from .devices import Schematic
    from .frame import Canvas
    cells = Schematic(schematic)
    rows, lined = recipe.place_rows(rules, order, cells)
    total = 0
    crossing = None
    for row in rows:
        row.canvas = Canvas(rules, recipe.NAME, 480 * (row.activ_right // 480 + 4))
        row.draw()
        nets = {}
        for terminal in row.terminals:
            nets.setdefault(terminal.net, set()).add(terminal.x)
        crossing = set(nets) if crossing is None else crossing & set(nets)
        spans = {net: (min(xs), max(xs)) for net, xs in nets.items() if len(xs) > 1}
        points = sorted({x for xs in nets.values() for x in xs})
        crowd = [sum(1 for low, high in spans.values() if low <= x <= high) for x in points]
        total += sum(max(0, count - CROWD) for count in crowd) + max(crowd)
        total += sum(high - low for low, high in spans.values()) / 20000
    return total + 12 * len(crossing - lined)


def evaluate(recipe, rules, order, weights, stored, schematic):
    canvas, rows, route = recipe.layout(rules, order, schematic)
    weighted, distances = score(rows, weights, stored)
    return {"order": order, "width": canvas.width, "weighted": weighted, "distances": distances,
            "least": min(distances.values()), "crossings": route.crossings()}


def search(recipe, rules, seed, tries, weights, stored, schematic, keep=5, log=print,
           evaluate=evaluate, congestion=congestion):
    """Local search from the recipe's default order, one move a try.

    An unroutable order is rejected and counted; while no routable order is
    known, a move that doesn't raise the congestion is kept.
    """
    random_source = random.Random(seed)
    results = []
    rejected = 0
    first = None
    current = recipe.default_order()
    current_result = None
    current_congestion = None
    for attempt in range(tries):
        if attempt and attempt % 250 == 0:
            best = f", best {describe(results[0])}" if results else ""
            log(f"placer: {attempt} of {tries} tries, {rejected} rejected{best}")
        order = current if attempt == 0 else moved(recipe, current, random_source)
        try:
            result = evaluate(recipe, rules, order, weights, stored, schematic)
        except LayoutError:
            rejected += 1
            # Until an order routes, a move that raises the congestion is
            # still taken now and then, less often as the count runs out, to
            # leave a local least.
            if current_result is None:
                level = congestion(recipe, rules, order, schematic)
                allowance = 3.0 * (1 - attempt / tries)
                if current_congestion is None or level <= current_congestion or \
                        random_source.random() < math.exp(-(level - current_congestion) / max(allowance, 1e-9)):
                    current, current_congestion = order, level
            continue
        result["attempt"] = attempt
        if first is None:
            first = result
        if current_result is None or not better(current_result, result):
            current, current_result = order, result
        if all(r["order"] != order for r in results):
            results.append(result)
        results.sort(key=lambda r: (r["width"], -r["weighted"], r["attempt"]))
        del results[keep:]
    log(f"placer: {tries} orders tried with seed {seed}, {rejected} rejected as unroutable")
    if not results:
        raise PlacerError(f"no routable order among {tries} tries with seed {seed}")
    return results, first, rejected


def describe(result):
    return (f"width {result['width'] / 1000:.2f} um, weighted spacing {result['weighted']:.1f}, "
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
    parser.add_argument("--margin", default=MARGIN_FILE)
    parser.add_argument("--out")
    args = parser.parse_args(argv[1:])

    from dnu.seu.campaign import BINDING_PAIRS
    from dnu.seu.strike import STORED_ONE

    recipe = load_recipe(args.recipe)
    schematic = f"cells/{recipe.NAME}.spice"
    weights = read_weights(args.margin, BINDING_PAIRS)
    results, first, _ = search(recipe, Rules(), args.seed, args.tries, weights, STORED_ONE, schematic)

    # best few and the first routable order
    for rank, result in enumerate(results, start=1):
        print(f"best {rank}: {describe(result)}")
    print(f"first: {describe(first)}")
    best = results[0]
    for pair in (("N1", "nq"), ("N2", "N7")):
        print(f"pair {pair[0]} {pair[1]}: {best['distances'][pair] / 1000:.2f} um, weight {weights[pair]:.2f}")
    print(f"rows crossed by {', '.join(best['crossings'])}")
    if args.out:
        command = f"python -m dnu.layout.placer {args.recipe} --seed {args.seed} --tries {args.tries} --out {args.out}"
        write_order(args.out, best, command)
        print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
