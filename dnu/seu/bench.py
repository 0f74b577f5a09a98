"""Hardening bench of the extracted latch"""

import argparse
import csv
import os
import sys
import time
from dataclasses import dataclass

from dnu import cli
from dnu.nodes import BINDING_PAIRS, NODES, all_pairs, case_order, key, report_name
from dnu.seu.batch import DNU_LATCH, KIT_LATCH, Strike, campaign
from dnu.seu.search import Bracket, worse
from dnu.seu.strike import JUDGE_AFTER_NS, Pulse
from dnu.spice import CORNERS, SpiceError, model_lines

GENERATOR = "python -m dnu.seu.bench"

# the specification's strike, and the paper's as a reference
TEST = Pulse(45, 5, 50)
PAPER = Pulse(45, 0.1, 3)

# critical charge and pair threshold searches
HIGH_FC = 200.0
STEPS = 6
RESOLUTION_FC = HIGH_FC / 2 ** STEPS

KIT_NETLIST = "build/extracted/sg13g2_dlhq_1.spice"
KIT_NODES = ("qint", "qint_b")


def pair_name(nodes):
    """Name of a pair as the specification spells it: binding pairs in the order of their case."""
    return "_".join(report_name(node) for node in case_order(key(nodes)))


def fixed_strikes(typical, charge=None):
    """Single and double strikes at the test pulse, and at the typical corner also at the paper's.

    With a charge, only the test pulse's shape at that charge, for a study
    outside the sign-off.
    """
    if charge is not None:
        pulses = (Pulse(charge, TEST.rise_ps, TEST.fall_ps),)
    else:
        pulses = (TEST, PAPER) if typical else (TEST,)
    return [Strike(stored, nodes, pulse) for pulse in pulses
            for nodes in [(node,) for node in NODES] + all_pairs() for stored in (0, 1)]


@dataclass(frozen=True)
class Scope:
    """What a bench strikes: the fixed strikes, the nodes searched for their critical charge, the
    pulse shape of the searches and their bracket."""
    fixed: bool = True
    nodes: tuple = NODES
    shape: Pulse = TEST
    high_fc: float = HIGH_FC
    steps: int = STEPS
    resolution_fc: float = RESOLUTION_FC


class Search:
    """A bracket on one node or pair at one stored value, and what counts as crossing."""

    def __init__(self, kind, latch, stored, nodes, scope=Scope()):
        self.kind, self.latch, self.stored, self.nodes = kind, latch, stored, nodes
        self.shape = scope.shape
        self.bracket = Bracket(0.0, scope.high_fc, scope.steps, scope.resolution_fc)

    def next_strike(self):
        charge = self.bracket.next_charge()
        if charge is None:
            return None
        return Strike(self.stored, self.nodes, Pulse(charge, self.shape.rise_ps, self.shape.fall_ps))

    def crossed(self, outcome):
        if self.kind == "dnuq":
            return not outcome.recovered
        return outcome.crossed(self.nodes[0])

    def record(self, outcome):
        self.bracket.record(outcome.strike.pulse.charge_fc, self.crossed(outcome))


def searches(typical, kit, scope=Scope()):
    found = [Search("qcrit", DNU_LATCH, stored, (node,), scope) for node in scope.nodes for stored in (0, 1)]
    if typical:
        found += [Search("dnuq", DNU_LATCH, stored, key(pair), scope) for pair in BINDING_PAIRS
                  for stored in (0, 1)]
    if kit:
        found += [Search("kit_qcrit", KIT_LATCH, stored, (node,), scope) for node in KIT_NODES
                  for stored in (0, 1)]
    return found


