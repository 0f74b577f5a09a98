"""Tables, capacitance and leakage from parallel copies of a cell"""

from dataclasses import dataclass

from dnu import spice
from dnu.char.deck import (PREP_RAMP_NS, SLEW_SHARE, Copy, Step, assemble, inner_nodes, nodes, nodesets,
                           opening, read_netlist, waves)

# the kit's index values
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CONSTRAINT_SLEWS_NS = (0.0186, 0.51636, 1.263, 2.5074)

# time an output gets to settle after a measured edge, and before one
SETTLE_NS = {"tt": 6.0, "ss": 9.0}
PREP_NS = 2.0

# the first state of a copy is its DC solution, so it needs little time
START_NS = 0.5

# a measured edge must start within this share of the swing from its rail, and end within the other
RAIL_SHARE = 0.02
END_SHARE = 0.2

# settling before a pin's capacitance is taken
CAPACITANCE_SETTLE_NS = 4.0


# a floating output is held at its starting rail for this long before a measured edge
PULL_NS = 1.5
PULL_SIEMENS = 0.01

# a disabled output is pulled towards the other rail through this conductance, and its
# delay is taken where it has moved this share of the swing
DISABLE_SIEMENS = 1e-4
DISABLE_SHARE = 0.1

# input slew at which pin capacitance is taken
CAPACITANCE_SLEW_NS = 0.0966


class MeasureError(Exception):
    pass


@dataclass
class Edge:
    """One measured output edge inside a copy's run.

    A disabling edge leaves the output to a pull towards the other rail, and
    its delay runs to a tenth of the swing.
    """
    label: str
    related: str
    output: str
    rising_in: bool
    rising_out: bool
    start: float
    stop: float
    disable: bool = False


def story_steps(story, ramp_ns, settle_ns):
    """Steps of one story: the last step is the measured edge at the table's slew."""
    if len(story) < 1:
        raise MeasureError("a story with no step")
    steps = [Step(dict(levels), hold_ns=PREP_NS) for levels in story[:-1]]
    if steps:
        steps[0].hold_ns = settle_ns
    steps.append(Step(dict(story[-1]), ramp_ns=ramp_ns, hold_ns=settle_ns))
    return steps


def arc_runs(arc, slew_ns, settle_ns):
    """Copies that time an arc's edges: the steps, the edges to measure and the inner levels of each.

    A story with inner levels starts a copy of its own at the DC solution just
    before its measured edge. A story without them follows the one before it
    in the same copy, or starts one at its first step.
    """
    ramp = slew_ns / SLEW_SHARE
    runs = []
    for rising_out, story, stored in ((True, arc.rise, arc.rise_nodes), (False, arc.fall, arc.fall_nodes)):
        if story is None:
            continue
        if len(story) < 2:
            raise MeasureError(f"arc {arc.related} to {arc.output} has a story with no edge")
        before, after = story[-2][arc.related], story[-1][arc.related]
        if before == after:
            raise MeasureError(f"the last step of arc {arc.related} to {arc.output} does not move {arc.related}")
        edge = Edge("r" if rising_out else "f", arc.related, arc.output, after == 1, rising_out, 0.0, 0.0,
                    disable=arc.kind == "three_state_disable")

        # start a copy at the measured edge's state
        if stored:
            steps = story_steps(story[-2:], ramp, settle_ns)
            steps[0].hold_ns = START_NS
            runs.append((steps, [(1, edge)], dict(stored)))
            continue

        # play the story out after the one before
        if not runs:
            runs.append(([], [], {}))
        steps, edges, _ = runs[-1]
        # a story that starts where the last one ended needs no time there
        story = list(story)
        if steps and story[0] == steps[-1].levels:
            story = story[1:]
        added = story_steps(story, ramp, settle_ns)
        if not steps and len(added) > 1:
            added[0].hold_ns = START_NS
        steps += added
        edges.append((len(steps) - 1, edge))
    return runs


