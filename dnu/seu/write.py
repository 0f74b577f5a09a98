"""Write margin of the hardened latch"""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from dnu import spice
from dnu.nodes import STORED_ONE

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCHEMATIC = os.path.join(ROOT, "cells", "dnu_dlhq_1.spice")
FOLDER = os.path.join(ROOT, "build", "write")

# stored nodes that take the inverse of D, and those that take D, from the
# strike runs' table of levels while the output holds 1
INVERTED = tuple(node.lower() for node, level in STORED_ONE.items() if level == 0)
FOLLOWING = tuple(node.lower() for node, level in STORED_ONE.items() if level == 1)
NODES = INVERTED + FOLLOWING

# device groups that a search scales, by name in the schematic
WRITER = re.compile(r"M(NG|PG|PI|NI)\w*$", re.I)
HOLDERS = re.compile(r"M[NP][78][AB]$", re.I)

BAND = 0.10
EDGE_NS = 0.05
STEP_PS = 10
PULSE_NS = 1.0
SHORT_PULSE_NS = 1.0

# writer scales at which the short pulse must write
REQUIRED_SCALES = (1.0, 0.8)
SEARCH_COUNT = 8
SEARCH_RATIO = 1.02

# the kit's least width; a narrower finger lies outside the range the models were fitted on
LEAST_FINGER_UM = 0.15
HOLDERS_HIGH = 20.0


class SearchError(Exception):
    pass


@dataclass(frozen=True)
class Outcome:
    passed: bool
    misses: tuple


def scaled(path, pattern, factor, expected):
    """The schematic with the widths of the devices named by pattern times factor."""
    lines = spice.schematic(path).splitlines()
    found = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("XM") or not pattern.match(fields[0][1:]):
            continue
        widths = [number for number, field in enumerate(fields) if field.lower().startswith("w=")]
        if len(widths) != 1:
            raise spice.SpiceError(f"device {fields[0][1:]} in {path} has no single w=")
        value = re.fullmatch(r"w=([0-9.]+(?:[eE][-+]?[0-9]+)?)u", fields[widths[0]], re.I)
        if not value:
            raise spice.SpiceError(f"can't read the width {fields[widths[0]]} of {fields[0][1:]} in {path}")
        fields[widths[0]] = f"w={float(value.group(1)) * factor:.6g}u"
        lines[index] = " ".join(fields)
        found += 1
    if found != expected:
        raise spice.SpiceError(f"{path} holds {found} devices of the scaled group, not {expected}")
    return "\n".join(lines) + "\n"


def least_finger(path, pattern):
    """Narrowest finger (um) among the devices named by pattern."""
    fingers = []
    for line in spice.schematic(path).splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("XM") and pattern.match(fields[0][1:]):
            values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            try:
                fingers.append(float(values["w"].rstrip("u")) / int(values.get("ng", "1")))
            except (KeyError, ValueError):
                raise spice.SpiceError(f"can't read the width and fingers of {fields[0][1:]} in {path}")
    if not fingers:
        raise spice.SpiceError(f"{path} holds no device of the scaled group")
    return min(fingers)


def rail(node, data):
    return 1 - data if node in INVERTED else data


def misses(figures, data, vdd, suffix):
    """Nodes whose value at the check named by suffix lies outside its rail's band."""
    outside = []
    for node in NODES:
        name = f"{node}_{suffix}"
        if name not in figures:
            raise spice.SpiceError(f"no figure {name}")
        value = figures[name]
        if rail(node, data) == 1 and value < (1 - BAND) * vdd:
            outside.append(f"{node} {value:.3f} V")
        elif rail(node, data) == 0 and value > BAND * vdd:
            outside.append(f"{node} {value:.3f} V")
    return outside


def header(corner, title):
    return "\n".join([f"* {title}", *spice.model_lines(corner), ""])


def sources(corner, d_points, clk_points):
    vdd = corner.vdd

    def pwl(points):
        return " ".join(f"{time:g}n {level * vdd:g}" for time, level in points)

    return "\n".join([
        f"VDD vdd 0 {vdd:g}",
        "VSS vss 0 0",
        f"VD d 0 PWL({pwl(d_points)})",
        f"VCLK clk 0 PWL({pwl(clk_points)})",
        "XDUT q d clk vdd vss dnu_dlhq_1",
    ])


def probe(node):
    return "v(q)" if node == "q" else f"v(xdut.{node})"