class Bench:
    """Every strike of one corner, run in rounds: the fixed strikes and the searches' first
    runs together, then one step of every open search a round."""

    def __init__(self, netlists, header, vdd, root, workers, typical, charge=None, judge_after_ns=JUDGE_AFTER_NS,
                 progress=sys.stderr, scope=Scope()):
        self.netlists, self.header, self.vdd = netlists, header, vdd
        self.root, self.workers, self.typical, self.progress = root, workers, typical, progress
        self.charge, self.judge_after_ns, self.scope = charge, judge_after_ns, scope
        self.outcomes = []
        self.searches = []

    def strike(self, latch, strikes, kind_of):
        if not strikes:
            return []
        found = campaign(latch, self.netlists[latch.cell], self.header, self.vdd, strikes,
                         os.path.join(self.root, latch.cell), self.workers, self.judge_after_ns)
        for outcome in found:
            self.outcomes.append((kind_of(outcome.strike), latch.cell, outcome))
        return found

    def run(self):
        started = time.time()
        fixed = fixed_strikes(self.typical, self.charge) if self.scope.fixed else []
        open_searches = [] if self.charge is not None else searches(self.typical, KIT_LATCH.cell in self.netlists,
                                                                    self.scope)
        self.searches = list(open_searches)
        round_number = 0
        while True:
            asked = {}
            for search in open_searches:
                asked.setdefault(search.latch.cell, []).append((search, search.next_strike()))
            first = round_number == 0
            count = 0
            for latch in (DNU_LATCH, KIT_LATCH):
                pairs = asked.get(latch.cell, [])
                extra = fixed if first and latch is DNU_LATCH else []
                if set(extra) & {strike for _, strike in pairs}:
                    raise SpiceError("a search asked for a strike that the fixed runs make already")
                wanted = list(dict.fromkeys(extra + [strike for _, strike in pairs]))
                kinds = {strike: ("paper" if strike.pulse == PAPER else
                                  "snu" if len(strike.nodes) == 1 else "dnu") for strike in extra}
                kinds.update({strike: search.kind for search, strike in pairs})
                found = {outcome.strike: outcome for outcome in self.strike(latch, wanted, kinds.get)}
                for search, strike in pairs:
                    search.record(found[strike])
                count += len(wanted)
            print(f"  round {round_number}: {count} strikes, {time.time() - started:.0f} s",
                  file=self.progress, flush=True)
            open_searches = [search for search in open_searches if not search.bracket.done]
            if not open_searches:
                return
            round_number += 1
            if round_number > self.scope.steps + 1:
                raise SpiceError(f"searches still open after {self.scope.steps + 1} rounds")

    def figures(self):
        """Figures in the specification's names, with the run counts.

        A threshold search that still recovers at the top of its bracket
        prints the top with the flag dnuq_A_B_above = 1.
        """
        misses = {}
        for kind, cell, outcome in self.outcomes:
            if kind in ("snu", "dnu", "paper"):
                name = outcome.strike.nodes
                misses.setdefault((kind, key(name)), 0)
                misses[(kind, key(name))] += 0 if outcome.recovered else 1
        charge = TEST.charge_fc if self.charge is None else self.charge
        lines = [("q_test_fc", charge), ("tau_rise_ps", TEST.rise_ps), ("tau_fall_ps", TEST.fall_ps)]
        if self.scope.fixed:
            for node in NODES:
                lines.append((f"snu_{report_name(node)}", misses[("snu", (node,))]))
            for pair in all_pairs():
                lines.append((f"dnu_{pair_name(pair)}", misses[("dnu", pair)]))
        if self.charge is not None:
            lines.append(("runs", len(self.outcomes)))
            return lines
        least = {}
        for search in self.searches:
            least.setdefault((search.kind, search.nodes), {})[search.stored] = search.bracket.result()
        for node in self.scope.nodes:
            charge = worse(least[("qcrit", (node,))])
            if charge is None:
                raise SpiceError(f"{node} did not cross half the supply at {self.scope.high_fc:g} fC")
            lines.append((f"qcrit_{report_name(node)}_fc", charge))
        if self.typical:
            for pair in BINDING_PAIRS:
                charge = worse(least[("dnuq", key(pair))])
                name = pair_name(pair)
                lines.append((f"dnuq_{name}_fc", self.scope.high_fc if charge is None else charge))
                lines.append((f"dnuq_{name}_above", int(charge is None)))
        if self.typical and self.scope.fixed:
            for node in NODES:
                lines.append((f"paper_snu_{report_name(node)}", misses[("paper", (node,))]))
            for pair in all_pairs():
                lines.append((f"paper_dnu_{pair_name(pair)}", misses[("paper", pair)]))
        if ("kit_qcrit", (KIT_NODES[0],)) in least:
            for node in KIT_NODES:
                charge = worse(least[("kit_qcrit", (node,))])
                if charge is None:
                    raise SpiceError(f"kit node {node} did not cross half the supply at {self.scope.high_fc:g} fC")
                lines.append((f"kit_qcrit_{node}_fc", charge))
        counts = {}
        for kind, _, _ in self.outcomes:
            counts[kind] = counts.get(kind, 0) + 1
        for kind in ("snu", "dnu", "qcrit", "dnuq", "paper", "kit_qcrit"):
            if kind in counts:
                lines.append((f"runs_{kind}", counts[kind]))
        lines.append(("runs", len(self.outcomes)))
        return lines

    def write_searches(self, path):
        with open(path, "w", newline="") as handle:
            handle.write(f"# generated by {GENERATOR}\n")
            writer = csv.writer(handle)
            writer.writerow(["kind", "cell", "stored", "nodes", "least_fc", "steps"])
            for search in self.searches:
                charge = search.bracket.result()
                writer.writerow([search.kind, search.latch.cell, search.stored,
                                 " ".join(report_name(node) for node in search.nodes),
                                 f"above {HIGH_FC:g}" if charge is None else f"{charge:g}", search.bracket.taken])

    def write_runs(self, path):
        with open(path, "w", newline="") as handle:
            handle.write(f"# generated by {GENERATOR}\n")
            writer = csv.writer(handle)
            writer.writerow(["kind", "cell", "stored", "nodes", "charge_fc", "rise_ps", "fall_ps", "recovered",
                             "off", "struck_excursion"])
            for kind, cell, outcome in self.outcomes:
                strike = outcome.strike
                writer.writerow([kind, cell, strike.stored, " ".join(report_name(node) for node in strike.nodes),
                                 f"{strike.pulse.charge_fc:g}", f"{strike.pulse.rise_ps:g}", f"{strike.pulse.fall_ps:g}",
                                 int(outcome.recovered), " ".join(report_name(node) for node in outcome.off),
                                 " ".join(f"{outcome.excursion[node]:.3f}" for node in strike.nodes)])


