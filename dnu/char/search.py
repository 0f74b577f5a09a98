"""Setup, hold and pulse width by counted bisection"""

import math
import os
from dataclasses import dataclass, field
from typing import Callable, Dict, List, Tuple

from dnu.char.deck import (SLEW_SHARE, DeckError, inner_nodes, largest_step, nodes, nodesets, opening, read_netlist,
                           transient)
from dnu.char.measure import CONSTRAINT_SLEWS_NS, run_deck

# bracket that the bisections must leave; their count follows from the range
RESOLUTION_NS = 0.004

# A setup or pulse width works while the output passes half the swing at most
# this share later than with ample time and stays past it until the store
# time; a hold works while the output strays no more than this share of the
# swing. Both keep the searches away from metastable runs.
PUSHOUT_SHARE = 0.1
GLITCH_SHARE = 0.1

# time before the first edge; time the reference edge gets; time a glitch gets to show;
# time after the enable has closed by which a written value must hold
LEAD_NS = 0.5
REFERENCE_NS = {"tt": 3.0, "ss": 4.5}
GLITCH_NS = {"tt": 1.0, "ss": 1.5}
STORE_NS = {"tt": 2.0, "ss": 3.0}

# furthest a setup or a pulse width is searched beyond the ramps
SETUP_REACH_NS = 1.0
PULSE_REACH_NS = 2.0

# A point next to measured ones is searched between their least and greatest
# result, widened by the pad; a bracket that misses is widened this many
# times, each time by this factor of its width, away from the side that missed.
PAD_NS = 0.256
WIDENINGS = 3
WIDEN_FACTOR = 4


class SearchError(Exception):
    pass


@dataclass
class Point:
    """One table point: the edges around the offset that is searched.

    A point with a pushout judges the output from the deadline after the
    input edge at edge_at until store_at, once the enable has closed; one
    without judges a glitch from check_from to stop. The edges and times are
    straight in the offset between the kinks.
    """
    key: Tuple
    edges: Callable[[float], Dict[str, List[Tuple[float, float, float]]]]
    start: Dict[str, int]
    output: str
    want: int
    pushout: bool
    edge_at: Callable[[float], float] = None
    store_at: Callable[[float], float] = None
    check_from: Callable[[float], float] = None
    stop: Callable[[float], float] = None
    kinks: List[float] = field(default_factory=list)
    # inner nodes that hold a stored value at the start, as a start for the DC solution
    held: Dict[str, int] = field(default_factory=dict)


def corners(start, edges):
    """Each pin's source as (time, level) corners, from its starting level and edges."""
    table = {}
    for pin, level in start.items():
        points = [(0.0, level)]
        for begin, ramp, new in sorted(edges.get(pin, [])):
            points += [(begin, points[-1][1]), (begin + ramp, new)]
        table[pin] = points
    return table


def pwl_lines(copy, ports, cell, start, edges, vdd):
    """The copy with sources made of explicit edges: (start time, ramp, level)."""
    lines = [f"x_{copy} {' '.join(nodes(ports, copy))} {cell}", f"v_vdd_{copy} vdd_{copy} 0 {vdd:g}"]
    for pin, points in corners(start, edges).items():
        if any(b[0] < a[0] for a, b in zip(points, points[1:])):
            raise SearchError(f"copy {copy}: edges of {pin} overlap")
        text = " ".join(f"{t * 1e-9:.6e} {v * vdd:.6g}" for t, v in points)
        lines.append(f"v_{pin.lower()}_{copy} {pin.lower()}_{copy} 0 pwl({text})")
    return lines


def copy_lines(title, cell, corner, netlist, ports, point, edges):
    """A search deck's opening and its one copy, started from the point's held nodes."""
    lines = opening(title, corner, netlist, cell.name)
    lines += pwl_lines("k0", ports, cell.name, point.start, edges, corner.vdd)
    try:
        known = inner_nodes(read_netlist(netlist, cell.name)[0], cell.name) if point.held else frozenset()
        lines += nodesets(cell.name, "k0", point.held, known, corner.vdd)
    except DeckError as error:
        raise SearchError(str(error))
    lines.append(f"c_k0 {point.output.lower()}_k0 0 1e-15")
    return lines