def edge_measures(copy, edge, vdd):
    """Delay, slew, supply charge and rail checks of one edge of one copy."""
    name = f"{copy}_{edge.label}"
    node_in = f"v({edge.related.lower()}_{copy})"
    node_out = f"v({edge.output.lower()}_{copy})"
    half = 0.5 * vdd
    sense_in = "rise" if edge.rising_in else "fall"
    sense_out = "rise" if edge.rising_out else "fall"
    low, high = (0.2 * vdd, 0.8 * vdd) if edge.rising_out else (0.8 * vdd, 0.2 * vdd)
    target = half
    if edge.disable:
        target = DISABLE_SHARE * vdd if edge.rising_out else (1 - DISABLE_SHARE) * vdd
    t0, t1 = edge.start * 1e-9, edge.stop * 1e-9
    return [
        f"d_{name} trig {node_in} val={half:g} {sense_in}=1 td={t0:.6e} "
        f"targ {node_out} val={target:g} {sense_out}=1 td={t0:.6e}",
        f"s_{name} trig {node_out} val={low:g} {sense_out}=1 td={t0:.6e} "
        f"targ {node_out} val={high:g} {sense_out}=1 td={t0:.6e}",
        f"q_{name} integ i(v_vdd_{copy}) from={t0:.6e} to={t1:.6e}",
        f"i_{name} avg i(v_vdd_{copy}) from={t0 - 0.5e-9:.6e} to={t0:.6e}",
        f"a_{name} find {node_out} at={t0:.6e}",
        f"b_{name} find {node_out} at={t1:.6e}",
    ]


def run_deck(deck, folder, expect):
    try:
        return spice.run(deck, folder, expect)
    except spice.SpiceError as error:
        raise MeasureError(str(error))


def arc_tables(cell, arc, corner, netlist, ports, slew_ns, folder):
    """One row of an arc's tables: every load at one input slew."""
    settle = SETTLE_NS[corner.process] * cell.settle_scale
    copies, edges, loads = [], {}, []
    for index, load in enumerate(LOADS_PF):
        runs = arc_runs(arc, slew_ns, settle)
        for steps, marked, stored in runs:
            suffix = "" if len(runs) == 1 else "".join(edge.label for _, edge in marked)
            copy = Copy(f"c{index}{suffix}", steps, stored)
            _, starts, _ = waves(copy, cell.inputs)
            timed = []
            for step_index, edge in marked:
                step = steps[step_index]
                edge.start = starts[step_index]
                edge.stop = edge.start + step.ramp_ns + step.hold_ns
                timed.append(edge)
            node = f"{arc.output.lower()}_{copy.name}"
            copies.append((copy, cell.inputs, [f"c_{node} {node} 0 {load * 1e-12:.6e}"]))
            edges[copy.name] = timed
            loads.append(load)
    extra = []
    for copy, _, _ in copies:
        for number, edge in enumerate(edges[copy.name]):
            if arc.kind == "three_state_enable":
                extra += pull(copy.name, edge, number, corner.vdd)
            elif arc.kind == "three_state_disable":
                extra += release(copy.name, edge, number, corner.vdd, slew_ns / SLEW_SHARE)
    measures = [m for copy, _, _ in copies for edge in edges[copy.name]
                for m in edge_measures(copy.name, edge, corner.vdd)]
    expect = [m.split()[0] for m in measures]
    deck = assemble(corner, netlist, cell.name, ports, copies, measures, slew_ns / SLEW_SHARE, extra)
    figures = run_deck(deck, folder, expect)

    row = {}
    for (copy, _, _), load in zip(copies, loads):
        for edge in edges[copy.name]:
            where = f"{cell.name} {arc.related} to {arc.output} at slew {slew_ns} ns, load {load} pF"
            point = edge_result(figures, f"{copy.name}_{edge.label}", edge, load, corner.vdd, where)
            row.setdefault(edge.rising_out, []).append(point)
    return row


