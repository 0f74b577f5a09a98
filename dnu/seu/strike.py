"""Strike runs on the latch"""

import os
from dataclasses import dataclass

from dnu.nodes import CELL, CLOCKS, INPUT, NODES, levels
from dnu.spice import CORNERS, SpiceError, model_lines, run

# nodes judged after a strike
JUDGED = NODES + ("Q",)

# share of the supply a node may sit off its rail and still count as recovered
RAIL_SHARE = 0.10

STRIKE_AT_NS = 1.0
JUDGE_AFTER_NS = 2.0
SETTLED_AT_NS = 0.95


@dataclass(frozen=True)
class Pulse:
    charge_fc: float
    rise_ps: float
    fall_ps: float


@dataclass(frozen=True)
class Run:
    corner: str
    stored: int
    nodes: tuple
    pulse: Pulse
    data_equal: bool = False

    @property
    def name(self):
        struck = "_".join(self.nodes)
        data = "_dsame" if self.data_equal else ""
        return f"{self.corner}_s{self.stored}{data}_{struck}_{self.pulse.charge_fc:g}fc"


@dataclass(frozen=True)
class Result:
    run: Run
    after: dict
    off: tuple
    deviation: float
    clock_lows: dict
    excursion: dict

    def widest(self):
        """Node not struck that swung furthest towards the other rail, and its share of the supply."""
        spared = {node: share for node, share in self.excursion.items() if node not in self.run.nodes}
        node = max(spared, key=lambda name: (spared[name], name))
        return node, spared[node]

    @property
    def recovered(self):
        return not self.off


def node_value(stored, node, data_equal=False):
    for name, value in levels(stored).items():
        if name.lower() == node.lower():
            return value
    if node in CLOCKS:
        return 1
    if node == INPUT:
        return 1 - data(stored, data_equal)
    raise SpiceError(f"no stored value is known for node {node}")


def peak_amps(pulse):
    """Peak of the double exponential whose integral is the pulse's charge."""
    if pulse.fall_ps <= pulse.rise_ps:
        raise SpiceError(f"fall time {pulse.fall_ps} ps must exceed rise time {pulse.rise_ps} ps")
    return pulse.charge_fc * 1e-15 / ((pulse.fall_ps - pulse.rise_ps) * 1e-12)


def shape(peak, pulse, delay_ns):
    """Arguments of the ngspice EXP source, with its two delays equal."""
    delay = f"{delay_ns:g}n"
    return f"0 {peak:.6e} {delay} {pulse.rise_ps:g}p {delay} {pulse.fall_ps:g}p"


def ends(node, value):
    """Terminals of a strike source: out of a node at 1 into VSS, into a node at 0 from VDD."""
    if value == 1:
        return f"{node} VSS"
    if value == 0:
        return f"VDD {node}"
    raise SpiceError(f"node {node} has no logic value to strike from")


def source(name, node, value, pulse, delay_ns):
    """Strike current source on a node that holds value."""
    return f"{name} {ends(node, value)} EXP({shape(peak_amps(pulse), pulse, delay_ns)})"


def breakpoints(pulse, delay_ns):
    """A dummy source whose corners hold the time step to the rise time while the strike lasts.

    Without them the 10 ps step limit let a lone node lose 2.5% less charge
    than asked.
    """
    count = int(round(6 * pulse.fall_ps / pulse.rise_ps))
    corners = " ".join(f"{delay_ns * 1000 + index * pulse.rise_ps:g}p {index % 2}" for index in range(count + 1))
    return [f"VSTEP step 0 PWL(0 0 {corners})", "RSTEP step 0 1meg"]


def transient(window_ns):
    return f".tran 1p {window_ns:g}n 0 10p"


def judge(after, expected, vdd):
    """Nodes off their rail and the largest deviation, as a share of the supply."""
    off = []
    deviation = 0.0
    for node, value in expected.items():
        if node not in after:
            raise SpiceError(f"no voltage was measured on node {node}")
        share = abs(after[node] - value * vdd) / vdd
        deviation = max(deviation, share)
        if share > RAIL_SHARE:
            off.append(node)
    return tuple(off), deviation