def pulse_times(pulse):
    """Times (ns) of the pulse deck: hold the old value, change D, open CLK for pulse."""
    change = 1.0
    opens = change + 1.0
    shuts = opens + pulse
    held = shuts + EDGE_NS + 1.0
    return {"change": change, "before": opens - 0.1, "opens": opens, "end": shuts, "held": held,
            "stop": held + 0.05}


def pulse_deck(corner, data, text, pulse):
    """Old value held, D changed, then one CLK pulse of the given width (ns at half supply).

    The old value is set by .ic in hold mode rather than written, because a
    weakened write path can't be trusted to set it.
    """
    times = pulse_times(pulse)
    old = 1 - data
    d_points = [(0, old), (times["change"], old), (times["change"] + EDGE_NS, data)]
    clk_points = [(0, 0), (times["opens"], 0), (times["opens"] + EDGE_NS, 1), (times["end"], 1),
                  (times["end"] + EDGE_NS, 0)]
    start = " ".join(f"v({probe(node)[2:-1]})={rail(node, old) * corner.vdd:g}" for node in NODES)
    measures = [f".meas tran {node}_{check} find {probe(node)} at={times[check]:g}n"
                for check in ("before", "end", "held") for node in NODES]
    return "\n".join([
        header(corner, f"write of {data} through one CLK pulse of {pulse:g} ns into dnu_dlhq_1"),
        text,
        sources(corner, d_points, clk_points),
        f".ic {start}",
        f".tran {STEP_PS}p {times['stop']:g}n",
        *measures,
        ".end",
        "",
    ])


def judge(figures, data, vdd):
    """Outcome of a pulse deck. A latch that did not hold the old value first fails the run."""
    wrong = misses(figures, 1 - data, vdd, "before")
    if wrong:
        raise spice.SpiceError(f"the latch did not hold D = {1 - data} before the write: {', '.join(wrong)}")
    outside = [f"{item} at the end of the pulse" for item in misses(figures, data, vdd, "end")]
    outside += [f"{item} after CLK falls" for item in misses(figures, data, vdd, "held")]
    return Outcome(not outside, tuple(outside))


def timing_times():
    return {"edge": 1.0, "stop": 5.0}


def timing_deck(corner, data, text):
    """D changes while CLK = 1; delays from D at half supply."""
    times = timing_times()
    old = 1 - data
    d_points = [(0, old), (times["edge"], old), (times["edge"] + EDGE_NS, data)]
    clk_points = [(0, 1), (times["stop"], 1)]
    d_edge = "rise=1" if data else "fall=1"
    half = corner.vdd / 2
    lines = []

    # delays to half supply
    for node in ("n1", "n2", "q"):
        edge = "rise=1" if rail(node, data) else "fall=1"
        lines.append(f".meas tran t_{node} trig v(d) val={half:g} {d_edge} targ {probe(node)} val={half:g} {edge}")

    # last entry of every node into its band
    for node in NODES:
        if rail(node, data):
            lines.append(f".meas tran s_{node} when {probe(node)}={(1 - BAND) * corner.vdd:g} rise=last")
        else:
            lines.append(f".meas tran s_{node} when {probe(node)}={BAND * corner.vdd:g} fall=last")
    lines.append(f".meas tran t_d when v(d)={half:g} {d_edge}")
    return "\n".join([
        header(corner, f"write time of {data} into dnu_dlhq_1 with CLK = 1"),
        text,
        sources(corner, d_points, clk_points),
        f".tran {STEP_PS}p {times['stop']:g}n",
        *lines,
        ".end",
        "",
    ])


def timing_names():
    return ["t_n1", "t_n2", "t_q", "t_d"] + [f"s_{node}" for node in NODES]


def write_time(corner, data, folder, path=SCHEMATIC):
    """Write times (ps) at the schematic's own sizes: to N1, N2, Q and until every node is settled."""
    text = scaled(path, WRITER, 1.0, 10)
    figures = spice.run(timing_deck(corner, data, text), folder, timing_names())
    settle = max(figures[f"s_{node}"] for node in NODES) - figures["t_d"]
    result = {node: figures[f"t_{node}"] * 1e12 for node in ("n1", "n2", "q")}
    result["settle"] = settle * 1e12
    for name, value in result.items():
        if not value > 0:
            raise spice.SpiceError(f"write time to {name} at {corner.name} is {value:g} ps")
    return result