def pull(copy, edge, number, vdd):
    """A conductance that holds a floating output at the rail it starts from, up to the measured edge.

    Without it the inputs' edges push the floating output past its rail
    before the edge, and the delay starts from there.
    """
    node = f"{edge.output.lower()}_{copy}"
    control = f"pull_{copy}_{number}"
    rail = 0.0 if edge.rising_out else vdd
    begin, release = edge.start - PULL_NS, edge.start
    return [f"v_{control} {control} 0 pwl(0 0 {begin * 1e-9:.6e} 0 {(begin + PREP_RAMP_NS) * 1e-9:.6e} 1 "
            f"{(release - PREP_RAMP_NS) * 1e-9:.6e} 1 {release * 1e-9:.6e} 0)",
            f"b_{control} {node} 0 i=v({control})*(v({node})-({rail:g}))*{PULL_SIEMENS:g}"]


def release(copy, edge, number, vdd, ramp_ns):
    """A conductance that pulls a disabled output towards the other rail once the input is halfway."""
    node = f"{edge.output.lower()}_{copy}"
    control = f"release_{copy}_{number}"
    rail = vdd if edge.rising_out else 0.0
    begin = edge.start + ramp_ns / 2
    return [f"v_{control} {control} 0 pwl(0 0 {begin * 1e-9:.6e} 0 {(begin + 0.001) * 1e-9:.6e} 1)",
            f"b_{control} {node} 0 i=v({control})*(v({node})-({rail:g}))*{DISABLE_SIEMENS:g}"]


def edge_result(figures, name, edge, load, vdd, where):
    """Delay (ns), slew (ns) and internal energy (pJ) of one measured edge.

    The output must start at its rail, or past it where the inputs' edges
    pushed a floating output there, and end near the other rail.
    """
    start, end = figures[f"a_{name}"], figures[f"b_{name}"]
    want_start, want_end = (0.0, vdd) if edge.rising_out else (vdd, 0.0)
    toward = 1 if edge.rising_out else -1
    short = (start - want_start) * toward
    if short > RAIL_SHARE * vdd:
        raise MeasureError(f"{where}: {edge.output} is at {start:.3f} V before the edge, "
                           f"not within {RAIL_SHARE:.0%} of {want_start:g} V")
    if abs(end - want_end) > END_SHARE * vdd:
        raise MeasureError(f"{where}: {edge.output} is at {end:.3f} V after the edge, "
                           f"not within {END_SHARE:.0%} of {want_end:g} V")
    delay = figures[f"d_{name}"] * 1e9
    slew = figures[f"s_{name}"] * 1e9
    if slew <= 0:
        raise MeasureError(f"{where}: slew {slew} ns is not positive")
    window = (edge.stop - edge.start) * 1e-9
    supplied = -figures[f"q_{name}"] * vdd
    leaking = -figures[f"i_{name}"] * vdd * window
    # the load's charge drawn within the window, whether or not it settled
    energy = supplied - leaking - load * 1e-12 * vdd * max(0.0, end - start)
    return delay, slew, energy * 1e12


def capacitance_run(cell, corner, netlist, ports, folder):
    """Rise and fall capacitance of each pin, from the charge its source gives over one swing."""
    ramp = CAPACITANCE_SLEW_NS / SLEW_SHARE
    copies, measures, marks = [], [], {}
    for index, item in enumerate(cell.capacitances):
        steps = [Step(dict(levels), ramp_ns=ramp, hold_ns=PREP_NS) for levels in item.story]
        steps[0].hold_ns = CAPACITANCE_SETTLE_NS
        copy = Copy(f"p{index}", steps)
        driven = list(cell.inputs) + [pin for pin in item.story[0] if pin not in cell.inputs]
        _, starts, _ = waves(copy, driven)
        copies.append((copy, driven, []))
        source = f"v_{item.pin.lower()}_{copy.name}"
        for step_index in range(1, len(steps)):
            before = item.story[step_index - 1][item.pin]
            after = item.story[step_index][item.pin]
            if before == after:
                continue
            label = f"{copy.name}_{step_index}"
            t0 = starts[step_index] * 1e-9
            t1 = (starts[step_index] + steps[step_index].ramp_ns + steps[step_index].hold_ns) * 1e-9
            measures.append(f"q_{label} integ i({source}) from={t0:.6e} to={t1:.6e}")
            marks.setdefault(item.pin, []).append((label, after == 1))
    for pin in marks:
        if {rising for _, rising in marks[pin]} != {True, False}:
            raise MeasureError(f"{cell.name} pin {pin}: its capacitance story does not swing both ways")
    deck = assemble(corner, netlist, cell.name, ports, copies, measures, ramp)
    figures = run_deck(deck, folder, [m.split()[0] for m in measures])
    result = {}
    for pin, labels in marks.items():
        rise = [-figures[f"q_{label}"] / corner.vdd for label, rising in labels if rising]
        fall = [figures[f"q_{label}"] / corner.vdd for label, rising in labels if not rising]
        values = {"rise": sum(rise) / len(rise) * 1e12, "fall": sum(fall) / len(fall) * 1e12}
        for sense, value in values.items():
            if not 0 < value < 0.1:
                raise MeasureError(f"{cell.name} pin {pin}: {sense} capacitance {value:.4g} pF is out of range")
        result[pin] = values
    return result