def read(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise SpiceError(f"{what} {path} is missing")


def settings(argv):
    """Corner, netlist, header and folder, from the sign-off's variables or from the command line."""
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Strike runs on the extracted latch at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", "build/extracted/dnu_dlhq_1.spice"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="model lines to include; by default the kit's section for the corner")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--kit-netlist", default=KIT_NETLIST)
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--charge", type=float,
                        help="strike every node and pair at this charge only, with no searches (a study)")
    parser.add_argument("--judge-after", type=float, default=JUDGE_AFTER_NS, metavar="NS",
                        help="judge recovery this long after the strike, for a study with --charge")
    arguments = parser.parse_args(argv)
    if not arguments.corner:
        parser.error("no corner: give --corner or run under signoff")
    if arguments.judge_after != JUDGE_AFTER_NS and arguments.charge is None:
        parser.error("the sign-off judges 2 ns after the strike; another time needs --charge")
    return arguments


def main(argv=None):
    arguments = settings(argv)

    # corner and model lines
    known = CORNERS.get(arguments.corner)
    vdd_text, process = os.environ.get("SIGNOFF_VDD"), os.environ.get("SIGNOFF_PROCESS")
    if (not arguments.header or vdd_text is None or process is None) and known is None:
        raise SpiceError(f"unknown corner {arguments.corner}; known: {', '.join(CORNERS)}")
    if arguments.header:
        read(arguments.header, "model header")
        header = [f'.include "{os.path.abspath(arguments.header)}"']
        try:
            vdd = known.vdd if vdd_text is None else float(vdd_text)
        except ValueError:
            raise SpiceError(f"SIGNOFF_VDD {vdd_text!r} is not a number")
        typical = (known.process if process is None else process) == "tt"
    else:
        header, vdd, typical = model_lines(known), known.vdd, known.process == "tt"
    study = "bench" if arguments.charge is None else f"strikes_{arguments.charge:g}fc"
    if arguments.judge_after != JUDGE_AFTER_NS:
        study += f"_{arguments.judge_after:g}ns"
    root = os.path.abspath(arguments.dir or os.path.join("build", "seu", study, arguments.corner))
    os.makedirs(root, exist_ok=True)

    # netlists of the latch and of the kit's latch
    netlists = {DNU_LATCH.cell: read(arguments.netlist, "latch netlist"),
                KIT_LATCH.cell: read(arguments.kit_netlist, "kit latch netlist")}
    print(f"strike runs of {DNU_LATCH.cell} at {arguments.corner} on {arguments.netlist}, "
          f"{arguments.workers} workers", file=sys.stderr, flush=True)

    bench = Bench(netlists, header, vdd, root, arguments.workers, typical, arguments.charge, arguments.judge_after)
    bench.run()
    bench.write_runs(os.path.join(root, "seu_runs.csv"))
    if arguments.charge is None:
        bench.write_searches(os.path.join(root, "seu_searches.csv"))
    for name, value in bench.figures():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main, "hardening bench", SpiceError))
