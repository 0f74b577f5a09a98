"""Strike runs that share one ngspice run"""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from dnu.nodes import CELL, levels
from dnu.seu.strike import (JUDGE_AFTER_NS, SETTLED_AT_NS, STRIKE_AT_NS, Pulse, breakpoints, ends, judge,
                             peak_amps, probe, shape)
from dnu.spice import SpiceError, run

# largest time step, a fiftieth of the 3 ns window; the breakpoints hold the step
# to the rise time while the strike lasts
LARGEST_STEP_PS = 60

# transients in one ngspice run, so that the models load once for many strikes
BATCH = 16


@dataclass(frozen=True)
class Latch:
    """A latch in hold mode: its cell, the stored levels of its nodes and the nodes judged after a strike."""
    cell: str
    stored_levels: object
    judged: tuple

    def expected(self, stored):
        found = self.stored_levels(stored)
        missing = [node for node in self.judged if node not in found]
        if missing:
            raise SpiceError(f"{self.cell} has no stored level for {', '.join(missing)}")
        return {node: found[node] for node in self.judged}


def kit_levels(stored):
    """Kit latch: qint follows D and the pin Q equals it."""
    if stored not in (0, 1):
        raise SpiceError(f"stored value {stored!r} is neither 0 nor 1")
    return {"qint": stored, "qint_b": 1 - stored, "Q": stored}


DNU_LATCH = Latch(CELL, levels, ("N1", "N2", "N3", "N4", "N5", "N6", "N7", "N8", "N9", "nq", "Q"))
KIT_LATCH = Latch("sg13g2_dlhq_1", kit_levels, ("qint", "qint_b", "Q"))


@dataclass(frozen=True)
class Strike:
    stored: int
    nodes: tuple
    pulse: Pulse

    @property
    def name(self):
        return f"s{self.stored}_{'_'.join(self.nodes)}_{self.pulse.charge_fc:g}fc_{self.pulse.fall_ps:g}ps"


@dataclass(frozen=True)
class Outcome:
    strike: Strike
    after: dict
    off: tuple
    excursion: dict

    @property
    def recovered(self):
        return not self.off

    def crossed(self, node):
        """The struck node went past half the supply."""
        return self.excursion[node] >= 0.5


def source_name(node):
    return f"istrike_{node.lower()}"


def deck(latch, netlist, header, vdd, strikes, judge_after_ns=JUDGE_AFTER_NS):
    """One ngspice run of several strikes that share a stored value and a pulse shape.

    Every node struck in any of the strikes gets a current source of no
    amplitude, and each transient alters the sources of its own nodes.
    """
    if not strikes:
        raise SpiceError("a batch holds no strike")
    stored, rise, fall = strikes[0].stored, strikes[0].pulse.rise_ps, strikes[0].pulse.fall_ps
    if any((item.stored, item.pulse.rise_ps, item.pulse.fall_ps) != (stored, rise, fall) for item in strikes):
        raise SpiceError("the strikes of a batch must share the stored value and the pulse shape")
    expected = latch.expected(stored)
    struck = sorted({node for item in strikes for node in item.nodes})
    unknown = [node for node in struck if node not in expected or node == "Q"]
    if unknown:
        raise SpiceError(f"{latch.cell} has no inner node {', '.join(unknown)} to strike")

    # sources inside the cell, out of a node at 1 into VSS and into a node at 0 from VDD
    head, separator, tail = netlist.rpartition(".ends")
    if not separator or f".subckt {latch.cell.lower()}" not in netlist.lower():
        raise SpiceError(f"the netlist holds no subcircuit {latch.cell} with its .ends")
    pulse = strikes[0].pulse
    sources = []
    for node in struck:
        sources.append(f"{source_name(node)} {ends(node, expected[node])} EXP({shape(0, pulse, STRIKE_AT_NS)})")
    cell = head + "\n".join(sources) + "\n" + separator + tail

    # hold D at the opposite of the stored value, the worst case for a gate that opens
    initial = " ".join(f"v(x1.{node.lower()})={value * vdd:g}" for node, value in expected.items() if node != "Q")
    window = STRIKE_AT_NS + judge_after_ns
    lines = [f"* strike runs of {latch.cell}, stored {stored}, {rise:g} ps rise, {fall:g} ps fall"]
    lines += header
    lines += [cell,
              f"VDD vdd 0 {vdd:g}",
              "VSS vss 0 0",
              "VCLK clk 0 0",
              f"VD d 0 {(1 - stored) * vdd:g}",
              f"X1 q d clk vdd vss {latch.cell}"]
    lines += breakpoints(pulse, STRIKE_AT_NS)
    lines += [f".ic {initial}", ".control"]
    for index, item in enumerate(strikes):
        peak = peak_amps(item.pulse)
        lines += [f"alter @i.x1.{source_name(node)}[exp] = [ {shape(peak, item.pulse, STRIKE_AT_NS)} ]" for node in item.nodes]
        lines.append(f"tran 10p {window:g}n 0 {LARGEST_STEP_PS}p")
        for node in latch.judged:
            lines.append(f"meas tran r{index}_before_{node.lower()} find {probe(node)} at={SETTLED_AT_NS:g}n")
            lines.append(f"meas tran r{index}_after_{node.lower()} find {probe(node)} at={window:g}n")
        for node in item.nodes:
            extreme = "min" if expected[node] else "max"
            lines.append(f"meas tran r{index}_peak_{node.lower()} {extreme} {probe(node)} "
                         f"from={STRIKE_AT_NS:g}n to={window:g}n")
        lines += [f"alter @i.x1.{source_name(node)}[exp] = [ {shape(0, item.pulse, STRIKE_AT_NS)} ]" for node in item.nodes]
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measured_names(latch, strikes):
    names = []
    for index, item in enumerate(strikes):
        names += [f"r{index}_{when}_{node.lower()}" for node in latch.judged for when in ("before", "after")]
        names += [f"r{index}_peak_{node.lower()}" for node in item.nodes]
    return names