def leakage_run(cell, corner, netlist, ports, folder):
    """Power that every source gives in each state, from the DC solution.

    The stored nodes get a nodeset for the state, so that the solution lands in
    it; floating stack nodes then sit where leakage balances, which a transient
    would take microseconds to reach.
    """
    text, _ = read_netlist(netlist, cell.name)
    lines = opening(f"* leakage of {cell.name} at {corner.name}", corner, netlist, cell.name)
    known = inner_nodes(text, cell.name) if any(leak.nodes for leak in cell.leaks) else frozenset()
    names = []
    for index, leak in enumerate(cell.leaks):
        copy = f"l{index}"
        levels = leak.story[-1]
        lines.append(f"x_{copy} {' '.join(nodes(ports, copy))} {cell.name}")
        lines.append(f"v_vdd_{copy} vdd_{copy} 0 {corner.vdd:g}")
        for pin in cell.inputs:
            lines.append(f"v_{pin.lower()}_{copy} {pin.lower()}_{copy} 0 {levels[pin] * corner.vdd:g}")
        lines += nodesets(cell.name, copy, leak.nodes, known, corner.vdd)
        for pin, value in state_outputs(cell, leak.when).items():
            lines.append(f".nodeset v({pin.lower()}_{copy})={value * corner.vdd:g}")
        names.append(copy)
    lines += [".control", "op"]
    for index, leak in enumerate(cell.leaks):
        copy = names[index]
        terms = [f"i(v_vdd_{copy})*{corner.vdd:g}"]
        terms += [f"i(v_{pin.lower()}_{copy})*{leak.story[-1][pin] * corner.vdd:g}" for pin in cell.inputs]
        lines.append(f"let p_{copy} = -({' + '.join(terms)})")
        lines.append(f"print p_{copy}")
        for pin in state_outputs(cell, leak.when):
            lines.append(f"let o_{copy}_{pin.lower()} = v({pin.lower()}_{copy})")
            lines.append(f"print o_{copy}_{pin.lower()}")
    lines += [".endc", ".end"]
    expect = [f"p_{copy}" for copy in names]
    expect += [f"o_{names[i]}_{pin.lower()}" for i, leak in enumerate(cell.leaks)
               for pin in state_outputs(cell, leak.when)]
    figures = run_deck("\n".join(lines) + "\n", folder, expect)
    result = []
    for index, leak in enumerate(cell.leaks):
        copy = names[index]
        for pin, value in state_outputs(cell, leak.when).items():
            level = figures[f"o_{copy}_{pin.lower()}"]
            if abs(level - value * corner.vdd) > 0.1 * corner.vdd:
                raise MeasureError(f"{cell.name} state {leak.when}: {pin} sits at {level:.3f} V")
        power = figures[f"p_{copy}"] * 1e12
        if power <= 0:
            raise MeasureError(f"{cell.name} state {leak.when}: the sources give {power:.4g} pW")
        result.append((leak.when, power))
    return result