def data(stored, data_equal):
    """Level of D in hold: the stored value, or by default its opposite."""
    if stored not in (0, 1):
        raise SpiceError(f"stored value {stored!r} is neither 0 nor 1")
    return stored if data_equal else 1 - stored


def probe(node):
    return "v(q)" if node == "Q" else f"v(x1.{node.lower()})"


def deck(netlist, run_spec):
    """Hold-mode deck of one strike on the schematic's text."""
    corner = CORNERS[run_spec.corner]
    expected = levels(run_spec.stored)
    sources = [source(f"ISTRIKE{index}", node, node_value(run_spec.stored, node, run_spec.data_equal),
                      run_spec.pulse, STRIKE_AT_NS)
               for index, node in enumerate(run_spec.nodes)]

    # add the strike sources inside the cell to reach its inner nodes
    head, separator, tail = netlist.rpartition(".ends")
    if not separator:
        raise SpiceError("the latch netlist has no .ends")
    cell = head + "\n".join(sources) + "\n" + separator + tail

    # hold D at the opposite of the stored value, the worst case for a gate that
    # opens, unless the run asks for D equal to it, the normal state in hold
    level = data(run_spec.stored, run_spec.data_equal) * corner.vdd
    initial = " ".join(f"v(x1.{node.lower()})={value * corner.vdd:g}"
                       for node, value in expected.items() if node != "Q")
    window = STRIKE_AT_NS + JUDGE_AFTER_NS
    lines = [f"* strike run of {CELL}, {run_spec.name}"]
    lines += model_lines(corner)
    lines += [cell,
              f"VDD vdd 0 {corner.vdd:g}",
              "VSS vss 0 0",
              "VCLK clk 0 0",
              f"VD d 0 {level:g}",
              f"X1 q d clk vdd vss {CELL}"]
    lines += breakpoints(run_spec.pulse, STRIKE_AT_NS)
    lines += [f".ic {initial}", transient(window)]
    for node in JUDGED:
        lines.append(f".meas tran before_{node.lower()} find {probe(node)} at={SETTLED_AT_NS:g}n")
        lines.append(f".meas tran after_{node.lower()} find {probe(node)} at={window:g}n")
    for node, value in expected.items():
        extreme = "min" if value else "max"
        lines.append(f".meas tran peak_{node.lower()} {extreme} {probe(node)} from={STRIKE_AT_NS:g}n to={window:g}n")
    for clock in CLOCKS:
        lines.append(f".meas tran low_{clock} min v(x1.{clock}) from={STRIKE_AT_NS:g}n to={window:g}n")
    lines += [".end", ""]
    return "\n".join(lines)


def strike(netlist, run_spec, folder):
    """Run one strike and judge it; a latch that is off its rails before the strike fails."""
    corner = CORNERS[run_spec.corner]
    expected = levels(run_spec.stored)
    names = [f"{when}_{node.lower()}" for node in JUDGED for when in ("before", "after")]
    names += [f"low_{clock}" for clock in CLOCKS]
    names += [f"peak_{node.lower()}" for node in JUDGED]
    figures = run(deck(netlist, run_spec), folder, names)
    before = {node: figures[f"before_{node.lower()}"] for node in JUDGED}
    unsettled, _ = judge(before, expected, corner.vdd)
    if unsettled:
        raise SpiceError(f"{os.path.basename(folder)}: {', '.join(unsettled)} off the rail before the strike")
    after = {node: figures[f"after_{node.lower()}"] for node in JUDGED}
    off, deviation = judge(after, expected, corner.vdd)
    lows = {clock: figures[f"low_{clock}"] for clock in CLOCKS}
    excursion = {node: abs(figures[f"peak_{node.lower()}"] - expected[node] * corner.vdd) / corner.vdd
                 for node in JUDGED}
    return Result(run_spec, after, off, deviation, lows, excursion)