def bisect(passes, low, high, count=SEARCH_COUNT, ratio=SEARCH_RATIO):
    """Bounds (low, high) of the factor where passes changes, high / low at most ratio.

    The ends must differ in outcome. Steps are geometric. A search that is still
    wider than ratio after count steps is undecided and fails.
    """
    if not 0 < low < high:
        raise SearchError(f"search range {low:g} to {high:g} is not increasing and positive")
    low_passes = passes(low)
    high_passes = passes(high)
    if low_passes == high_passes:
        word = "passes" if low_passes else "fails"
        raise SearchError(f"the write {word} at both ends, {low:g} and {high:g}, so they bracket no change")
    for step in range(count):
        if high / low <= ratio:
            break
        middle = math.sqrt(low * high)
        if passes(middle) == low_passes:
            low = middle
        else:
            high = middle
    if high / low > ratio:
        raise SearchError(f"undecided after {count} steps: between {low:.4g} and {high:.4g}")
    return low, high


def search_limit(passes, low, high, weakens, count=SEARCH_COUNT, ratio=SEARCH_RATIO):
    """Limit factor, the factor just past it, and whether the limit is the far end.

    The end at the schematic's own sizes (high when weakens, else low) must
    write. A write that still completes at the far end makes that end a bound,
    and a write that fails at both ends fails the search.
    """
    seen = {}

    def judged(factor):
        if factor not in seen:
            seen[factor] = passes(factor)
        return seen[factor]

    if not 0 < low < high:
        raise SearchError(f"search range {low:g} to {high:g} is not increasing and positive")
    near, far = (high, low) if weakens else (low, high)
    if not judged(near):
        if judged(far):
            raise SearchError(f"the write fails at x{near:g} but completes at x{far:g}, so it does not change once")
        raise SearchError(f"the write fails at both ends, {low:g} and {high:g}")
    if judged(far):
        return far, None, True
    low, high = bisect(judged, low, high, count, ratio)
    return (high, low, False) if weakens else (low, high, False)


@dataclass(frozen=True)
class Search:
    name: str
    pattern: re.Pattern
    devices: int
    weakens: bool


# the write path, weakened from x1 down to the kit's least width: least factor at which the write completes
WEAKER_WRITER = Search("writer", WRITER, 10, True)
# CE7 and CE8, strengthened from x1 up to x20: greatest factor at which the write completes
STRONGER_HOLDERS = Search("holders", HOLDERS, 8, False)


def search_range(search, path=SCHEMATIC):
    """Factors of a search's two ends; the writer ends where its narrowest finger reaches the least width."""
    if search.weakens:
        return LEAST_FINGER_UM / least_finger(path, search.pattern), 1.0
    return 1.0, HOLDERS_HIGH


def summary(items, shown=4):
    more = f" and {len(items) - shown} more" if len(items) > shown else ""
    return "; ".join(items[:shown]) + more


def margin(corner, data, search, pulse, folder, path=SCHEMATIC):
    """Limit factor of one search and the failures seen just past it."""
    seen = {}

    def passes(factor):
        text = scaled(path, search.pattern, factor, search.devices)
        run_folder = os.path.join(folder, f"{search.name}_{factor:.5f}")
        figures = spice.run(pulse_deck(corner, data, text, pulse), run_folder, pulse_names())
        outcome = judge(figures, data, corner.vdd)
        seen[factor] = outcome
        print(f"  {corner.name} write {data} {search.name} x{factor:.4f}: "
              f"{'writes' if outcome.passed else 'fails: ' + summary(outcome.misses)}", flush=True)
        return outcome.passed

    low, high = search_range(search, path)
    limit, past, bound = search_limit(passes, low, high, search.weakens)
    return {"limit": limit, "past": past, "bound": bound, "misses": seen[past].misses if past else ()}


def search_or_failure(corner, data, search, pulse, folder):
    try:
        return margin(corner, data, search, pulse, folder)
    except SearchError as error:
        print(f"  {corner.name} write {data} {search.name}: search failed, {error}", flush=True)
        return {"failed": str(error)}


def pulse_names():
    return [f"{node}_{check}" for check in ("before", "end", "held") for node in NODES]


def pulse_outcome(corner, data, pulse, factor, folder, path=SCHEMATIC):
    """Outcome of one CLK pulse with the writer scaled by factor; a run that fails raises."""
    text = scaled(path, WRITER, factor, 10)
    figures = spice.run(pulse_deck(corner, data, text, pulse), folder, pulse_names())
    return judge(figures, data, corner.vdd)


def short_pulse(corner, data, folder, path=SCHEMATIC):
    """Outcomes of the short CLK pulse at each required writer scale."""
    found = {}
    for factor in REQUIRED_SCALES:
        outcome = pulse_outcome(corner, data, SHORT_PULSE_NS, factor, os.path.join(folder, f"x{factor:g}"), path)
        print(f"  {corner.name} write {data} in {SHORT_PULSE_NS:g} ns at x{factor:g}: "
              f"{'writes' if outcome.passed else 'fails: ' + summary(outcome.misses)}", flush=True)
        found[factor] = outcome
    return found