def reference(cell, corner, netlist, ports, point, offset, folder):
    """Delay of a pushout point's output edge at an ample offset (ns); the written value must hold.

    The output must pass half the swing after the input edge and stay past
    it from the deadline that the delay gives until the store time.
    """
    half = 0.5 * corner.vdd
    rail = point.want * corner.vdd
    edges = point.edges(offset)
    fastest = min(ramp for pin_edges in edges.values() for _, ramp, _ in pin_edges)
    begin = point.edge_at(offset)
    end = max(begin + REFERENCE_NS[corner.process], point.store_at(offset))
    node = f"v({point.output.lower()}_k0)"
    sense = "rise" if point.want else "fall"
    extreme = "min" if point.want else "max"

    lines = copy_lines(f"* reference edge of {cell.name} at {corner.name}", cell, corner, netlist, ports, point,
                       edges)
    lines += [transient(end, fastest), ".control", "run",
              f"meas tran t_k0 when {node}={half:g} {sense}=1 td={begin * 1e-9:.6e}",
              f"let deadline = t_k0 + {PUSHOUT_SHARE:g} * (t_k0 - {begin * 1e-9:.6e})",
              f"meas tran g_k0 {extreme} {node} from=$&deadline to={end * 1e-9:.6e}",
              f"meas tran s_k0 find {node} at={end * 1e-9:.6e}",
              ".endc", ".end"]
    figures = run_deck("\n".join(lines) + "\n", folder, ["t_k0", "g_k0", "s_k0"])

    delay = figures["t_k0"] * 1e9 - begin
    if not delay > 0:
        raise SearchError(f"{cell.name} {point.key}: reference delay {delay!r} ns")
    if max(abs(figures["g_k0"] - rail), abs(figures["s_k0"] - rail)) >= half:
        raise SearchError(f"{cell.name} {point.key}: the value written at {offset:.4g} ns does not hold, "
                          f"so the search range does not hold the limit")
    return delay


def limit_of(delay):
    """Deadline after the input edge (ns) for a reference delay."""
    return delay * (1 + PUSHOUT_SHARE)


def count(low, high):
    """Bisections that take a range down to the resolution."""
    width = high - low
    if width <= 0:
        raise SearchError(f"an empty search range, {width:.4g} ns wide")
    return max(0, math.ceil(math.log2(width / RESOLUTION_NS)))


def times(point, limit, offset):
    """Source corners and the judged window at an offset."""
    table = corners(point.start, point.edges(offset))
    if point.pushout:
        deadline = point.edge_at(offset) + limit
        if deadline >= point.store_at(offset):
            raise SearchError(f"{point.key}: at {offset:.4g} ns the deadline falls after the store time")
        window = (deadline, point.store_at(offset))
    else:
        window = (point.check_from(offset), point.stop(offset))
    return table, window


def pieces(point, limit, low, high):
    """Every corner time and level, and the window, as a + b * offset on each stretch between kinks.

    Each stretch is checked at its ends and middle, so a point whose edges
    are not straight between its kinks fails.
    """
    splits = sorted(kink for kink in point.kinks if low < kink < high)
    bounds = [low] + splits + [high]
    result = []
    for first, last in zip(bounds, bounds[1:]):
        span = last - first
        a, b = first + span / 4, first + 3 * span / 4
        (table_a, window_a), (table_b, window_b) = times(point, limit, a), times(point, limit, b)

        def line(x, y):
            slope = (y - x) / (b - a)
            return x - slope * a, slope

        fitted = {}
        for pin in table_a:
            if len(table_a[pin]) != len(table_b[pin]):
                raise SearchError(f"{point.key}: the edges of {pin} change in number between kinks")
            fitted[pin] = [(line(ta, tb), line(va, vb)) for (ta, va), (tb, vb) in zip(table_a[pin], table_b[pin])]
        window = [line(x, y) for x, y in zip(window_a, window_b)]

        for check in (first, first + span / 2, last):
            table_c, window_c = times(point, limit, check)
            for pin, terms in fitted.items():
                for ((ta, tb), (va, vb)), (time, level) in zip(terms, table_c[pin]):
                    if abs(time - (ta + tb * check)) > 1e-9 or abs(level - (va + vb * check)) > 1e-9:
                        raise SearchError(f"{point.key}: the edges of {pin} do not move in step with the offset")
            for (wa, wb), value in zip(window, window_c):
                if abs(value - (wa + wb * check)) > 1e-9:
                    raise SearchError(f"{point.key}: the judged window does not move in step with the offset")
        result.append((first, fitted, window))
    return result