def state_outputs(cell, when):
    """Output levels that a leakage state names."""
    named = {}
    for term in when.replace(" ", "").split("&"):
        pin = term.lstrip("!")
        if pin in cell.outputs:
            named[pin] = 0 if term.startswith("!") else 1
    return named


def passive_run(cell, corner, netlist, ports, slew_ns, folder):
    """Energy of each input's rise and fall while the output stays put, at one input slew.

    Each item's story ends with the pin's rise and fall; an item with inner
    levels starts at the DC solution just before the rise. An output that the
    state names must start each window at its rail, and no output may pass
    half the swing in either window.
    """
    ramp = slew_ns / SLEW_SHARE
    copies, measures, marks = [], [], []
    for index, item in enumerate(cell.passives):
        if len(item.story) < 3 or item.story[-3][item.pin] != 0 or item.story[-2][item.pin] != 1 \
                or item.story[-1][item.pin] != 0:
            raise MeasureError(f"{cell.name} pin {item.pin} ({item.when}): the story must end with its rise and fall")
        played = item.story[-3:-2] if item.nodes else item.story[:-2]
        steps = [Step(dict(levels), hold_ns=PREP_NS) for levels in played]
        steps[0].hold_ns = START_NS
        steps += [Step(dict(item.story[-2]), ramp_ns=ramp, hold_ns=PREP_NS),
                  Step(dict(item.story[-1]), ramp_ns=ramp, hold_ns=PREP_NS)]
        copy = Copy(f"e{index}", steps, dict(item.nodes))
        _, starts, _ = waves(copy, cell.inputs)
        copies.append((copy, cell.inputs, []))
        for step_index, edge in ((len(steps) - 2, "rise"), (len(steps) - 1, "fall")):
            t0 = starts[step_index] * 1e-9
            t1 = (starts[step_index] + ramp + PREP_NS) * 1e-9
            label = f"{copy.name}_{edge}"
            measures.append(f"q_{label} integ i(v_vdd_{copy.name}) from={t0:.6e} to={t1:.6e}")
            measures.append(f"i_{label} avg i(v_vdd_{copy.name}) from={t0 - 0.5e-9:.6e} to={t0:.6e}")
            for pin in cell.outputs:
                node = f"v({pin.lower()}_{copy.name})"
                measures.append(f"a_{label}_{pin.lower()} find {node} at={t0:.6e}")
                measures.append(f"h_{label}_{pin.lower()} max {node} from={t0:.6e} to={t1:.6e}")
                measures.append(f"l_{label}_{pin.lower()} min {node} from={t0:.6e} to={t1:.6e}")
            marks.append((index, edge, label, t1 - t0))
    deck = assemble(corner, netlist, cell.name, ports, copies, measures, ramp)
    figures = run_deck(deck, folder, [m.split()[0] for m in measures])
    result = {}
    for index, edge, label, window in marks:
        item = cell.passives[index]
        for pin, level in state_outputs(cell, item.when).items():
            start = figures[f"a_{label}_{pin.lower()}"]
            if abs(start - level * corner.vdd) > RAIL_SHARE * corner.vdd:
                raise MeasureError(f"{cell.name} pin {item.pin} {edge} ({item.when}): {pin} is at {start:.3f} V "
                                   f"before the edge, not within {RAIL_SHARE:.0%} of {level * corner.vdd:g} V")
        for pin in cell.outputs:
            start = figures[f"a_{label}_{pin.lower()}"]
            swing = max(figures[f"h_{label}_{pin.lower()}"] - start, start - figures[f"l_{label}_{pin.lower()}"])
            if swing >= 0.5 * corner.vdd:
                raise MeasureError(f"{cell.name} pin {item.pin} {edge} ({item.when}): {pin} moves "
                                   f"{swing:.3f} V, so the output does not stay put")
        energy = -figures[f"q_{label}"] * corner.vdd + figures[f"i_{label}"] * corner.vdd * window
        result.setdefault((item.pin, item.when), {})[edge] = energy * 1e12
    return result