def outcomes(latch, strikes, figures, vdd, folder):
    """Judge each strike of a batch; a latch off its rails before its strike fails the batch."""
    found = []
    for index, item in enumerate(strikes):
        expected = latch.expected(item.stored)
        before = {node: figures[f"r{index}_before_{node.lower()}"] for node in latch.judged}
        unsettled, _ = judge(before, expected, vdd)
        if unsettled:
            raise SpiceError(f"{os.path.basename(folder)}, {item.name}: {', '.join(unsettled)} "
                             "off the rail before the strike")
        after = {node: figures[f"r{index}_after_{node.lower()}"] for node in latch.judged}
        excursion = {node: abs(figures[f"r{index}_peak_{node.lower()}"] - expected[node] * vdd) / vdd
                     for node in item.nodes}
        found.append(Outcome(item, after, judge(after, expected, vdd)[0], excursion))
    return found


def batches(strikes, workers):
    """Strikes grouped by stored value and pulse shape, cut so that every worker gets a share."""
    groups = {}
    for item in strikes:
        groups.setdefault((item.stored, item.pulse.rise_ps, item.pulse.fall_ps), []).append(item)
    size = max(1, min(BATCH, -(-len(strikes) // max(1, workers))))
    return [group[start:start + size] for group in groups.values() for start in range(0, len(group), size)]


def campaign(latch, netlist, header, vdd, strikes, root, workers, judge_after_ns=JUDGE_AFTER_NS):
    """Every strike, in batches of one ngspice run each, up to workers at once.

    Every batch that fails is collected and the campaign then fails with all of
    them, so that no failed run passes as a recovery.
    """
    if workers < 1:
        raise SpiceError(f"worker count {workers} is below 1")
    if len(set(strikes)) != len(strikes):
        raise SpiceError("a campaign holds the same strike twice")
    cut = batches(strikes, workers)
    os.makedirs(root, exist_ok=True)
    start = len([name for name in os.listdir(root) if name.startswith("batch")])

    def one(numbered):
        number, group = numbered
        folder = os.path.join(root, f"batch{start + number:04d}")
        figures = run(deck(latch, netlist, header, vdd, group, judge_after_ns), folder, measured_names(latch, group))
        return outcomes(latch, group, figures, vdd, folder)

    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(one, numbered): numbered for numbered in enumerate(cut)}
        for future, (number, group) in futures.items():
            try:
                for outcome in future.result():
                    results[outcome.strike] = outcome
            except SpiceError as error:
                failures.append(f"batch {start + number}: {error}")
    if failures:
        raise SpiceError(f"{len(failures)} of {len(cut)} strike batches failed:\n" + "\n".join(failures))
    return [results[item] for item in strikes]