def in_loop(cell, corner, netlist, ports, point, low, high, limit, folder, known=(False, False), steps=None):
    """Bisection of one point between low and high inside one ngspice run.

    Each step is a transient with the sources altered, so that the models
    load once. An end that no step has judged is run at the close, unless
    known says it fails (low) or works (high) already. The verdict is
    'found' with the working end, or 'below' or 'above' where the limit lies
    outside the range.
    """
    steps = count(low, high) if steps is None else steps
    copy = "k0"
    vdd = corner.vdd
    rail = point.want * vdd
    node = f"v({point.output.lower()}_{copy})"
    extreme = "min" if point.want else "max"
    band = 0.5 * vdd if point.pushout else GLITCH_SHARE * vdd
    stretches = pieces(point, limit, low, high)

    lines = copy_lines(f"* search on {cell.name} at {corner.name}", cell, corner, netlist, ports, point,
                       point.edges(high))
    fastest = min(ramp for offset in (low, high) for edges in point.edges(offset).values()
                  for _, ramp, _ in edges if ramp > 0)
    largest = largest_step(fastest)

    def timed(name, a, b, scale=1e-9):
        return f"let {name} = {a * scale:.9e} + {b * scale:.9e} * offset"

    def stretch(fitted, window):
        block = []
        for pin, terms in fitted.items():
            names = []
            for index, ((ta, tb), (va, vb)) in enumerate(terms):
                block.append(timed(f"t_{pin.lower()}_{index}", ta, tb))
                block.append(timed(f"v_{pin.lower()}_{index}", va * vdd, vb * vdd, scale=1.0))
                names.append(f"$&t_{pin.lower()}_{index} $&v_{pin.lower()}_{index}")
            block.append(f"alter @v_{pin.lower()}_{copy}[pwl] = [ {' '.join(names)} ]")
        (fa, fb), (ea, eb) = window
        block += [timed("tfrom", fa, fb), timed("tend", ea, eb)]
        return block

    def run(offset_expression):
        block = [f"let offset = {offset_expression}"]
        for index, (first, fitted, window) in enumerate(stretches):
            if index:
                block.append(f"if offset >= {first:.9e}")
            block += stretch(fitted, window)
            if index:
                block.append("end")
        # ngspice's extreme over a window leaves out the values at its ends,
        # which fall between time points, so they are judged on their own
        block += ["let tstop = tend + 2e-11",
                  f"tran {largest * 1e-9:.4e} $&tstop 0 {largest * 1e-9:.4e}",
                  f"meas tran e {extreme} {node} from=$&tfrom to=$&tend",
                  f"meas tran f find {node} at=$&tfrom",
                  f"meas tran g find {node} at=$&tend",
                  f"let margin = {band:g} - max(max(abs(e - {rail:g}), abs(f - {rail:g})), abs(g - {rail:g}))",
                  "destroy all"]
        return block

    # vectors made before the first transient live on after each destroy
    lines.append(".control")
    lines += [f"let lo = {low:.9e}", f"let hi = {high:.9e}", "let mid = lo", "let offset = lo",
              "let margin = 0", "let works = 0", "let fails = 0", "let low_margin = -1", "let high_margin = 1",
              "let tfrom = 0", "let tend = 0", "let tstop = 0"]
    names = {f"{kind}_{pin.lower()}_{index}" for _, fitted, _ in stretches for pin, terms in fitted.items()
             for index in range(len(terms)) for kind in "tv"}
    lines += [f"let {name} = 0" for name in sorted(names)]
    lines.append(f"repeat {steps}")
    lines.append("let mid = (lo + hi) / 2")
    lines += run("mid")
    lines += ["if margin >= 0", "let hi = mid", "let works = works + 1",
              "else", "let lo = mid", "let fails = fails + 1", "end"]
    lines.append("end")
    if not known[0]:
        lines += ["if fails = 0"] + run(f"{low:.9e}") + ["let low_margin = margin", "end"]
    if not known[1]:
        lines += ["if works = 0"] + run(f"{high:.9e}") + ["let high_margin = margin", "end"]
    lines += ["print lo", "print hi", "print works", "print fails", "print low_margin", "print high_margin",
              ".endc", ".end"]
    figures = run_deck("\n".join(lines) + "\n", folder,
                       ["lo", "hi", "works", "fails", "low_margin", "high_margin"])
    return verdict(cell, point, low, high, steps, figures)