def requirement(path, folder, workers):
    """Outcome of the short pulse at both corners, both data values and each required writer scale.

    A run that fails in ngspice raises, so that it never counts as a write.
    """
    cases = [(corner, data, factor) for corner in spice.CORNERS.values() for data in (1, 0)
             for factor in REQUIRED_SCALES]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(pulse_outcome, corner, data, SHORT_PULSE_NS, factor,
                               os.path.join(folder, f"{corner.name}_write{data}_x{factor:g}"), path)
                   for corner, data, factor in cases]
        return {(corner.name, data, factor): future.result()
                for (corner, data, factor), future in zip(cases, futures)}


def case(corner, data, pulse, folder):
    where = os.path.join(folder, f"{corner.name}_write{data}")
    times = write_time(corner, data, os.path.join(where, "timing"))
    short = short_pulse(corner, data, os.path.join(where, "short"))
    holders = search_or_failure(corner, data, STRONGER_HOLDERS, pulse, where)
    writer = search_or_failure(corner, data, WEAKER_WRITER, pulse, where)
    return {"corner": corner.name, "data": data, "times": times, "short": short, "writer": writer,
            "holders": holders}


def cell(found, invert):
    if "failed" in found:
        return "search failed"
    figure = f"{1 / found['limit'] if invert else found['limit']:.2f}"
    if not found["bound"]:
        return figure
    if invert:
        return f"at least {figure} (writer at the kit's least width)"
    return f"at least {found['limit']:g}"


def short_cell(outcomes):
    return ", ".join(f"x{factor:g} {'writes' if outcome.passed else 'fails'}" for factor, outcome in outcomes.items())


def table(results, pulse):
    rows = [
        f"| Corner | Write | CE7, CE8 margin | Writer margin | N1 (ps) | N2 (ps) | Q (ps) | Settled (ps) "
        f"| {SHORT_PULSE_NS:g} ns pulse, writer |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        times = result["times"]
        rows.append(
            f"| `{result['corner']}` | {result['data']} over {1 - result['data']} "
            f"| {cell(result['holders'], False)} | {cell(result['writer'], True)} "
            f"| {times['n1']:.0f} | {times['n2']:.0f} | {times['q']:.0f} | {times['settle']:.0f} "
            f"| {short_cell(result['short'])} |"
        )
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write margin of dnu_dlhq_1 at both library corners")
    parser.add_argument("--pulse", type=float, default=PULSE_NS, help="CLK pulse width in ns")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--folder", default=FOLDER)
    parser.add_argument("--corners", nargs="+", default=list(spice.CORNERS))
    options = parser.parse_args(argv)
    corners = [spice.CORNERS[name] for name in options.corners]
    jobs = [(corner, data) for corner in corners for data in (1, 0)]
    print(f"write bench: {len(jobs)} cases, CLK pulse {options.pulse:g} ns, {options.jobs} jobs", flush=True)

    # run the cases, two searches each
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(case, corner, data, options.pulse, options.folder) for corner, data in jobs]
        results = [future.result() for future in futures]

    text = table(results, options.pulse)
    os.makedirs(options.folder, exist_ok=True)
    report = os.path.join(options.folder, "write_margin.md")
    with open(report, "w") as handle:
        handle.write(f"<!-- generated by python -m dnu.seu.write --pulse {options.pulse:g} -->\n\n{text}\n")
    print(text)

    # name what failed just past each limit
    failed = 0
    for result in results:
        label = f"{result['corner']} write {result['data']}"
        for factor, outcome in result["short"].items():
            if not outcome.passed:
                print(f"{label}, {SHORT_PULSE_NS:g} ns pulse at x{factor:g}: {summary(outcome.misses)}")
        for name in ("holders", "writer"):
            found = result[name]
            if "failed" in found:
                failed += 1
                print(f"{label}, {name}: search failed, {found['failed']}")
            elif found["bound"]:
                print(f"{label}, {name}: still writes at the end of the range, x{found['limit']:.3f}")
            else:
                print(f"{label}, {name} past the limit (x{found['past']:.3f}): {summary(found['misses'])}")
    print(f"table written to {report}")
    if failed:
        print(f"write bench failed: {failed} searches undecided or unbracketed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, SearchError) as error:
        print(f"write bench failed: {error}", file=sys.stderr)
        sys.exit(1)