def verdict(cell, point, low, high, steps, figures):
    """What a bisection's figures say: the limit found, or the side of the range it lies beyond."""
    below = figures["fails"] == 0 and figures["low_margin"] >= 0
    above = figures["works"] == 0 and figures["high_margin"] < 0
    if below and above:
        raise SearchError(f"{cell.name} {point.key}: works at {low:.4g} ns and fails at {high:.4g} ns")
    if below:
        return "below", low
    if above:
        return "above", high
    found_low, found_high = figures["lo"], figures["hi"]
    if found_high - found_low > RESOLUTION_NS * 1.0001:
        raise SearchError(f"{cell.name} {point.key}: after {steps} bisections the limit lies between "
                          f"{found_low:.4g} and {found_high:.4g} ns, wider than {RESOLUTION_NS} ns")
    return "found", found_high


def widen(cell, key, place, low, high, loop, whole):
    """The limit between low and high, the range widened away from a side it misses, a counted number of times.

    place(low, high) gives the point with its edges set for a range, and
    loop(point, low, high, known, attempt) bisects it. A widened range stays
    inside whole, the point's full range, whose ends fail and work for
    certain.
    """
    least, most = whole
    known = (False, False)
    for attempt in range(WIDENINGS + 1):
        side, value = loop(place(low, high), low, high, known, attempt)
        if side == "found":
            return value
        width = (high - low) * WIDEN_FACTOR
        if side == "below":
            if low <= least:
                raise SearchError(f"{cell.name} {key}: works already at {low:.4g} ns, the low end of its whole range")
            low, high, known = max(least, low - width), low, (False, True)
        else:
            if high >= most:
                raise SearchError(f"{cell.name} {key}: fails still at {high:.4g} ns, the high end of its whole range")
            low, high, known = high, min(most, high + width), (True, False)
    raise SearchError(f"{cell.name} {key}: the limit still lies outside the range after {WIDENINGS} widenings")


def search_point(cell, corner, netlist, ports, place, low, high, limit, folder, whole=None):
    """One table point, bisected inside one ngspice run for each range tried, inside its whole range."""
    def loop(point, lo, hi, known, attempt):
        return in_loop(cell, corner, netlist, ports, point, lo, hi, limit,
                       os.path.join(folder, f"range{attempt}"), known)
    whole = whole or (low, high)
    low, high = max(low, whole[0]), min(high, whole[1])
    key = place(low, high).key
    return widen(cell, key, place, low, high, loop, whole)


def bracket(neighbours, pad=PAD_NS):
    """Search range around the results next to a point and their straight continuations."""
    values = list(neighbours)
    if not values:
        raise SearchError("a bracket needs at least one neighbouring result")
    if any(not math.isfinite(value) for value in values):
        raise SearchError(f"a neighbouring result is not a number: {values}")
    return min(values) - pad, max(values) + pad


def continued(near, far, slews, index, step):
    """The straight line through two results one and two steps back, carried to the point."""
    return near + (near - far) * (slews[index] - slews[index - step]) / (slews[index - step] - slews[index - 2 * step])


def table_neighbours(done, row, column, slews=CONSTRAINT_SLEWS_NS):
    """Results next to a table point that are known, by (row, column), and their continuations."""
    values = []
    if row >= 1:
        values.append(done[(row - 1, column)])
    if column >= 1:
        values.append(done[(row, column - 1)])
    if row >= 2:
        values.append(continued(done[(row - 1, column)], done[(row - 2, column)], slews, row, 1))
    if column >= 2:
        values.append(continued(done[(row, column - 1)], done[(row, column - 2)], slews, column, 1))
    return values


def ramp(slew):
    return slew / SLEW_SHARE


def setup_point(data, enable, output, rising, store, data_slew, clock_slew):
    """A setup point: data edge before the enable's fall, by offset, and its full range."""
    old, new = (0, 1) if rising else (1, 0)
    rd, rc = ramp(data_slew), ramp(clock_slew)

    def place(low, high):
        base = LEAD_NS + max(high + rd / 2, rc / 2)
        return Point(
            key=("setup", "rise" if rising else "fall", data_slew, clock_slew),
            edges=lambda offset: {enable: [(base - rc / 2, rc, 0)], data: [(base - offset - rd / 2, rd, new)]},
            start={data: old, enable: 1}, output=output, want=new, pushout=True,
            edge_at=lambda offset: base - offset, store_at=lambda offset: base + rc / 2 + store)

    # the data's half-way point after the enable has closed fails for certain
    return place, -rc / 2 - 0.1, (rd + rc) / 2 + SETUP_REACH_NS


def hold_point(data, enable, output, rising, glitch, data_slew, clock_slew):
    """A hold point: data edge after the enable's fall, by offset, and its full range."""
    old, new = (0, 1) if rising else (1, 0)
    rd, rc = ramp(data_slew), ramp(clock_slew)

    def place(low, high):
        base = LEAD_NS + max(rc / 2, rd / 2 - low)
        return Point(
            key=("hold", "rise" if rising else "fall", data_slew, clock_slew),
            edges=lambda offset: {enable: [(base - rc / 2, rc, 0)], data: [(base + offset - rd / 2, rd, new)]},
            start={data: old, enable: 1}, output=output, want=old, pushout=False,
            check_from=lambda offset: base - rc / 2,
            stop=lambda offset: base + max(rc / 2, offset + rd / 2) + glitch,
            kinks=[(rc - rd) / 2])

    return place, -(rd + rc) / 2 - 0.5, (rd + rc) / 2 + 0.6


def pulse_point(data, enable, output, store, clock_slew, value, held):
    """The enable's least high pulse at one slew that still writes a value over the other, and its full range.

    The copy starts closed, holding the other value (held gives its inner
    nodes), with the new value on the data pin. The pulse's width is taken
    at half the swing. A pulse narrower than its ramp is a triangle at the
    ramp's slope that turns before the rail.
    """
    rc = ramp(clock_slew)
    base = LEAD_NS

    def edges(width):
        if width >= rc:
            return {enable: [(base, rc, 1), (base + width, rc, 0)]}
        top = (width + rc) / 2
        return {enable: [(base, top, top / rc), (base + top, top, 0)]}

    def place(low, high):
        return Point(
            key=("pulse", value, clock_slew), edges=edges, start={data: value, enable: 0}, output=output,
            want=value, pushout=True, edge_at=lambda width: base + rc / 2,
            store_at=lambda width: base + width + rc + store, kinks=[rc], held=dict(held))

    return place, 0.0, rc + PULSE_REACH_NS


def widest(first, second):
    """Point by point, the wider of two pulse widths, so that both values are written."""
    if len(first) != len(second):
        raise SearchError(f"pulse widths for {len(first)} and {len(second)} slews")
    return [max(a, b) for a, b in zip(first, second)]
